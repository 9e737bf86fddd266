import pytest

from nepta.__main__ import main


def test_unknown_corner_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["filter", "--corner", "nokit"])
    assert stop.value.code == 2
    assert "unknown corner 'nokit': the corners are tt, ss, ff" in capsys.readouterr().err


def test_unknown_range_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["filter", "--range", "mid"])
    assert stop.value.code == 2
    assert "unknown range 'mid': give lo, hi or both" in capsys.readouterr().err


@pytest.mark.parametrize("tool", ["ngspice", "xschem", "yosys"])
def test_missing_tool_stops_with_its_name(tool, tmp_path, monkeypatch):
    # a PATH with every tool but one
    import shutil
    for other in ("make", "ngspice", "xschem", "yosys"):
        if other != tool:
            (tmp_path / other).symlink_to(shutil.which(other))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match=f"nepta: {tool} not found"):
        main(["filter"])
