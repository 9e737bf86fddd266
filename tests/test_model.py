import math

import numpy as np
import pytest

from cases import cells
from nepta import model, ngspice, raw
from nepta.model import FitError

CURRENTS = np.array([5e-6, 7e-6, 10e-6, 14e-6, 20e-6])


# ---- laws

def test_law_known_answer():
    values = model.law(190e-6, 0.53, -0.065, np.log(CURRENTS / 10e-6))
    assert model.fit_law(CURRENTS, values, 10e-6, "gm") == pytest.approx((190e-6, 0.53, -0.065), rel=1e-9)


def test_law_scaled_by_two_doubles_its_reference_only():
    values = 2 * model.law(190e-6, 0.53, -0.065, np.log(CURRENTS / 10e-6))
    assert model.fit_law(CURRENTS, values, 10e-6, "gm") == pytest.approx((380e-6, 0.53, -0.065), rel=1e-9)


def test_law_falling_keeps_its_sign():
    values = model.law(1.4e-9, -0.42, 0.04, np.log(CURRENTS / 10e-6))
    reference, slope, bend = model.fit_law(CURRENTS, values, 10e-6, "tau")
    assert slope == pytest.approx(-0.42, rel=1e-9)
    assert reference == pytest.approx(1.4e-9, rel=1e-9)


def test_law_through_three_points():
    currents, values = [5e-6, 10e-6, 20e-6], [0.37e-6, 0.61e-6, 2.13e-6]
    fitted = model.fit_law(currents, values, 10e-6, "go")
    assert model.law(*fitted, np.log(np.array(currents) / 10e-6)) == pytest.approx(values, rel=1e-9)


@pytest.mark.parametrize("currents, values", [
    ([5e-6, 10e-6], [1.0, 2.0]),
    ([5e-6, 10e-6, 20e-6], [1.0, math.nan, 3.0]),
    ([5e-6, 10e-6, 20e-6], [1.0, -2.0, 3.0]),
    ([5e-6, 0.0, 20e-6], [1.0, 2.0, 3.0]),
    ([5e-6, 10e-6, 20e-6], [1.0, 2.0]),
    ([10e-6, 10e-6, 10e-6], [1.0, 2.0, 3.0]),
])
def test_law_missing_or_garbled_fails(currents, values):
    with pytest.raises(FitError):
        model.fit_law(currents, values, 10e-6, "q")


def test_pin_known_answer():
    volts = 0.64 + 0.057 * np.log(CURRENTS / 10e-6)
    assert model.fit_pin(CURRENTS, volts, 10e-6) == pytest.approx((0.64, 0.057), rel=1e-9)


def test_pin_falling_fails():
    with pytest.raises(FitError):
        model.fit_pin(CURRENTS, 0.64 - 0.057 * np.log(CURRENTS / 10e-6), 10e-6)


# ---- mirror delay and compression

FREQ = np.geomspace(1e6, 100e6, 41)


def two_poles(tau, gain=-777e-6):
    return gain / (1 + 1j * 2 * np.pi * FREQ * tau / 2) ** 2


@pytest.mark.parametrize("tau", [0.7e-9, 1.45e-9])
def test_delay_known_answer(tau):
    assert model.fit_delay(FREQ, two_poles(tau), 5e6, 40e6) == pytest.approx(tau, rel=1e-6)


def test_delay_of_a_cell_that_does_not_invert_fails():
    with pytest.raises(FitError, match="inverting"):
        model.fit_delay(FREQ, two_poles(1.45e-9, gain=777e-6), 5e6, 40e6)


def test_delay_without_points_in_its_window_fails():
    with pytest.raises(FitError):
        model.fit_delay(FREQ[:5], two_poles(1.45e-9)[:5], 5e6, 40e6)


def test_delay_with_nan_fails():
    gm = two_poles(1.45e-9)
    gm[10] = np.nan
    with pytest.raises(FitError):
        model.fit_delay(FREQ, gm, 5e6, 40e6)


VOLTS = np.array(model.COMPRESSION_VOLTS)


def test_compression_known_answer():
    currents = -105e-6 / 2 * np.tanh(2 * 194e-6 * VOLTS / 105e-6)
    assert model.fit_compression(VOLTS, currents, 194e-6) == pytest.approx(105e-6, rel=1e-6)


def test_compression_of_a_cell_that_does_not_invert_fails():
    with pytest.raises(FitError):
        model.fit_compression(VOLTS, 105e-6 / 2 * np.tanh(2 * 194e-6 * VOLTS / 105e-6), 194e-6)


def test_compression_above_the_linear_current_fails():
    with pytest.raises(FitError):
        model.fit_compression(VOLTS, -1.1 * 194e-6 * VOLTS, 194e-6)


# ---- the whole fit

def test_fit_recovers_every_parameter():
    fitted = model.fit(cells.characterisation())
    assert set(fitted) == set(cells.PARAMS)
    for name, value in cells.PARAMS.items():
        # gm is read at 1 MHz, where the mirror's poles take 2e-5 of it, and the bends carry that
        dimensionless = name.endswith(("_slope", "_bend"))
        assert fitted[name] == pytest.approx(value, rel=1e-4, abs=1e-4 if dimensionless else 0), name


def test_fit_catches_a_gain_of_two():
    data = cells.characterisation()
    data.gm_lo = 2 * data.gm_lo
    assert model.fit(data)["gm_ref"] == pytest.approx(2 * cells.PARAMS["gm_ref"], rel=1e-4)


def test_fit_with_a_gm_off_its_law_fails():
    data = cells.characterisation()
    data.gm_lo[3] *= 1.05
    with pytest.raises(FitError, match="code 3"):
        model.fit(data)


def test_fit_with_a_missing_setting_fails():
    data = cells.characterisation()
    del data.details["hi", 15]
    with pytest.raises(KeyError):
        model.fit(data)


def test_fit_with_a_nan_fails():
    data = cells.characterisation()
    data.details["lo", 8].values["gd"] = math.nan
    with pytest.raises(FitError):
        model.fit(data)


# ---- the comparison

def test_error_known_answer():
    assert model.error_pct(5.05e6, 5e6) == pytest.approx(1.0, rel=1e-12)
    assert model.error_pct(5e6, 5.05e6) == pytest.approx(-0.990099, rel=1e-6)


@pytest.mark.parametrize("modelled, transistors", [(math.nan, 5e6), (5e6, 0.0), (-5e6, 5e6), (5e6, math.inf)])
def test_error_of_a_bad_cutoff_fails(modelled, transistors):
    with pytest.raises(FitError):
        model.error_pct(modelled, transistors)


def test_worst_error_in_both_orders_keeps_its_sign():
    assert model.worst_error({0: 0.2, 15: -0.3}) == (15, -0.3)
    assert model.worst_error({15: -0.3, 0: 0.2}) == (15, -0.3)
    assert model.worst_error({0: -0.2, 8: 2.5}) == (8, 2.5)
    assert model.worst_error({8: 2.5, 0: -0.2}) == (8, 2.5)


@pytest.mark.parametrize("errors", [{}, {0: 0.1, 8: math.nan}, {0: "0.1"}, {0: None}, {0: True}])
def test_worst_error_missing_or_garbled_fails(errors):
    with pytest.raises(FitError):
        model.worst_error(errors)


# ---- the netlist with the model in place

NETLIST = """* The cells of bench model
* gm_cell, extracted by Magic
.subckt gm_cell inp inn outp outn dp dn vcm cmc cmfb ib rng rng_b vdd vss
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends gm_cell

* bias_dac
.subckt bias_dac iref ib1 vdd vss
X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends bias_dac
"""


def test_netlist_swaps_gm_cell_alone(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    text = model.model_netlist(source, {"gm_ref": 1.9e-4, "mirror_hi": 4}, tmp_path / "model.spice").read_text()
    assert "extracted by Magic" not in text and "X0 " not in text
    assert ".subckt bias_dac iref ib1 vdd vss" in text and "X1 " in text
    assert f".model gm_cell_fit {model.MODULE} gm_ref=0.00019 mirror_hi=4" in text
    assert text.count(".subckt gm_cell ") == 1


@pytest.mark.parametrize("text", [
    NETLIST.replace("gm_cell", "gm_amp"),
    NETLIST + NETLIST,
    NETLIST.replace(".ends gm_cell\n", "").replace(".ends bias_dac\n", ""),
])
def test_netlist_without_one_whole_gm_cell_fails(text):
    with pytest.raises(FitError):
        model.without_cell(text, "gm_cell")


# ---- the compiled model in ngspice

OSDI = model.ROOT / "build" / "model" / "gm_cell.osdi"

CELL = """* one model cell, bias at ib_ref
{card}
vsup vdd 0 1.8
iib vdd ib {ib}
vcm vcm 0 0.9
vrng rng 0 {rng}
vrngb rng_b 0 {rng_b}
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac 0.5 180
vop outp vcm 0
von outn vcm 0
ncell inp inn outp outn dp dn vcm cm cm ib rng rng_b vdd 0 gm_cell_fit
.control
set num_threads=1
ac lin 2 1meg {f}
set filetype=ascii
let y = (i(vop) - i(von)) / 2
write cell.raw y
.endc
.end
"""


@pytest.fixture
def osdi(tmp_path, monkeypatch):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is not built: run make model")
    (tmp_path / ".spiceinit").write_text(f"osdi '{OSDI}'\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("band", ["lo", "hi"])
def test_compiled_model_gives_its_fitted_gm_and_lag(osdi, band):
    params = cells.PARAMS
    high = band == "hi"
    deck = CELL.format(card=model.model_card(params), ib=params["ib_ref"], rng=1.8 * high, rng_b=1.8 * (not high),
                       f=20e6)
    ngspice.run(deck, osdi, "cell", timeout_s=60)
    plot = raw.read_plot(osdi / "cell.raw")
    y = np.asarray(plot["y"])
    # gm_eq = M gm1 / 2, and the cell inverts
    expected = (params["mirror_hi"] if high else 1) * params["gm_ref"]
    tau = params[f"tau_{band}_ref"]
    for index, freq in enumerate(plot.scale.real):
        lag = 2 * np.arctan(2 * np.pi * freq * tau / 2)
        assert -y[index] == pytest.approx(expected * np.exp(-1j * lag) / (1 + (2 * np.pi * freq * tau / 2) ** 2),
                                          rel=1e-6)


LOOSE = """* one model cell, outputs free
{card}
vsup vdd 0 1.8
iib vdd ib {ib}
vcm vcm 0 0.95
vrng rng 0 1.8
vrngb rng_b 0 0
vip inp 0 0.9
vin inn 0 0.9
cop outp 0 1p
con outn 0 1p
ncell inp inn outp outn dp dn vcm cm cm ib rng rng_b vdd 0 gm_cell_fit
.control
set num_threads=1
op
print v(outp) v(outn)
.endc
.end
"""


def test_compiled_model_holds_its_outputs_at_vcm(osdi):
    deck = LOOSE.format(card=model.model_card(cells.PARAMS), ib=1.5 * cells.PARAMS["ib_ref"])
    found = ngspice.values(ngspice.run(deck, osdi, "loose", timeout_s=60))
    assert found["v(outp)"] == pytest.approx(0.95, abs=1e-3)
    assert found["v(outn)"] == pytest.approx(0.95, abs=1e-3)
