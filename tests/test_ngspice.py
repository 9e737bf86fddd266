import numpy as np
import pytest

from cases import decks
from nepta import ngspice
from nepta.ngspice import SimulationError, check_log, values


def test_run_and_values(rc_run):
    folder, log = rc_run
    printed = values(log)
    assert printed["fc"] == pytest.approx(1 / (2 * np.pi * decks.RC_R * decks.RC_C), rel=1e-3)
    assert printed["r"] == 1000.0
    assert printed["v(out)"] == 1.0
    assert (folder / "rc.log").read_text() == log
    assert (folder / "rc.sp").read_text() == decks.RC_DECK


def test_values_of_meas_print_and_echo():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "fc                  =  1.591608e+05",
        "tdelay              =  2.500000e-09 targ=  3.500000e-09 trig=  1.000000e-09",
        "v(out)[0] = 9.999518e-01,-6.91117e-03",
        "gain_db = -0.25",
        "fc = 1.6e5",
    ])
    assert values(log) == {"fc": 1.6e5, "tdelay": 2.5e-9, "gain_db": -0.25}


def test_error_line_with_clean_exit(tmp_path):
    with pytest.raises(SimulationError) as error:
        ngspice.run(decks.ERROR_LINE_DECK, tmp_path, "error_line", timeout_s=60)
    assert str(tmp_path / "error_line.log") in str(error.value)
    assert "Error during 'write'" in str(error.value)


def test_non_zero_exit(tmp_path):
    with pytest.raises(SimulationError) as error:
        ngspice.run(decks.BAD_DECK, tmp_path, "bad", timeout_s=60)
    assert "exited with status 1" in str(error.value)
    assert str(tmp_path / "bad.log") in str(error.value)


def test_timeout(tmp_path):
    with pytest.raises(SimulationError, match="timed out after 1 s"):
        ngspice.run(decks.LONG_DECK, tmp_path, "long", timeout_s=1)


def test_missing_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        ngspice.run(decks.RC_DECK, tmp_path, "rc")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node \"out\"",
    "run simulation(s) aborted",
    "Error: unknown subckt: x1 in 0 nosuch",
    "foo: no such command available in ngspice",
])
def test_garbled_log(line):
    log = f"Circuit: * rc low-pass\n\n{line}\nfc = 1e5\n"
    with pytest.raises(SimulationError) as error:
        check_log(log, "bench.log")
    assert "bench.log" in str(error.value) and line.strip() in str(error.value)


def test_clean_log_passes():
    check_log("Circuit: * rc\nerror_pct = 0.5\nNote: Simulation executed from .control section\n", "bench.log")
