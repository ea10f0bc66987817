import atexit
import functools
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "vinmode_cal.sv"
REFCLK_NS = 31.25
EN_NS = 50.0

# stand-in oscillator: 2620 - 13 * code MHz with the odd pair closed, else
# 2000 - 12 * code; with wrong_start it holds the other mode until both pairs
# have been open at a refclk edge, with wrong_always for good
BENCH = r"""
`timescale 1ps/1fs
module bench;
  logic refclk = 1'b0;
  logic en = 1'bx;
  logic band = 1'b0;
  logic win = 1'b0;
  logic [11:0] tgt = '0;
  logic pre_run = 1'b0;
  logic pre;
  logic [4:0] b;
  logic even_on, odd_on, done;

  vinmode_cal dut (.refclk, .pre, .en, .band, .win, .tgt, .b, .even_on, .odd_on, .done);

  always #15625 refclk = ~refclk;

  logic mode_high = 1'b0;
  logic stuck = 1'b0;
  logic held = 1'b0;
  real lo_mhz;

  always @(even_on or odd_on or stuck)
    if (!stuck) begin
      if (odd_on) mode_high = 1'b1;
      else if (even_on) mode_high = 1'b0;
    end

  always @(posedge refclk)
    if (en && !even_on && !odd_on && !held) stuck <= 1'b0;

  always @* lo_mhz = mode_high ? 2620.0 - 13.0 * b : 2000.0 - 12.0 * b;

  always begin
    if (lo_mhz > 500.0) #(8.0e6 / lo_mhz);
    else #1000.0;
    pre_run = ~pre_run;
  end

  assign pre = pre_run & en;

  integer overlap = 0;
  integer unknown = 0;
  integer breaks = 0;
  integer even_closes = 0;
  integer odd_closes = 0;
  real gap_min = -1.0;
  realtime even_fall = -1.0;
  realtime odd_fall = -1.0;

  always @(even_on or odd_on or b or done)
    if ($realtime > 1000.0 && (^{b, even_on, odd_on, done}) === 1'bx) unknown = unknown + 1;

  always @(posedge refclk)
    if ((^{b, even_on, odd_on, done}) === 1'bx) unknown = unknown + 1;

  always @(even_on or odd_on)
    if (even_on === 1'b1 && odd_on === 1'b1) overlap = overlap + 1;

  always @(negedge even_on)
    if (en === 1'b1) begin
      even_fall = $realtime;
      breaks = breaks + 1;
    end

  always @(negedge odd_on)
    if (en === 1'b1) begin
      odd_fall = $realtime;
      breaks = breaks + 1;
    end

  always @(posedge odd_on) begin
    odd_closes = odd_closes + 1;
    if (even_fall >= 0.0 && (gap_min < 0.0 || $realtime - even_fall < gap_min)) gap_min = $realtime - even_fall;
  end

  always @(posedge even_on) begin
    even_closes = even_closes + 1;
    if (odd_fall >= 0.0 && (gap_min < 0.0 || $realtime - odd_fall < gap_min)) gap_min = $realtime - odd_fall;
  end

  always @(b) if (en === 1'b1) $display("code %0d", b);
  always @(posedge done) $display("done_rise %0.1f", $realtime / 1000.0);
  always @(negedge done) if ($realtime > 1000.0) $display("done_fall %0.1f", $realtime / 1000.0);

  integer value, at_ns, stop_ns;

  initial begin
    stop_ns = 8000;
    if ($value$plusargs("band=%d", value)) band = value[0];
    if ($value$plusargs("win=%d", value)) win = value[0];
    if ($value$plusargs("tgt=%d", value)) tgt = value[11:0];
    if ($value$plusargs("stop_ns=%d", value)) stop_ns = value;
    if ($test$plusargs("wrong_start") || $test$plusargs("wrong_always")) begin
      stuck = 1'b1;
      mode_high = ~band;
    end
    held = $test$plusargs("wrong_always");
    #10 en = 1'b0;
    #(50000 - 10) en = 1'b1;
  end

  initial
    if ($value$plusargs("late_band=%d", value)) #(50200) band = value[0];

  initial
    if ($value$plusargs("band_next=%d", value) && $value$plusargs("band_at_ns=%d", at_ns)) #(at_ns * 1000.0) band = value[0];

  initial
    if ($value$plusargs("tgt_next=%d", value) && $value$plusargs("tgt_at_ns=%d", at_ns)) #(at_ns * 1000.0) tgt = value[11:0];

  initial begin : power_cycle
    integer off_ns, on_ns, off_value;
    if ($value$plusargs("off_ns=%d", off_ns) && $value$plusargs("on_ns=%d", on_ns)) begin
      #(off_ns * 1000.0) en = 1'b0;
      #1000 $display("off code=%0d even=%0d odd=%0d done=%0d", b, even_on, odd_on, done);
      if ($value$plusargs("off_band=%d", off_value)) band = off_value[0];
      #((on_ns - off_ns) * 1000.0 - 1000.0) en = 1'b1;
      if ($value$plusargs("on_band=%d", off_value)) #200 band = off_value[0];
    end
  end

  initial begin
    #1000 $display("reset code=%0d even=%0d odd=%0d done=%0d", b, even_on, odd_on, done);
    #(stop_ns * 1000.0 - 1000.0);
    $display("final code=%0d even=%0d odd=%0d done=%0d", b, even_on, odd_on, done);
    $display("overlap %0d", overlap);
    $display("unknown %0d", unknown);
    $display("breaks %0d", breaks);
    $display("closes even=%0d odd=%0d", even_closes, odd_closes);
    $display("gap_ns %0.2f", gap_min / 1000.0);
    $finish;
  end
endmodule
"""


# pre at a fixed frequency and duty cycle; each window's edges counted here
# against the sum that the logic reads two refclk cycles after it closes
COUNTER_BENCH = r"""
`timescale 1ps/1fs
module counter_bench;
  logic refclk = 1'b0;
  logic en = 1'bx;
  logic band = 1'b1;
  logic win = 1'b0;
  logic [11:0] tgt = 12'd2440;
  logic pre = 1'b0;
  logic [4:0] b;
  logic even_on, odd_on, done;
  real period_ps = 6557.0;
  real duty = 0.5;
  integer value, edges = 0, stop_ns = 6000;

  vinmode_cal dut (.refclk, .pre, .en, .band, .win, .tgt, .b, .even_on, .odd_on, .done);

  always #15625 refclk = ~refclk;

  initial begin
    if ($value$plusargs("period_ps=%d", value)) period_ps = value;
    if ($value$plusargs("duty_pct=%d", value)) duty = value / 100.0;
    if ($value$plusargs("win=%d", value)) win = value[0];
    if ($value$plusargs("tgt=%d", value)) tgt = value[11:0];
    if ($value$plusargs("stop_ns=%d", value)) stop_ns = value;
    #10 en = 1'b0;
    #(50000 - 10) en = 1'b1;
    #1234;
    forever begin
      pre = 1'b1;
      #(duty * period_ps) pre = 1'b0;
      #((1.0 - duty) * period_ps);
    end
  end

  always @(posedge pre or negedge pre) if (dut.window === 1'b1) edges = edges + 1;
  always @(posedge dut.window) edges = 0;

  always @(posedge dut.clk)
    if (dut.measuring && dut.timer == dut.read)
      $display("W %0d %0d %0d %0d", edges, $signed(dut.excess), dut.reference_mhz, dut.win_sync);

  initial begin
    #(stop_ns * 1000.0);
    $finish;
  end
endmodule
"""


@dataclass
class Run:
    reset: dict
    final: dict
    off: dict
    done_rises: list = field(default_factory=list)
    done_falls: list = field(default_factory=list)
    codes: list = field(default_factory=list)
    overlap: int = 0
    unknown: int = 0
    breaks: int = 0
    even_closes: int = 0
    odd_closes: int = 0
    gap_ns: float = -1.0


@functools.lru_cache(maxsize=None)
def compiled():
    folder = Path(tempfile.mkdtemp(prefix="test_cal_"))
    atexit.register(shutil.rmtree, folder, ignore_errors=True)
    (folder / "bench.sv").write_text(BENCH)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), str(folder / "bench.sv"), str(RTL)],
                   check=True, capture_output=True, text=True)
    return folder / "bench.vvp"


def count_windows(**plusargs):
    """(edges, excess, reference, win) of each window that the logic read."""
    folder = Path(tempfile.mkdtemp(prefix="test_cal_counter_"))
    try:
        (folder / "bench.sv").write_text(COUNTER_BENCH)
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), str(folder / "bench.sv"), str(RTL)],
                       check=True, capture_output=True, text=True)
        arguments = [f"+{key}={value}" for key, value in plusargs.items()]
        text = subprocess.run(["vvp", "-n", str(folder / "bench.vvp"), *arguments], check=True, capture_output=True,
                              text=True, timeout=60).stdout
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    windows = [tuple(int(word) for word in line.split()[1:]) for line in text.splitlines() if line.startswith("W ")]
    assert windows, f"the counter bench read no window:\n{text}"
    return windows


def levels(line):
    return {key: int(value) for key, value in re.findall(r"(\w+)=(\d+)", line)}


def simulate(**plusargs):
    arguments = [f"+{key}" if value is True else f"+{key}={value}" for key, value in plusargs.items()]
    text = subprocess.run(["vvp", "-n", str(compiled()), *arguments], check=True, capture_output=True,
                          text=True, timeout=60).stdout
    lines = text.splitlines()

    def line(prefix):
        found = [each for each in lines if each.startswith(prefix + " ")]
        assert found, f"the bench printed no '{prefix}' line:\n{text}"
        return found[-1].split(" ", 1)[1]

    closes = levels(line("closes"))
    return Run(
        reset=levels(line("reset")),
        final=levels(line("final")),
        off=levels(line("off")) if any(each.startswith("off ") for each in lines) else {},
        done_rises=[float(each.split()[1]) for each in lines if each.startswith("done_rise ")],
        done_falls=[float(each.split()[1]) for each in lines if each.startswith("done_fall ")],
        codes=[int(each.split()[1]) for each in lines if each.startswith("code ")],
        overlap=int(line("overlap")),
        unknown=int(line("unknown")),
        breaks=int(line("breaks")),
        even_closes=closes["even"],
        odd_closes=closes["odd"],
        gap_ns=float(line("gap_ns")),
    )


def wake_us(run, start_ns=EN_NS):
    return (run.done_rises[-1] - start_ns) / 1000.0


@pytest.mark.parametrize("duty_pct", [30, 50, 70])
@pytest.mark.parametrize("win, unit, stop_ns", [(0, 16, 6000), (1, 1, 30000)])
def test_counter_reads_every_edge_of_pre(duty_pct, win, unit, stop_ns):
    # pre at 152.5 MHz (LO 2440 MHz): 152.5 edges in the short window, 2440 in the full one
    windows = count_windows(period_ps=6557, duty_pct=duty_pct, win=win, stop_ns=stop_ns)
    assert len(windows) >= 3
    for edges, excess, reference, window in windows:
        assert window == win
        assert excess == unit * edges - reference - 1
        assert edges in ((152, 153) if win == 0 else (2439, 2440, 2441))
    # the band check's reference, then tgt
    assert windows[0][2] == 2100 and windows[-1][2] == 2440
    # a count can be odd
    if win == 0:
        assert {edges % 2 for edges, _, _, _ in windows} == {0, 1}


def test_reset_and_short_wake():
    run = simulate(band=1, tgt=2440)
    assert run.reset == {"code": 16, "even": 0, "odd": 0, "done": 0}
    assert run.unknown == 0
    assert run.final["done"] == 1 and run.final["odd"] == 1 and run.final["even"] == 0
    assert abs(run.final["code"] - 14) <= 1
    assert len(run.done_rises) == 1
    assert 4.5 < wake_us(run) < 5.0
    assert run.even_closes == 0 and run.odd_closes == 1 and run.overlap == 0


def test_end_codes():
    for band, target, code in ((1, 2700, 0), (1, 2150, 31), (0, 2050, 0), (0, 1500, 31)):
        run = simulate(band=band, tgt=target)
        assert run.final["code"] == code, (band, target, run.final)
        assert run.final["done"] == 1 and len(run.done_rises) == 1
        assert wake_us(run) < 6.0
        # code 31 ends without a count at code 32, which would wrap to 0
        assert run.codes[-1] == code and (code != 31 or 0 not in run.codes)


def test_nearer_of_two_by_absolute_distance():
    # codes 12, 13 and 14 sit at 2464, 2451 and 2438 MHz; the full window
    # counts within 1 MHz, so each pair below is 3 against 10 MHz apart
    cases = (
        (2441, 14),  # last trial 13, neighbour 14 nearer
        (2448, 13),  # last trial 13, kept
        (2454, 13),  # last trial 13, neighbour 12 farther
        (2461, 12),  # last trial 13, neighbour 12 nearer
    )
    for target, code in cases:
        run = simulate(band=1, win=1, tgt=target, stop_ns=60000)
        assert run.final["code"] == code, (target, run.final)
        assert run.final["done"] == 1
        assert 56.0 < wake_us(run) < 58.0


def test_restart_on_target_change():
    run = simulate(band=1, win=1, tgt=2461, tgt_next=2448, tgt_at_ns=30000, stop_ns=100000)
    assert run.final["code"] == 13 and run.final["done"] == 1
    assert len(run.done_rises) == 1 and run.done_rises[0] > 30000 + 56000

    run = simulate(band=1, tgt=2300, tgt_next=2560, tgt_at_ns=6000, stop_ns=12000)
    assert len(run.done_rises) == 2 and run.done_rises[0] < 6000
    assert len(run.done_falls) == 1 and 6000 < run.done_falls[0] < 6000 + 4 * REFCLK_NS
    assert wake_us(run, 6000) < 6.0
    assert abs(run.final["code"] - 5) <= 2 and run.final["odd"] == 1


def test_band_after_en():
    for stale, late, target in ((0, 1, 2440), (1, 0, 1830)):
        run = simulate(band=stale, late_band=late, tgt=target)
        assert run.final["done"] == 1 and len(run.done_rises) == 1
        assert (run.final["odd"], run.final["even"]) == (late, 1 - late)
        assert abs(run.final["code"] - 14) <= 1
        assert run.overlap == 0 and run.breaks == 1
        assert run.gap_ns >= REFCLK_NS
        assert wake_us(run) < 6.0


def test_band_change_while_held():
    run = simulate(band=1, tgt=2440, band_next=0, band_at_ns=6000, stop_ns=12000)
    assert run.done_rises[0] < 6000 and len(run.done_rises) == 2
    assert run.final["even"] == 1 and run.final["odd"] == 0 and run.final["code"] == 0
    assert run.overlap == 0 and run.gap_ns >= REFCLK_NS


def test_band_check_retry():
    for band, target in ((1, 2440), (0, 1830)):
        run = simulate(band=band, tgt=target, wrong_start=True)
        assert run.breaks == 1 and run.overlap == 0
        assert abs(run.final["code"] - 14) <= 1 and run.final["done"] == 1
        assert wake_us(run) < 6.0


def test_wrong_mode_never_raises_done():
    # the other band whatever pair is closed: the commanded pair opens and
    # closes again at every check, the other never closes, and done stays low
    for band, target in ((1, 2440), (0, 1830)):
        run = simulate(band=band, tgt=target, wrong_always=True, stop_ns=12000)
        assert run.done_rises == [] and run.final["done"] == 0
        assert run.final["code"] == 16 and all(code == 16 for code in run.codes)
        closes = {0: run.even_closes, 1: run.odd_closes}
        assert closes[1 - band] == 0
        # a check and its break take 22 refclk cycles, 687.5 ns
        assert 15 <= run.breaks <= 17 and closes[band] == run.breaks + 1
        assert run.overlap == 0 and run.unknown == 0

    # full window: a check and its break take 261 cycles, 8.16 us
    run = simulate(band=1, win=1, tgt=2440, wrong_always=True, stop_ns=60000)
    assert run.done_rises == [] and run.even_closes == 0 and run.breaks == 7


def test_power_down_and_wake():
    run = simulate(band=1, tgt=2440, off_ns=6000, off_band=1, on_ns=6500, on_band=0, stop_ns=12000)
    assert run.off == {"code": 16, "even": 0, "odd": 0, "done": 0}
    assert run.done_falls == [6000.0]
    assert run.final["even"] == 1 and run.final["odd"] == 0 and run.final["done"] == 1
    assert wake_us(run, 6500) < 6.0
    assert run.unknown == 0 and run.overlap == 0
