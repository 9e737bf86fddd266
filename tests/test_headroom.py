import numpy as np
import pytest

from cases.rawwriter import write_raw
from nepta import raw
from nepta.headroom import device_vectors, least, margins, off_level
from nepta.measure import MeasureError
from nepta.worst import WorstError

TIME = np.linspace(0, 1e-6, 201)
SWING = 0.05 * np.sin(2 * np.pi * 1e6 * TIME)
NFET = "@m.xip.xg1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt"
PFET = "@m.xip.xg3.xota.xmkn1.msky130_fd_pr__pfet_01v8_lvt"


def plot(columns):
    columns = {"time": TIME, **columns}
    return raw.Plot("Transient Analysis", "real", [name.lower() for name in columns], [""] * len(columns),
                    np.array(list(columns.values())))


def two_devices(pfet_vds=-0.4):
    # the nfet keeps 0.30 - 0.05 - 0.12 = 130 mV at its lowest; the pfet's vds is negative
    return plot({f"{NFET}[vds]": 0.30 + SWING, f"{NFET}[vdsat]": 0.12 + 0 * TIME,
                 f"{PFET}[vds]": pfet_vds + SWING, f"{PFET}[vdsat]": -0.25 + 0 * TIME})


def test_known_margins_over_the_swing():
    found = margins(two_devices(), ["xip.xg1.xota.xm1", "xip.xg3.xota.xmkn1"])
    assert found["xip.xg1.xota.xm1"] == pytest.approx(0.13, abs=1e-6)
    # |vds| is least at -0.35 V, so the pfet keeps 100 mV; a swapped sign would give 200 mV
    assert found["xip.xg3.xota.xmkn1"] == pytest.approx(0.10, abs=1e-6)
    assert least(found) == ("xip.xg3.xota.xmkn1", pytest.approx(0.10, abs=1e-6))


def test_device_out_of_saturation_is_negative():
    found = margins(two_devices(pfet_vds=-0.2), ["xip.xg1.xota.xm1", "xip.xg3.xota.xmkn1"])
    assert found["xip.xg3.xota.xmkn1"] == pytest.approx(-0.10, abs=1e-6)


def test_least_in_both_orders():
    assert least({"xip.xg1.xota.xm1": 0.13, "xip.xg3.xota.xmkn1": 0.10}) == ("xip.xg3.xota.xmkn1", 0.10)
    assert least({"xip.xg3.xota.xmkn1": 0.10, "xip.xg1.xota.xm1": 0.13}) == ("xip.xg3.xota.xmkn1", 0.10)
    assert least({"xip.xg3.xota.xmkn1": 0.13, "xip.xg1.xota.xm1": 0.10}) == ("xip.xg1.xota.xm1", 0.10)


def test_only_the_judged_devices_count():
    assert list(margins(two_devices(pfet_vds=-0.2), ["xip.xg1.xota.xm1"])) == ["xip.xg1.xota.xm1"]


def test_round_trip_through_a_raw_file(tmp_path):
    source = two_devices()
    path = tmp_path / "headroom.raw"
    write_raw(path, [("Transient Analysis", dict(zip(source.names, source.data)))])
    found = margins(raw.read_plot(path), ["xip.xg1.xota.xm1", "xip.xg3.xota.xmkn1"])
    assert found == {"xip.xg1.xota.xm1": pytest.approx(0.13, abs=1e-6), "xip.xg3.xota.xmkn1": pytest.approx(0.10, abs=1e-6)}


def test_names_as_raw_files_write_them():
    assert device_vectors([f"v({NFET}[vds])", f"v({NFET}[vdsat])", "v(outp)"]) == {
        "xip.xg1.xota.xm1": {"vds": f"v({NFET}[vds])", "vdsat": f"v({NFET}[vdsat])"}}


def test_missing_device_fails():
    with pytest.raises(MeasureError, match="not saved"):
        margins(two_devices(), ["xip.xg1.xota.xm1", "xip.xg2.xota.xm1"])


def test_device_not_in_the_circuit_fails():
    ghost = plot({f"{NFET}[vds]": 0 * TIME, f"{NFET}[vdsat]": 0 * TIME})
    with pytest.raises(MeasureError, match="not in the circuit"):
        margins(ghost, ["xip.xg1.xota.xm1"])


def test_one_path_under_two_models_fails():
    other = NFET.replace("nfet_01v8_lvt", "nfet_01v8")
    with pytest.raises(MeasureError, match="twice"):
        device_vectors([f"{NFET}[vds]", f"{NFET}[vdsat]", f"{other}[vds]", f"{other}[vdsat]"])


def test_vdsat_missing_fails():
    with pytest.raises(MeasureError, match="vdsat missing"):
        device_vectors(["time", f"{NFET}[vds]"])


def test_nan_fails():
    broken = plot({f"{NFET}[vds]": np.where(TIME > 5e-7, np.nan, 0.3), f"{NFET}[vdsat]": 0.12 + 0 * TIME})
    with pytest.raises(MeasureError, match="NaN"):
        margins(broken, ["xip.xg1.xota.xm1"])


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "headroom.raw"
    source = two_devices()
    write_raw(path, [("Transient Analysis", dict(zip(source.names, source.data)))])
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawFileError):
        raw.read_plot(path)


@pytest.mark.parametrize("found", [{}, {"a": float("nan")}, {"a": None}])
def test_least_of_nothing_or_garbled_fails(found):
    with pytest.raises(WorstError):
        least(found)


def test_off_level():
    levels = {"v(outp)": 0.91, "v(outn)": 0.89, "v(xip.xp)": 0.004, "v(xip.xn)": None}
    assert off_level(levels, 0.9, 0.1) == {"v(xip.xp)": 0.004, "v(xip.xn)": None}
    assert off_level({"v(outp)": 0.95, "v(outn)": 0.85}, 0.9, 0.1) == {}
    assert off_level({"v(outp)": 1.01}, 0.9, 0.1) == {"v(outp)": 1.01}
    with pytest.raises(MeasureError):
        off_level({}, 0.9, 0.1)
