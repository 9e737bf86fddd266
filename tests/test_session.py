import pytest

from nepta.bench import BenchError, pin_levels
from nepta.ngspice import SimulationError
from nepta.session import Session

DIVIDER = "* divider\n.param top=1k\nv1 a 0 1\nr1 a b {top}\nr2 b 0 1k\n.end\n"


def test_session_keeps_the_circuit_between_commands(tmp_path):
    with Session(DIVIDER, tmp_path, "divider", timeout_s=60) as session:
        assert "v(b) = 5.000000e-01" in session.command("op\nprint v(b)")
        session.command("alter r1 = 3k")
        assert "v(b) = 2.500000e-01" in session.command("op\nprint v(b)")


def test_session_error_names_the_log(tmp_path):
    with Session(DIVIDER, tmp_path, "divider", timeout_s=60) as session:
        with pytest.raises(SimulationError, match="divider.log"):
            session.command("frobnicate")


def test_session_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice"):
        Session(DIVIDER, tmp_path, "divider")


def test_pin_levels_follow_the_code_bits():
    levels = pin_levels(1.8, 5, 10, 1)
    assert [levels[f"vtl{bit}"] for bit in range(4)] == [1.8, 0, 1.8, 0]
    assert [levels[f"vth{bit}"] for bit in range(4)] == [0, 1.8, 0, 1.8]
    assert levels["vrg"] == 1.8
    assert pin_levels(1.62, 10, 5, 0)["vtl1"] == 1.62 and pin_levels(1.62, 10, 5, 0)["vrg"] == 0


def test_pin_levels_refuse_a_code_out_of_range():
    with pytest.raises(BenchError, match="16"):
        pin_levels(1.8, 16, 0, 0)
