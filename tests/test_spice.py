# ---------------------------------------------------------------------------
# test_spice.py : tests of the ngspice batch and pipe runners
# ---------------------------------------------------------------------------
import pytest

from misbal import spice
from misbal.measure import read_wrdata
from misbal.spice import SimulationError

DIVIDER = """divider in pipe mode
vin in 0 dc 1
r1 in out 3k
r2 out 0 1k
.control
set num_threads=1
.endc
.end
"""

STEP = """alter vin dc = {value}
dc vin {value} {value} 1
wrdata {data} v(out)
destroy all
shell touch {marker}
"""


def session(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    log = tmp_path / "divider.log"
    return spice.start_pipe(tmp_path, "divider.sp", log), log


def step(process, log, tmp_path, value, name):
    spice.send(process, STEP.format(value=value, data=f"{name}.data", marker=f"{name}.done"))
    spice.wait_for(process, tmp_path / f"{name}.done", log)
    return read_wrdata(tmp_path / f"{name}.data", 1)[1][0][0]


# --- pipe mode -------------------------------------------------------------

def test_pipe_steps_see_each_alter(tmp_path):
    process, log = session(tmp_path)
    try:
        # a quarter of the input, in both orders of two unequal inputs
        assert step(process, log, tmp_path, 2.0, "first") == pytest.approx(0.5, rel=1e-9)
        assert step(process, log, tmp_path, 0.4, "second") == pytest.approx(0.1, rel=1e-9)
        assert step(process, log, tmp_path, 2.0, "third") == pytest.approx(0.5, rel=1e-9)
    finally:
        spice.finish(process, log)


def test_pipe_error_fails_at_finish(tmp_path):
    process, log = session(tmp_path)
    spice.send(process, "alter nosuchsource dc = 1\nshell touch marker.done\n")
    spice.wait_for(process, tmp_path / "marker.done", log)
    with pytest.raises(SimulationError):
        spice.finish(process, log)


def test_pipe_end_before_marker_fails(tmp_path):
    process, log = session(tmp_path)
    spice.send(process, "quit\n")
    process.stdin.close()
    with pytest.raises(SimulationError):
        spice.wait_for(process, tmp_path / "never.done", log)
    process.wait()


def test_pipe_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.start_pipe(tmp_path, "missing.sp", tmp_path / "missing.log")


def test_pipe_include_not_found_fails(tmp_path):
    (tmp_path / "broken.sp").write_text(DIVIDER.replace("vin in 0 dc 1", ".include nowhere.spice\nvin in 0 dc 1"))
    log = tmp_path / "broken.log"
    process = spice.start_pipe(tmp_path, "broken.sp", log)
    with pytest.raises(SimulationError):
        spice.finish(process, log)
