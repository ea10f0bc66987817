// Self-checking bench of the calibration logic, for Icarus Verilog.
//
// A behavioural oscillator closes the loop: its LO frequency per band and code
// comes from a table (+table=FILE, 64 lines "band code hz"), pre = LO/16 is
// held low while en is low, and refclk runs at 32 MHz. The band follows the
// pair that the logic closes, and holds while both are open. A stuck scenario
// runs in the other band from the one commanded at en, whatever pair is closed.
//
// The counter phase: at the refclk edge where a count window opens, the
// oscillator sets pre's phase to the scenario's phase p (the fraction of a half
// cycle of pre since its last edge, rising or falling), so every count of a
// search reads floor(f/8 * T_window + p), the both-edge count of the model's
// search at phase p. A scenario with a negative phase leaves the oscillator
// free-running.
//
// Scenarios come from +stimulus=FILE, one a line, with their events after it:
//   S id band win tgt phase_ppm en_offset_ps limit_ns stuck events
//   E at_ps kind value      kind: 0 band, 1 win, 2 tgt, 3 en; at_ps after en rises
// Each starts from power-down (en low for 3 to 4 refclk cycles, inputs set then),
// runs its events, and ends once done has held for 8 refclk cycles after the
// last event, or at limit_ns after en rose. It prints one line a scenario:
//   R id code even odd done rises after_ns overlap moves unknown reset_bad gap_ps slips
//     even_closes odd_closes opens reclose_ps
// rises: done's rising edges after the last event; after_ns: the last of them,
// from the last event (or en); moves: b changes while done is high; reset_bad:
// outputs other than code 16, done 0, both pairs open 1 ns after en falls;
// gap_ps: the shortest time from one pair opening to the other closing (-1 if
// none); slips: oscillator edges that fell between a window opening and the
// phase being set, which void the scenario; even_closes, odd_closes: each pair's
// closings while en is high; opens: pair openings while en is high; reclose_ps:
// the shortest time from a pair opening to either pair closing (-1 if none).

`timescale 1ps/1fs

module logic_tb;
  localparam real REFCLK_HALF_PS = 15625.0;
  localparam real REFCLK_PS = 31250.0;
  localparam real WAKE_DELTA_PS = 0.001;     // the oscillator looks 1 fs after each refclk rise

  logic refclk = 1'b0;
  logic en = 1'bx;                 // unknown until the first scenario's power-down
  logic band = 1'b0;
  logic win = 1'b0;
  logic [11:0] tgt = '0;
  logic osc = 1'b0;
  logic pre;
  logic [4:0] b;
  logic even_on, odd_on, done;

  vinmode_cal dut (.refclk, .pre, .en, .band, .win, .tgt, .b, .even_on, .odd_on, .done);

  always #(REFCLK_HALF_PS) refclk = ~refclk;
  assign pre = osc & en;

  // table
  real freq_hz [0:63];

  task automatic read_table(input string name);
    integer fd, n, band_i, code_i, lines;
    real hz;
    begin
      for (int i = 0; i < 64; i++) freq_hz[i] = -1.0;
      fd = $fopen(name, "r");
      if (fd == 0) begin
        $display("ERROR cannot open table %s", name);
        $fatal(1, "logic bench stopped");
      end
      lines = 0;
      while (!$feof(fd)) begin
        n = $fscanf(fd, "%d %d %f\n", band_i, code_i, hz);
        if (n == 3 && band_i >= 0 && band_i < 2 && code_i >= 0 && code_i < 32 && hz > 1.0e8) begin
          freq_hz[band_i * 32 + code_i] = hz;
          lines = lines + 1;
        end else if (n != -1) begin
          $display("ERROR unreadable table line in %s", name);
          $fatal(1, "logic bench stopped");
        end
      end
      $fclose(fd);
      for (int i = 0; i < 64; i++)
        if (freq_hz[i] < 0.0) begin
          $display("ERROR table %s lacks band %0d code %0d", name, i / 32, i % 32);
          $fatal(1, "logic bench stopped");
        end
    end
  endtask

  // oscillator
  integer mode = 0;                // band of the last pair closed
  integer stuck_mode = -1;         // the band held whatever pair is closed; -1: none
  real phase = 0.25;               // set at each window opening; negative: free-running
  real period_ps;                  // of pre
  realtime rise_at;                // next rising edge of osc
  realtime fall_at;
  realtime last_edge = -1.0;
  realtime refclk_look;
  logic window_seen = 1'b0;
  integer slips = 0;

  function automatic real pre_period(input integer band_i, input logic [4:0] code);
    if ((^code) === 1'bx) return 16.0e12 / freq_hz[band_i * 32 + 16];
    return 16.0e12 / freq_hz[band_i * 32 + code];
  endfunction

  initial begin : oscillator
    realtime t_next;
    real new_period, remaining;
    #1;
    period_ps = pre_period(0, 5'd16);
    rise_at = 0.75 * period_ps;
    fall_at = rise_at - 0.5 * period_ps;
    refclk_look = REFCLK_HALF_PS + WAKE_DELTA_PS;
    forever begin
      t_next = osc ? fall_at : rise_at;
      if (t_next < refclk_look) begin
        #(t_next - $realtime);
        last_edge = $realtime;
        if (osc) begin
          osc = 1'b0;
        end else begin
          osc = 1'b1;
          fall_at = rise_at + 0.5 * period_ps;
          rise_at = rise_at + period_ps;
        end
      end else begin
        #(refclk_look - $realtime);
        refclk_look = refclk_look + REFCLK_PS;
        if (stuck_mode >= 0) mode = stuck_mode;
        else if (odd_on === 1'b1) mode = 1;
        else if (even_on === 1'b1) mode = 0;
        new_period = pre_period(mode, b);
        if (phase >= 0.0 && dut.window === 1'b1 && !window_seen) begin
          // the window opened at the refclk edge WAKE_DELTA_PS ago, phase half cycles
          // after pre's last edge, so the next edge, of the kind that osc's level
          // calls for, comes 1 - phase half cycles after it. an edge on that refclk
          // edge or after it came before the phase was set
          if (last_edge > $realtime - 1.5 * WAKE_DELTA_PS) slips = slips + 1;
          period_ps = new_period;
          if (osc) begin
            fall_at = $realtime - WAKE_DELTA_PS + (1.0 - phase) * 0.5 * period_ps;
            rise_at = fall_at + 0.5 * period_ps;
          end else begin
            rise_at = $realtime - WAKE_DELTA_PS + (1.0 - phase) * 0.5 * period_ps;
          end
        end else if (new_period != period_ps) begin
          // a new code or band: the phase runs on
          remaining = (rise_at - $realtime) / period_ps;
          period_ps = new_period;
          rise_at = $realtime + remaining * period_ps;
          fall_at = rise_at - 0.5 * period_ps;
          if (fall_at <= $realtime) fall_at = 0.5 * ($realtime + rise_at);
        end
        window_seen = (dut.window === 1'b1);
      end
    end
  end

  // monitors, cleared at the start of each scenario
  integer overlap, moves, unknown, rises, even_closes, odd_closes, opens;
  realtime last_done_rise, even_fall, odd_fall, last_event, open_at;
  real gap_ps, reclose_ps;
  logic watching = 1'b0;

  always @(even_on or odd_on)
    if (watching && even_on === 1'b1 && odd_on === 1'b1) overlap = overlap + 1;

  always @(b or even_on or odd_on or done)
    if (watching && en === 1'b1 && (^{b, even_on, odd_on, done}) === 1'bx) unknown = unknown + 1;

  // b sampled between refclk edges: a change while done stays high
  logic [4:0] b_seen;
  logic done_seen = 1'b0;

  always @(negedge refclk) begin
    if (watching && done_seen === 1'b1 && done === 1'b1 && b !== b_seen) moves = moves + 1;
    b_seen = b;
    done_seen = done;
  end

  always @(posedge done)
    if (watching) begin
      last_done_rise = $realtime;
      if ($realtime > last_event) rises = rises + 1;
    end

  always @(negedge even_on) if (watching && en === 1'b1) even_fall = $realtime;
  always @(negedge odd_on) if (watching && en === 1'b1) odd_fall = $realtime;

  always @(negedge even_on or negedge odd_on)
    if (watching && en === 1'b1) begin
      opens = opens + 1;
      open_at = $realtime;
    end

  task automatic reclosed();
    if (open_at >= 0.0 && (reclose_ps < 0.0 || $realtime - open_at < reclose_ps)) reclose_ps = $realtime - open_at;
  endtask

  always @(posedge even_on)
    if (watching && en === 1'b1) begin
      even_closes = even_closes + 1;
      reclosed();
    end

  always @(posedge odd_on)
    if (watching && en === 1'b1) begin
      odd_closes = odd_closes + 1;
      reclosed();
    end

  always @(posedge odd_on)
    if (watching && even_fall >= 0.0 && (gap_ps < 0.0 || $realtime - even_fall < gap_ps)) gap_ps = $realtime - even_fall;

  always @(posedge even_on)
    if (watching && odd_fall >= 0.0 && (gap_ps < 0.0 || $realtime - odd_fall < gap_ps)) gap_ps = $realtime - odd_fall;

  // scenarios
  integer fd, n, id, band_i, win_i, tgt_i, phase_ppm, offset_ps, limit_ns, stuck, events;
  integer at_ps, kind, value, reset_bad, scenarios;
  realtime en_at, stop_at;
  string table_name, stimulus_name;

  initial begin
    if (!$value$plusargs("table=%s", table_name) || !$value$plusargs("stimulus=%s", stimulus_name)) begin
      $display("ERROR give +table=FILE and +stimulus=FILE");
      $fatal(1, "logic bench stopped");
    end
    read_table(table_name);
    fd = $fopen(stimulus_name, "r");
    if (fd == 0) begin
      $display("ERROR cannot open stimulus %s", stimulus_name);
      $fatal(1, "logic bench stopped");
    end
    scenarios = 0;
    #1000;
    forever begin
      n = $fscanf(fd, "S %d %d %d %d %d %d %d %d %d\n", id, band_i, win_i, tgt_i, phase_ppm, offset_ps, limit_ns,
                  stuck, events);
      if (n == -1) break;
      if (n != 9) begin
        $display("ERROR unreadable scenario line after scenario %0d", id);
        $fatal(1, "logic bench stopped");
      end

      // power-down, inputs set while en is low
      @(negedge refclk);
      en = 1'b0;
      band = band_i[0];
      win = win_i[0];
      tgt = tgt_i[11:0];
      phase = phase_ppm / 1.0e6;
      stuck_mode = stuck ? 1 - band_i : -1;
      #1000;
      reset_bad = ({b, even_on, odd_on, done} !== {5'd16, 3'b000});
      #(3 * REFCLK_PS - 1000 + offset_ps);

      overlap = 0; moves = 0; unknown = 0; rises = 0;
      last_done_rise = -1.0; even_fall = -1.0; odd_fall = -1.0; gap_ps = -1.0;
      even_closes = 0; odd_closes = 0; opens = 0; open_at = -1.0; reclose_ps = -1.0;
      watching = 1'b1;
      en = 1'b1;
      en_at = $realtime;
      last_event = en_at;
      stop_at = en_at + limit_ns * 1000.0;

      for (int e = 0; e < events; e++) begin
        n = $fscanf(fd, "E %d %d %d\n", at_ps, kind, value);
        if (n != 3 || kind < 0 || kind > 3) begin
          $display("ERROR unreadable event of scenario %0d", id);
          $fatal(1, "logic bench stopped");
        end
        if (en_at + at_ps > $realtime) #(en_at + at_ps - $realtime);
        case (kind)
          0: band = value[0];
          1: win = value[0];
          2: tgt = value[11:0];
          3: begin
            en = value[0];
            if (!en) begin
              #1000;
              if ({b, even_on, odd_on, done} !== {5'd16, 3'b000}) reset_bad = reset_bad + 1;
            end
          end
        endcase
        last_event = $realtime;
        rises = 0;
      end

      while ($realtime < stop_at && !(done === 1'b1 && rises > 0 && $realtime - last_done_rise >= 8 * REFCLK_PS))
        @(posedge refclk);
      watching = 1'b0;

      $display("R %0d %0d %0d %0d %0d %0d %0.3f %0d %0d %0d %0d %0.1f %0d %0d %0d %0d %0.1f", id, b, even_on, odd_on,
               done, rises, rises > 0 ? (last_done_rise - last_event) / 1000.0 : -1.0,
               overlap, moves, unknown, reset_bad, gap_ps, slips, even_closes, odd_closes, opens, reclose_ps);
      slips = 0;
      scenarios = scenarios + 1;
    end
    $fclose(fd);
    $display("END %0d", scenarios);
    $finish;
  end
endmodule
