module vinmode_cal_cosim (
  input  logic [16:0] din,
  output logic [7:0]  dout
);

  // d_cosim lists each vector most significant bit first:
  // din  = {refclk, pre, en, band, win, tgt[11:0]}
  // dout = {b[4:0], even_on, odd_on, done}
  logic [7:0] logic_out;

  vinmode_cal calibration (
    .refclk  (din[16]),
    .pre     (din[15]),
    .en      (din[14]),
    .band    (din[13]),
    .win     (din[12]),
    .tgt     (din[11:0]),
    .b       (logic_out[7:3]),
    .even_on (logic_out[2]),
    .odd_on  (logic_out[1]),
    .done    (logic_out[0])
  );

  // output priming, bench only
  // d_cosim's record of its last output levels starts as uninitialised memory,
  // and it drops a change that equals what the record happens to hold. every
  // pin is therefore driven high and then low before refclk's first fall: up
  // to its first rise all but odd_on, then odd_on alone, so that the record
  // holds the pins' levels before en rises and the pairs never close together
  logic refclk_risen = 1'b0;
  logic refclk_fallen = 1'b0;

  always_ff @(posedge din[16])
    refclk_risen <= 1'b1;

  always_ff @(negedge din[16])
    if (refclk_risen) refclk_fallen <= 1'b1;

  assign dout = refclk_fallen ? logic_out
              : refclk_risen  ? 8'b0000_0010
              :                 8'b1111_1101;

endmodule
