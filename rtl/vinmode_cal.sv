module vinmode_cal (
  input  logic        refclk,
  input  logic        pre,
  input  logic        en,
  input  logic        band,
  input  logic        win,
  input  logic [11:0] tgt,
  output logic [4:0]  b,
  output logic        even_on,
  output logic        odd_on,
  output logic        done
);

  localparam logic [4:0]  CODE_START = 5'd16;
  localparam logic [11:0] BAND_SPLIT_MHZ = 12'd2100;
  localparam logic [8:0]  WAKE_LAST = 9'd2;          // both synchroniser stages valid
  localparam logic [8:0]  SETTLE_LAST = 9'd7;        // 8 cycles for the mode to settle
  localparam logic [8:0]  WINDOW_OPEN = 9'd1;        // 2 cycles for a new code to settle
  localparam logic [8:0]  SHORT_CLOSE = 9'd17;       // 16 cycles of count
  localparam logic [8:0]  FULL_CLOSE = 9'd257;       // 256 cycles of count
  localparam logic [8:0]  READ_DELAY = 9'd2;         // count frozen 2 cycles after the window

  typedef enum logic [2:0] {
    WAKE,
    SETTLE,
    CHECK,
    BREAK,
    SEARCH,
    NEIGHBOUR,
    HOLD
  } state_t;

  // clock gate
  // the latch holds en while refclk is high, so en gives no runt edge
  logic gate_open;
  logic clk;

  always_latch
    if (!refclk) gate_open = en;

  assign clk = refclk & gate_open;

  // reset release
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge en)
    if (!en) reset_sync <= 2'b00;
    else     reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // band at wake
  // transparent while en is low, so en alone closes the commanded pair
  logic band_latched;

  always_latch
    if (!en) band_latched = band;

  // input synchronisers
  // a difference between the two stages is a change of win or tgt in flight
  logic [13:0] inputs_meta;
  logic [13:0] inputs_sync;
  logic        band_sync;
  logic        win_sync;
  logic [11:0] tgt_sync;
  logic        setting_moved;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      inputs_meta <= '0;
      inputs_sync <= '0;
      setting_moved <= 1'b0;
    end else begin
      inputs_meta <= {band, win, tgt};
      inputs_sync <= inputs_meta;
      setting_moved <= inputs_meta[12:0] != inputs_sync[12:0];
    end

  assign {band_sync, win_sync, tgt_sync} = inputs_sync;

  // frequency counter, pre domain
  // both edges of pre count, 16 mhz each in the short window and 1 mhz in the
  // full one. the rising side starts at -(reference + 1) and adds two units a
  // cycle, so the sign of the sum says whether the count is above the
  // reference. each side has its own window synchroniser, so within the window
  // the falling edges number the rising ones plus or minus one at most, and
  // two-bit counts of each side give that difference, one unit added or taken.
  // pre must stay below 256 mhz. each side stops within three of its edges of
  // the window closing and is read two refclk cycles later, so the sum crosses
  // into the refclk domain without a synchroniser
  logic        window;
  logic [11:0] reference_mhz;
  logic [2:0]  window_rise;
  logic [2:0]  window_fall;
  logic [12:0] excess_rise;
  logic [3:0]  excess_fine;
  logic        fine_carry;
  logic [1:0]  rises;
  logic [1:0]  falls;
  logic [1:0]  lead;
  logic [12:0] unit;
  logic [12:0] excess;

  assign {fine_carry, excess_fine} = win_sync ? {1'b0, excess_rise[4:1]} + 5'd1 : {1'b1, excess_rise[4:1]};

  always_ff @(posedge pre or negedge rst_n)
    if (!rst_n) begin
      window_rise <= '0;
      excess_rise <= '0;
      rises <= '0;
    end else begin
      window_rise <= {window_rise[1:0], window};
      if (window_rise[1] && !window_rise[2]) begin
        excess_rise <= {1'b1, ~reference_mhz};
        rises <= '0;
      end else if (window_rise[2]) begin
        excess_rise <= {excess_rise[12:5] + {7'b0, fine_carry}, excess_fine, excess_rise[0]};
        rises <= rises + 2'd1;
      end
    end

  always_ff @(negedge pre or negedge rst_n)
    if (!rst_n) begin
      window_fall <= '0;
      falls <= '0;
    end else begin
      window_fall <= {window_fall[1:0], window};
      if (window_fall[1] && !window_fall[2])
        falls <= '0;
      else if (window_fall[2])
        falls <= falls + 2'd1;
    end

  assign lead = falls - rises;
  assign unit = win_sync ? 13'd1 : 13'd16;
  assign excess = (lead == 2'd1) ? excess_rise + unit :
                  (lead == 2'd3) ? excess_rise - unit : excess_rise;

  // distance to the target, less one when above it
  logic        above;
  logic [11:0] distance;

  assign above = !excess[12];
  assign distance = excess[12] ? ~excess[11:0] : excess[11:0];

  // sequencer
  state_t      state;
  logic [8:0]  timer;
  logic [8:0]  window_close;
  logic [8:0]  read;
  logic [4:0]  code;
  logic [4:0]  trial;
  logic [11:0] distance_last;
  logic        last_kept;
  logic        pairs_open;
  logic        band_flip;
  logic        break_restart;
  logic        pair_band;
  logic        band_moved;
  logic        checking;
  logic        measuring;
  logic        wrong_mode;
  logic        neighbour_farther;
  logic [4:0]  decided;

  assign pair_band = band_latched ^ band_flip;
  assign band_moved = band_sync != pair_band;
  assign checking = state == CHECK;
  assign measuring = checking || (state == SEARCH) || (state == NEIGHBOUR);
  assign reference_mhz = checking ? BAND_SPLIT_MHZ : tgt_sync;
  assign wrong_mode = above != pair_band;
  assign window_close = win_sync ? FULL_CLOSE : SHORT_CLOSE;
  assign read = window_close + READ_DELAY;
  assign trial = code & (~code + 5'd1);
  assign decided = above ? code : (code & ~trial);

  // true distances are distance_last + last_kept for the last trial and
  // distance + above for the neighbour. the carry says the neighbour's
  // exceeds distance_last alone, so a tie keeps the lower code in both orders
  /* verilator lint_off UNUSEDSIGNAL */
  logic [12:0] margin;
  /* verilator lint_on UNUSEDSIGNAL */

  assign margin = {1'b0, distance} + {1'b0, ~distance_last} + {12'b0, above};
  assign neighbour_farther = margin[12];

  always_ff @(posedge clk)
    if (state == SEARCH && timer == read && trial[0])
      distance_last <= distance;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= WAKE;
      timer <= '0;
      code <= CODE_START;
      last_kept <= 1'b0;
      pairs_open <= 1'b0;
      band_flip <= 1'b0;
      break_restart <= 1'b0;
      window <= 1'b0;
      done <= 1'b0;
    end else begin
      timer <= timer + 9'd1;

      // their first values are no change
      if (state == WAKE) begin
        if (timer == WAKE_LAST) begin
          state <= SETTLE;
          timer <= '0;
        end

      // band change: both pairs open before band_flip moves
      end else if (band_moved && state != BREAK) begin
        state <= BREAK;
        timer <= '0;
        pairs_open <= 1'b1;
        break_restart <= 1'b1;
        code <= CODE_START;
        window <= 1'b0;
        done <= 1'b0;

      // win or tgt change
      end else if (setting_moved) begin
        code <= CODE_START;
        window <= 1'b0;
        done <= 1'b0;
        if (state == BREAK) begin
          break_restart <= 1'b1;
        end else begin
          state <= SETTLE;
          timer <= '0;
        end

      end else begin
        case (state)
          SETTLE:
            if (timer == SETTLE_LAST) begin
              state <= CHECK;
              timer <= '0;
            end

          // pairs stay open until band has been steady for two cycles
          BREAK:
            if (band_moved) begin
              band_flip <= ~band_flip;
              timer <= '0;
            end else if (timer == 9'd1) begin
              pairs_open <= 1'b0;
              break_restart <= 1'b0;
              if (break_restart) state <= SETTLE;
              else state <= CHECK;
              timer <= '0;
            end

          default: ;
        endcase

        // measurement: settle, window, read
        if (measuring) begin
          if (timer == WINDOW_OPEN) window <= 1'b1;
          if (timer == window_close) window <= 1'b0;
          if (timer == read) begin
            timer <= '0;
            case (state)
              // a wrong mode opens both pairs and checks again, as often as
              // it takes, so done never rises with the other band running
              CHECK:
                if (wrong_mode) begin
                  state <= BREAK;
                  pairs_open <= 1'b1;
                end else begin
                  state <= SEARCH;
                end

              // keep the trial bit while the count is above the target
              SEARCH:
                if (!trial[0]) begin
                  code <= decided | (trial >> 1);
                end else if (decided == 5'd31) begin
                  // no code 32: end at 31 without a neighbour count
                  code <= decided;
                  state <= HOLD;
                  done <= 1'b1;
                end else begin
                  code <= above ? decided + 5'd1 : decided;
                  last_kept <= above;
                  state <= NEIGHBOUR;
                end

              // nearer of c and c + 1, a tie keeps c
              NEIGHBOUR: begin
                if (last_kept && neighbour_farther)
                  code <= code - 5'd1;
                else if (!last_kept && neighbour_farther)
                  code <= code | 5'd1;
                state <= HOLD;
                done <= 1'b1;
              end

              default: ;
            endcase
          end
        end
      end
    end

  // outputs
  assign b = code;
  assign even_on = en & ~pairs_open & ~pair_band;
  assign odd_on = en & ~pairs_open & pair_band;

endmodule
