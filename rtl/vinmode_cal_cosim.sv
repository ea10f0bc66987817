module vinmode_cal_cosim (
  input  logic [16:0] din,
  output logic [7:0]  dout
);

  // d_cosim lists each vector most significant bit first:
  // din  = {refclk, pre, en, band, win, tgt[11:0]}
  // dout = {b[4:0], even_on, odd_on, done}
  vinmode_cal calibration (
    .refclk  (din[16]),
    .pre     (din[15]),
    .en      (din[14]),
    .band    (din[13]),
    .win     (din[12]),
    .tgt     (din[11:0]),
    .b       (dout[7:3]),
    .even_on (dout[2]),
    .odd_on  (dout[1]),
    .done    (dout[0])
  );

endmodule
