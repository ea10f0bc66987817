import importlib.util
import signal
from pathlib import Path

# loaded under its own name: the logic bench's tests import another run.py as run
SCRIPT = Path(__file__).resolve().parents[1] / "crossings" / "run.py"
spec = importlib.util.spec_from_file_location("crossings_run", SCRIPT)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def test_cpu_bound_stops_a_run_that_never_ends(tmp_path):
    log = tmp_path / "run.log"
    code, cpu = run.run_timed(["bash", "-c", "echo started; while :; do :; done"], log, 1)
    assert code == -signal.SIGXCPU
    assert 0.9 < cpu < 3
    assert run.last_words(log) == "started"


def test_run_inside_its_bound_keeps_its_exit_code(tmp_path):
    code, cpu = run.run_timed(["bash", "-c", "echo ended; exit 3"], tmp_path / "run.log", 5)
    assert code == 3
    assert cpu < 1


def test_last_words_skip_the_closing_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: coverage\n\ncoverage: band 0 code 0: the transient stopped at 4.5e-10 s\n\nngspice-45 done\n")
    assert run.last_words(log) == "coverage: band 0 code 0: the transient stopped at 4.5e-10 s"


def test_last_words_of_an_empty_or_missing_log(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("\n\n")
    assert run.last_words(empty) == "nothing"
    assert run.last_words(tmp_path / "missing.log") == "nothing"
