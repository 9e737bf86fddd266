import pytest

from nepta.bench import BenchError, pin_levels, supply_commands, vector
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


SUPPLIES = """* supplied sources as the fixture has them
vsup vdd 0 pwl(0 1.8 1u 1.8)
vtrk trk 0 pulse(1.8 0 1 1n 1n 4n 10n)
vtrkb trkb 0 pulse(0 1.8 1 1n 1n 4n 10n)
r1 vdd 0 1k
r2 trk 0 1k
r3 trkb 0 1k
.end
"""


def test_supply_moves_levels_and_keeps_times(tmp_path):
    with Session(SUPPLIES, tmp_path, "supplies", timeout_s=60) as session:
        session.command(supply_commands(session, 1.8, 1.62))
        assert vector(session.command("print @vsup[pwl]")) == pytest.approx([0, 1.62, 1e-6, 1.62], rel=1e-9)
        assert vector(session.command("print @vtrk[pulse]")) == pytest.approx([1.62, 0, 1, 1e-9, 1e-9, 4e-9, 1e-8], rel=1e-9)
        assert vector(session.command("print @vtrkb[pulse]")) == pytest.approx([0, 1.62, 1, 1e-9, 1e-9, 4e-9, 1e-8], rel=1e-9)
        assert "v(vdd) = 1.62" in session.command("op\nprint v(vdd)")


def test_supply_refuses_a_level_of_its_own(tmp_path):
    deck = SUPPLIES.replace("pulse(1.8 0 1", "pulse(0.9 0 1")
    with Session(deck, tmp_path, "supplies", timeout_s=60) as session:
        with pytest.raises(BenchError, match="vtrk has a level of 0.9 V"):
            supply_commands(session, 1.8, 1.98)


def test_vector_without_numbers_fails():
    assert vector("@vsup[pwl] = (  0.000000e+00\t1.8e+00\n )") == [0, 1.8]
    with pytest.raises(BenchError, match="no vector"):
        vector("Warning from checkvalid: vector @vsup[pwl] is not available")
