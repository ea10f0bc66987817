// Reset test of the calibration logic, for Icarus Verilog (four-state).
//
// Every register starts unknown, and so do en and the settings: en low is the
// logic's reset. From 1 ns after en first falls, any output bit that reads x or z,
// at any change of an output and 1 ps after each edge of refclk and en, counts
// as unknown.
// While en is low the outputs must read code 16, done 0 and both pairs open.
// The oscillator is a stand-in (2000 - 12 * code MHz with the even pair closed,
// 2620 - 13 * code with the odd one), free-running, pre = LO/16 held low while en
// is low. Cases, one after another in one run:
//   1 power-up: en, band, win and tgt unknown, en falls, settings known 70 ns
//     later, wake and short search to done
//   2 en low for 2 refclk cycles mid-search, refclk high when it falls, settings
//     unknown while en is low
//   3 en low for 5 ns mid-search, refclk low when it falls
//   4 en low for 0.1 ns mid-search (a glitch)
//   5 en rising and falling on refclk's rising edge
//   6 full-window search, en low mid-window
//   7 band arriving 0.2 ns after en, and a band change while the pairs are open
// It prints, per case, "case N unknown U wrong W" and at the end
//   reset_unknowns = U       reset_wrong = W       reset_checks = C
// where reset_wrong counts wrong levels while en is low and searches that end
// without done, and reset_checks the samples taken.

`timescale 1ps/1fs

module reset_tb;
  localparam real REFCLK_PS = 31250.0;

  logic refclk = 1'b0;
  logic en;
  logic band;
  logic win;
  logic [11:0] tgt;
  logic osc = 1'b0;
  logic pre;
  logic [4:0] b;
  logic even_on, odd_on, done;

  vinmode_cal dut (.refclk, .pre, .en, .band, .win, .tgt, .b, .even_on, .odd_on, .done);

  always #(REFCLK_PS / 2.0) refclk = ~refclk;

  // stand-in oscillator
  logic mode_high = 1'b0;
  real lo_mhz;

  always @(even_on or odd_on)
    if (odd_on === 1'b1) mode_high = 1'b1;
    else if (even_on === 1'b1) mode_high = 1'b0;

  always @* lo_mhz = ((^b) === 1'bx) ? 2000.0 : (mode_high ? 2620.0 - 13.0 * b : 2000.0 - 12.0 * b);

  always begin
    if (lo_mhz > 500.0) #(8.0e6 / lo_mhz);
    else #1000;
    osc = ~osc;
  end

  assign pre = osc & en;

  // checks
  logic armed = 1'b0;
  integer unknown = 0, wrong = 0, checks = 0;
  integer unknown_case = 0, wrong_case = 0;

  // unknowns at once, at every change; levels 1 ps after a change or an edge,
  // once the time step has settled
  task automatic sample_unknown();
    if (armed) begin
      checks = checks + 1;
      if ((^{b, even_on, odd_on, done}) === 1'bx) unknown_case = unknown_case + 1;
    end
  endtask

  task automatic sample_level();
    sample_unknown();
    if (armed && en === 1'b0 && {b, even_on, odd_on, done} !== {5'd16, 3'b000}) wrong_case = wrong_case + 1;
  endtask

  always @(b or even_on or odd_on or done) begin
    sample_unknown();
    #1 sample_level();
  end
  always @(refclk or en) #1 sample_level();

  task automatic end_case(input integer number, input logic expect_done);
    if (expect_done && done !== 1'b1) wrong_case = wrong_case + 1;
    $display("case %0d unknown %0d wrong %0d", number, unknown_case, wrong_case);
    unknown = unknown + unknown_case;
    wrong = wrong + wrong_case;
    unknown_case = 0;
    wrong_case = 0;
  endtask

  task automatic wait_done(input real limit_ns);
    realtime stop_at;
    stop_at = $realtime + limit_ns * 1000.0;
    while (done !== 1'b1 && $realtime < stop_at) @(posedge refclk);
    repeat (4) @(posedge refclk);
  endtask

  initial begin
    // 1 power-up
    en = 1'bx;
    band = 1'bx;
    win = 1'bx;
    tgt = 'x;
    #10000 en = 1'b0;
    #1000 armed = 1'b1;
    #70000;
    band = 1'b1;
    win = 1'b0;
    tgt = 12'd2440;
    #(100000 - 81000 + 7000) en = 1'b1;
    wait_done(6500.0);
    end_case(1, 1'b1);

    // 2 en low for 2 cycles mid-search, falling while refclk is high
    band = 1'b0;
    tgt = 12'd1830;
    repeat (40) @(posedge refclk);
    #3000 en = 1'b0;
    band = 1'bx;
    win = 1'bx;
    tgt = 'x;
    #(2 * REFCLK_PS - 4000);
    band = 1'b0;
    win = 1'b0;
    tgt = 12'd1830;
    #4000 en = 1'b1;
    repeat (60) @(posedge refclk);
    end_case(2, 1'b0);

    // 3 en low for 5 ns, falling while refclk is low
    @(negedge refclk);
    #2000 en = 1'b0;
    #5000 en = 1'b1;
    wait_done(6500.0);
    end_case(3, 1'b1);

    // 4 a 0.1 ns glitch mid-search
    tgt = 12'd1790;
    repeat (50) @(posedge refclk);
    #7000 en = 1'b0;
    #100 en = 1'b1;
    wait_done(6500.0);
    end_case(4, 1'b1);

    // 5 en on refclk's rising edge
    @(posedge refclk) en = 1'b0;
    repeat (2) @(posedge refclk);
    en = 1'b1;
    wait_done(6500.0);
    end_case(5, 1'b1);

    // 6 full window, en low mid-window
    win = 1'b1;
    band = 1'b1;
    tgt = 12'd2500;
    repeat (100) @(posedge refclk);
    #11000 en = 1'b0;
    #40000 en = 1'b1;
    wait_done(62000.0);
    end_case(6, 1'b1);

    // 7 band after en, then a band change while the pairs are open
    win = 1'b0;
    #1000 en = 1'b0;
    band = 1'b0;
    tgt = 12'd2440;
    #50000 en = 1'b1;
    #200 band = 1'b1;
    repeat (3) @(posedge refclk);
    #5000 band = 1'b0;
    #2000 band = 1'b1;
    wait_done(6500.0);
    end_case(7, 1'b1);

    $display("reset_unknowns = %0d", unknown);
    $display("reset_wrong = %0d", wrong);
    $display("reset_checks = %0d", checks);
    $finish;
  end
endmodule
