import numpy as np
import pytest

from cases.decks import RC_C, RC_R
from cases.rawwriter import write_raw
from cases.responses import biquad
from nepta import measure, raw
from nepta.raw import RawFileError

FORMATS = ["bin", "asc"]


def rc_response(freq):
    return 1 / (1 + 2j * np.pi * freq * RC_R * RC_C)


# ngspice's own files

@pytest.mark.parametrize("form", FORMATS)
def test_ngspice_ac(rc_run, form):
    folder, _ = rc_run
    plot = raw.read_plot(folder / f"rc_ac_{form}.raw")
    assert plot.plotname == "AC Analysis"
    assert plot.names == ["frequency", "v(in)", "v(out)"]
    assert plot.complex and plot["V(out)"].dtype == complex
    assert len(plot.scale) == 51 and plot.scale[0] == pytest.approx(1e3) and plot.scale[-1] == pytest.approx(1e8)
    assert np.allclose(plot["v(out)"], rc_response(plot.scale), rtol=1e-6, atol=0)
    assert measure.cutoff(plot.scale, plot["v(out)"]) == pytest.approx(1 / (2 * np.pi * RC_R * RC_C), rel=0.005)


@pytest.mark.parametrize("form", FORMATS)
def test_ngspice_tran_and_op(rc_run, form):
    folder, _ = rc_run
    tran = raw.read_plot(folder / f"rc_tran_{form}.raw")
    assert tran.plotname == "Transient Analysis" and tran.scale_name == "time" and not tran.complex
    assert tran.scale[0] == 0 and tran.scale[-1] == pytest.approx(20e-6)
    assert np.allclose(tran["v(in)"], np.sin(2 * np.pi * 1e5 * tran.scale), atol=1e-6)
    op = raw.read_plot(folder / f"rc_op_{form}.raw")
    assert op.plotname == "Operating Point" and op["v(out)"][0] == pytest.approx(1.0)


def test_ngspice_several_plots_match_across_formats(rc_run):
    folder, _ = rc_run
    binary = raw.read(folder / "rc_all_bin.raw")
    ascii = raw.read(folder / "rc_all_asc.raw")
    assert [plot.plotname for plot in binary] == ["AC Analysis", "Transient Analysis", "Operating Point"]
    for one, other in zip(binary, ascii):
        assert one.names == other.names
        assert np.allclose(one.data, other.data, rtol=1e-12, atol=1e-300)
    assert raw.read_plot(folder / "rc_all_bin.raw", "tran").scale_name == "time"


# written biquads

@pytest.mark.parametrize("binary", [True, False])
def test_butterworth_cutoff_read_back(tmp_path, binary):
    freq = np.logspace(4, 9, 101)
    path = tmp_path / "biquads.raw"
    write_raw(path, [("AC Analysis", {"frequency": freq + 0j, "v(out)": biquad(freq, f0, 2**-0.5)})
                     for f0 in (5e6, 20e6)], binary=binary)
    low, high = raw.read(path)
    assert measure.cutoff(low.scale, low["v(out)"]) == pytest.approx(5e6, rel=0.002)
    assert measure.cutoff(high.scale, high["v(out)"]) == pytest.approx(20e6, rel=0.002)


# broken files

def written(tmp_path, binary=True, points=40):
    time = np.linspace(0, 1e-6, points)
    path = tmp_path / ("case.raw" if binary else "case_asc.raw")
    write_raw(path, [("Transient Analysis", {"time": time, "v(out)": np.cos(time * 1e7)})], binary=binary)
    return path


def assert_fails(path, phrase):
    with pytest.raises(RawFileError) as error:
        raw.read(path)
    assert str(path) in str(error.value)
    assert phrase in str(error.value)


def test_missing_file(tmp_path):
    assert_fails(tmp_path / "nothing.raw", "no such raw file")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    assert_fails(path, "empty")


def test_truncated_binary_data(tmp_path):
    path = written(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob[:-100])
    assert_fails(path, "truncated")


def test_truncated_header(tmp_path):
    path = written(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob[:blob.index(b"Variables:") + 20])
    assert_fails(path, "header ends")


def test_garbled_header(tmp_path):
    path = written(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob.replace(b"Flags: real", b"\x8f\x02gs: real"))
    assert_fails(path, "bad header")


def test_garbled_point_count(tmp_path):
    path = written(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 40", b"No. Points: 4O"))
    assert_fails(path, "not a count")


def test_short_point_count(tmp_path):
    path = written(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 40", b"No. Points: 30"))
    assert_fails(path, "wrong point count")


def test_long_point_count_ascii(tmp_path):
    path = written(tmp_path, binary=False)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 40", b"No. Points: 41"))
    assert_fails(path, "wrong point count")


def test_wrong_variable_count(tmp_path):
    path = written(tmp_path)
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3"))
    assert_fails(path, "wrong variable count")


def test_unparsable_ascii_value(tmp_path):
    path = written(tmp_path, binary=False)
    text = path.read_text().splitlines()
    line = next(i for i, row in enumerate(text) if row.startswith(" 7\t"))
    text[line + 1] = "\t1.2.3e-01"
    path.write_text("\n".join(text) + "\n")
    assert_fails(path, "unparsable value '1.2.3e-01' of v(out) at point 7")


def test_missing_plot_name(tmp_path):
    path = written(tmp_path)
    with pytest.raises(RawFileError, match="no plot named 'AC'"):
        raw.read_plot(path, "AC")
