"""Fit of gm_cell's Verilog-A model to the transistor cell, and the netlist that puts the model in its place."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from nepta import ngspice, raw
from nepta.bench import ROOT, SOLVER, TARGETS
from nepta.session import Session, SessionHolder

MODULE = "gm_cell_va"
SOURCE = ROOT / "model" / "gm_cell.va"
CODES = range(16)
DETAIL_CODES = (0, 8, 15)
REFERENCE_CODE = 8
BANDS = ("lo", "hi")
VCM = 0.9

# AC points of the detailed runs: the lowest gives the low-frequency figures, and the
# mirror's phase is fitted from a quarter to twice each range's target.
LOW_FREQUENCY = 1e6
SWEEP = (1e6, 100e6, 20)
PHASE_WINDOW = (0.25, 2.0)

# Differential input offsets of the compression fit (the pair's own volts, peak)
COMPRESSION_VOLTS = (0.05, 0.1, 0.15, 0.2)

# The gm law must meet the measured gm_eq of every code within this
GM_TOLERANCE_PCT = 1

# Quantities that follow the bias current, each measured at DETAIL_CODES and given a law
LAWS = ("iq", "gd", "vsg", "gcm", "gc", "vc", "ilim", "cin")
BAND_LAWS = ("tau", "go", "co")
BAND_CONSTANTS = ("cc",)


class FitError(Exception):
    pass


@dataclass
class Detail:
    """One code in one range, measured on the transistor cell."""

    i_bias: float
    v_ib: float
    freq: np.ndarray
    gm: np.ndarray
    values: dict = field(default_factory=dict)


@dataclass
class Characterisation:
    """Bias current, pin voltage and low-range gm_eq at every code, and the detailed settings."""

    currents: np.ndarray
    pin_volts: np.ndarray
    gm_lo: np.ndarray
    details: dict
    compression: dict


# ---- the cell's deck

def cell_deck(header, netlist, title="gm_cell characterisation"):
    """One gm_cell on the DAC's first output, driven directly at its inputs, outputs held at vcm."""
    therm = " ".join(f"therm_{bit}" for bit in range(15))
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', SOLVER,
             "vsup vdd 0 {vdd}",
             "biref vdd iref i=10u*(temper+273.15)/300.15",
             *(f"vth{bit} therm_{bit} 0 0" for bit in range(15)),
             f"xdac iref {therm} ib1 ib2 ib3 ib4 vdd 0 bias_dac",
             "* the spare outputs into bias diodes like a cell's, four units of 5/2 um"]
    for output in (2, 3, 4):
        lines += [f"xbias{output}_{unit} ib{output} ib{output} 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 "
                  "ad=1.45 as=1.45 pd=10.58 ps=10.58" for unit in range(4)]
    lines += [f"vcm vcm 0 {VCM}", "vrng rng 0 0", "vrngb rng_b 0 {vdd}",
              "* the cell's bias current is read in vib, its CMFB current in vcf",
              "vib ib1 ib 0",
              "vip inp vcm dc 0 ac 0", "vin inn vcm dc 0 ac 0 180",
              "vop outp vcm dc 0 ac 0", "von outn vcm dc 0 ac 0 180",
              "vcf cmfb cmc 0",
              "icm 0 cmc dc 0 ac 0", "idp 0 dp dc 0 ac 0",
              "xcell inp inn outp outn dp dn vcm cmc cmfb ib rng rng_b vdd 0 gm_cell",
              ".end", ""]
    return "\n".join(lines)


def code_commands(vdd, code, band):
    """Commands that set the DAC's thermometer inputs and the range pins."""
    if code not in CODES or band not in BANDS:
        raise FitError(f"no setting for code {code!r} in range {band!r}")
    lines = [f"alter vth{bit} dc = {vdd if bit < code else 0}" for bit in range(15)]
    high = band == "hi"
    lines += [f"alter vrng dc = {vdd if high else 0}", f"alter vrngb dc = {0 if high else vdd}"]
    return "\n".join(lines)


# AC drives of the detailed runs, as each source's magnitude. vin and von stand at 180 degrees,
# and von turns to 0 for the common-mode drive.
DRIVES = {
    "input": {"vip": 0.5, "vin": 0.5},
    "output": {"vop": 1, "von": 1},
    "common": {"vop": 1, "von": 1},
    "cmc": {"icm": 1},
    "dp": {"idp": 1},
}
AC_SOURCES = ("vip", "vin", "vop", "von", "icm", "idp")


def drive_commands(drive):
    levels = DRIVES[drive]
    lines = [f"alter {source} acmag = {levels.get(source, 0)}" for source in AC_SOURCES]
    lines.append(f"alter @von[acphase] = {0 if drive == 'common' else 180}")
    return "\n".join(lines)


class Cell(SessionHolder):
    """An ngspice session on one cell and the DAC, for the measurements that the fit needs."""

    def __init__(self, header, netlist, folder, vdd, name="cell"):
        self.folder = Path(folder)
        self.vdd = vdd
        self.name = name
        self.count = 0
        self.session = Session(cell_deck(header, netlist), folder, name)

    def set(self, code, band):
        self.session.command(code_commands(self.vdd, code, band))

    def operating_point(self):
        output = self.session.command("op\nprint v(ib) i(vib) v(vdd) v(dp) v(cmc) i(vcf) i(vop) i(von)")
        found = ngspice.values(output)
        names = ("v(ib)", "i(vib)", "v(vdd)", "v(dp)", "v(cmc)", "i(vcf)", "i(vop)", "i(von)")
        missing = [name for name in names if name not in found]
        if missing:
            raise FitError(f"the operating point printed no {', '.join(missing)}; see {self.session.log}")
        return found

    def sweep(self, drive, start, stop, points):
        """One AC sweep under a drive, as {vector: complex array} and the frequencies."""
        self.count += 1
        path = self.folder / f"{self.name}_{self.count}.raw"
        self.session.command(f"{drive_commands(drive)}\nac dec {points} {start} {stop}\nset filetype=ascii\n"
                             f"write {path.name} i(vop) i(von) i(vip) i(vcf) v(cmc) v(dp)")
        plot = raw.read_plot(path)
        return plot.scale.real, {name: np.asarray(plot[name]) for name in plot.names[1:]}

    def offset(self, volts):
        """Half the differential output current at a DC differential input, outputs held."""
        self.session.command(f"alter vip dc = {volts / 2}\nalter vin dc = {-volts / 2}")
        found = self.operating_point()
        self.session.command("alter vip dc = 0\nalter vin dc = 0")
        return (found["i(vop)"] - found["i(von)"]) / 2


def branch(vectors, source):
    """The current of a source's branch, as ngspice names it in a raw file."""
    for name in (f"i({source})", f"{source}#branch"):
        if name in vectors:
            return vectors[name]
    raise FitError(f"the sweep holds no current of {source} (it has {', '.join(vectors)})")


def node(vectors, name):
    for key in (f"v({name})", name):
        if key in vectors:
            return vectors[key]
    raise FitError(f"the sweep holds no voltage of {name} (it has {', '.join(vectors)})")


def characterise(header, netlist, folder, vdd):
    """Every measurement that the fit takes, on the transistor cell at the run's corner."""
    currents, pin_volts, gm_lo = [], [], []
    details, compression = {}, {}
    with Cell(header, netlist, folder, vdd) as cell:
        # every code, low range
        for code in CODES:
            cell.set(code, "lo")
            found = cell.operating_point()
            _, vectors = cell.sweep("input", LOW_FREQUENCY, LOW_FREQUENCY, 1)
            currents.append(found["i(vib)"])
            pin_volts.append(found["v(ib)"])
            gm_lo.append(abs((branch(vectors, "vop")[0] - branch(vectors, "von")[0]) / 2))

        # the detailed settings
        for band in BANDS:
            for code in DETAIL_CODES:
                cell.set(code, band)
                details[band, code] = measure_detail(cell)
                if band == "lo":
                    compression[code] = np.array([cell.offset(volts) - cell.offset(-volts)
                                                  for volts in COMPRESSION_VOLTS]) / 2
    return Characterisation(np.array(currents), np.array(pin_volts), np.array(gm_lo), details, compression)


def measure_detail(cell):
    found = cell.operating_point()
    values = {"vsg": found["v(vdd)"] - found["v(dp)"], "vc": found["v(cmc)"], "icmfb": found["i(vcf)"]}
    omega = 2 * np.pi * LOW_FREQUENCY

    freq, vectors = cell.sweep("input", *SWEEP)
    gm = (branch(vectors, "vop") - branch(vectors, "von")) / 2
    # each input moves 0.5 V, and the source delivers the current that enters the cell
    values["cin"] = float(np.imag(-branch(vectors, "vip")[0]) / (omega * 0.5))

    _, vectors = cell.sweep("output", LOW_FREQUENCY, LOW_FREQUENCY, 1)
    admittance = (-branch(vectors, "vop")[0] + branch(vectors, "von")[0]) / 2
    values["go"], values["co"] = float(admittance.real), float(admittance.imag / omega)

    _, vectors = cell.sweep("common", LOW_FREQUENCY, LOW_FREQUENCY, 1)
    values["gcm"] = float(branch(vectors, "vcf")[0].real)

    _, vectors = cell.sweep("cmc", LOW_FREQUENCY, LOW_FREQUENCY, 1)
    admittance = 1 / node(vectors, "cmc")[0]
    values["gc"], values["cc"] = float(admittance.real), float(admittance.imag / omega)
    # the sinks' transconductance over the diode's, in the low range where M = 1
    sinks = -(branch(vectors, "vop")[0] + branch(vectors, "von")[0]) / 2
    values["sink"] = float((sinks / node(vectors, "cmc")[0]).real) / values["gc"]

    _, vectors = cell.sweep("dp", LOW_FREQUENCY, LOW_FREQUENCY, 1)
    values["gd"] = float((1 / node(vectors, "dp")[0]).real)
    return Detail(found["i(vib)"], found["v(ib)"], freq, gm, values)


# ---- the fit

def law(reference, slope, bend, x):
    return reference * np.exp(slope * x + bend * x * x)


def fit_law(currents, values, reference, name):
    """(ref, slope, bend) of q = ref exp(slope x + bend x^2) in x = ln(i / reference), by least
    squares on ln q. Three currents give the law through them."""
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=float)
    if currents.shape != values.shape or currents.ndim != 1:
        raise FitError(f"{name}: {currents.shape} currents against {values.shape} values")
    if currents.size < 3:
        raise FitError(f"{name}: a law needs three bias currents at least, got {currents.size}")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(values))):
        raise FitError(f"{name}: NaN or infinite value in {values.tolist()} at {currents.tolist()} A")
    if np.any(currents <= 0) or np.any(values <= 0):
        raise FitError(f"{name}: a law takes positive currents and values, got {values.tolist()} at "
                       f"{currents.tolist()} A")
    if not reference > 0:
        raise FitError(f"{name}: reference current {reference} is not positive")
    x = np.log(currents / reference)
    if np.ptp(x) < 1e-3:
        raise FitError(f"{name}: the bias currents {currents.tolist()} A do not spread")
    bend, slope, level = np.polyfit(x, np.log(values), 2)
    return float(np.exp(level)), float(slope), float(bend)


def fit_pin(currents, pin_volts, reference):
    """vib_ref and vib_slope of V(ib) = vib_ref + vib_slope ln(i / reference), by least squares."""
    currents = np.asarray(currents, dtype=float)
    pin_volts = np.asarray(pin_volts, dtype=float)
    if currents.shape != pin_volts.shape or currents.size < 2:
        raise FitError(f"bias pin: {currents.size} currents against {pin_volts.size} voltages")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(pin_volts))) or np.any(currents <= 0):
        raise FitError(f"bias pin: bad currents {currents.tolist()} A or voltages {pin_volts.tolist()} V")
    slope, level = np.polyfit(np.log(currents / reference), pin_volts, 1)
    if not slope > 0:
        raise FitError(f"bias pin: its voltage does not rise with the current (slope {slope:.4g} V)")
    return float(level), float(slope)


def mirror_lag(freq, gm):
    """The mirror's phase lag in radians at each frequency. The cell inverts, so -gm starts near 0 degrees."""
    freq = np.asarray(freq, dtype=float)
    gm = np.asarray(gm, dtype=complex)
    if freq.shape != gm.shape or freq.size < 2 or not np.all(np.isfinite(gm)):
        raise FitError("the transconductance sweep is empty, uneven or holds NaN")
    lag = -np.unwrap(np.angle(-gm))
    if abs(np.degrees(lag[0])) > 10:
        raise FitError(f"the cell's output is {np.degrees(np.angle(gm[0])):.1f} degrees from its input at "
                       f"{freq[0]:.3g} Hz, where an inverting cell gives 180")
    return lag


def fit_delay(freq, gm, start, stop):
    """The delay tau whose two equal poles, lag = 2 atan(w tau / 2), best follow the cell's phase
    between start and stop."""
    lag = mirror_lag(freq, gm)
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= start * (1 - 1e-9)) & (freq <= stop * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise FitError(f"fewer than two points of the sweep lie between {start:.3g} and {stop:.3g} Hz")
    omega, lag = 2 * np.pi * freq[inside], lag[inside]
    if np.any(lag <= 0) or np.any(lag >= np.pi / 2):
        raise FitError(f"the mirror's lag between {start:.3g} and {stop:.3g} Hz runs from "
                       f"{np.degrees(lag.min()):.2f} to {np.degrees(lag.max()):.2f} degrees, outside 0 to 90")
    guess = float(np.mean(lag / omega))
    result = least_squares(lambda tau: 2 * np.arctan(omega * tau[0] / 2) - lag, [guess], bounds=(0, np.inf))
    if not result.success:
        raise FitError(f"the delay fit did not converge: {result.message}")
    return float(result.x[0])


def fit_compression(volts, currents, gm_eq):
    """i_lim of the pair's law, half the differential current = (i_lim / 2) tanh(2 gm_eq vid / i_lim),
    by least squares on the measured currents."""
    volts = np.asarray(volts, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if volts.shape != currents.shape or volts.size < 2 or not np.all(np.isfinite(currents)):
        raise FitError(f"compression: {volts.size} offsets against {currents.size} currents, or NaN")
    if not gm_eq > 0:
        raise FitError(f"compression: gm_eq {gm_eq} is not positive")
    # The cell inverts, so the measured current falls as vid rises.
    currents = -currents
    linear = gm_eq * volts
    if np.any(currents <= 0) or np.any(currents > linear * 1.02):
        raise FitError(f"compression: the output currents {currents.tolist()} A do not rise below the "
                       f"linear {linear.tolist()} A")

    def residual(parameter):
        limit = np.exp(parameter[0])
        return (limit / 2 * np.tanh(2 * gm_eq * volts / limit) - currents) / linear

    guess = np.log(4 * gm_eq * volts[-1])
    result = least_squares(residual, [guess])
    if not result.success:
        raise FitError(f"compression: the fit did not converge: {result.message}")
    return float(np.exp(result.x[0]))


def gm_law_error(data, params):
    """(code, error in %) where the gm law strays furthest from the measured gm_eq."""
    x = np.log(np.asarray(data.currents) / params["ib_ref"])
    errors = 100 * (law(params["gm_ref"], params["gm_slope"], params["gm_bend"], x) / np.asarray(data.gm_lo) - 1)
    return worst_error(dict(zip(CODES, errors.tolist())))


def fit(data):
    """The model's parameters from a characterisation, as {name: value} in the model's units."""
    reference = float(data.currents[REFERENCE_CODE])
    params = {"ib_ref": reference}
    params["vib_ref"], params["vib_slope"] = fit_pin(data.currents, data.pin_volts, reference)
    gm = fit_law(data.currents, data.gm_lo, reference, "gm")
    params.update(zip(("gm_ref", "gm_slope", "gm_bend"), gm))
    code, error = gm_law_error(data, params)
    if abs(error) > GM_TOLERANCE_PCT:
        raise FitError(f"the gm law misses code {code} by {error:+.2f}%, beyond {GM_TOLERANCE_PCT}%")

    low = [data.details["lo", code] for code in DETAIL_CODES]
    high = [data.details["hi", code] for code in DETAIL_CODES]
    ratios = [abs(hi.gm[0]) / abs(lo.gm[0]) for lo, hi in zip(low, high)]
    params["mirror_hi"] = float(np.mean(ratios))
    currents = [detail.i_bias for detail in low]

    # The CMFB current at rest is one sink's share of a side's current.
    sink = float(np.mean([detail.values["sink"] for detail in low]))
    if not sink > 0:
        raise FitError(f"the sinks copy the cmc diode by {sink:.4g}, where a positive ratio was expected")
    params["sink_ratio"] = sink
    for code, detail in zip(DETAIL_CODES, low):
        detail.values["iq"] = sink * detail.values["icmfb"]
        detail.values["ilim"] = fit_compression(COMPRESSION_VOLTS, data.compression[code], abs(detail.gm[0]))

    for name in LAWS:
        fitted = fit_law(currents, [detail.values[name] for detail in low], reference, name)
        params.update(zip((f"{name}_ref", f"{name}_slope", f"{name}_bend"), fitted))
    for band, details in (("lo", low), ("hi", high)):
        start, stop = (ratio * TARGETS[band] for ratio in PHASE_WINDOW)
        for detail in details:
            detail.values["tau"] = fit_delay(detail.freq, detail.gm, start, stop)
        for name in BAND_LAWS:
            fitted = fit_law(currents, [detail.values[name] for detail in details], reference, f"{name}_{band}")
            params.update(zip((f"{name}_{band}_ref", f"{name}_{band}_slope", f"{name}_{band}_bend"), fitted))
        for name in BAND_CONSTANTS:
            params[f"{name}_{band}"] = float(details[DETAIL_CODES.index(REFERENCE_CODE)].values[name])
    return params


# ---- the netlist with the model in gm_cell's place

def model_card(params, name="gm_cell_fit"):
    words = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    return f".model {name} {MODULE} {words}"


def without_cell(text, cell):
    """A netlist's text without one subcircuit and the comment lines just above it."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line)]
    if len(starts) != 1:
        raise FitError(f"the netlist holds {len(starts)} definitions of {cell}, where one was expected")
    start = starts[0]
    ends = [k for k in range(start, len(lines)) if re.match(r"(?i)^\.ends\b", lines[k])]
    if not ends:
        raise FitError(f"the definition of {cell} has no .ends")
    while start > 0 and lines[start - 1].startswith("*"):
        start -= 1
    return "\n".join(lines[:start] + lines[ends[0] + 1:]) + "\n"


def model_netlist(netlist, params, path):
    """The run's cells with gm_cell as the fitted model; written to path, which is returned."""
    text = without_cell(Path(netlist).read_text(), "gm_cell")
    path = Path(path)
    path.write_text(text + "\n".join([
        "",
        f"* gm_cell, Verilog-A model ({SOURCE.relative_to(ROOT)}), fitted at this run's corner",
        model_card(params),
        ".subckt gm_cell inp inn outp outn dp dn vcm cmc cmfb ib rng rng_b vdd vss",
        "ncell inp inn outp outn dp dn vcm cmc cmfb ib rng rng_b vdd vss gm_cell_fit",
        ".ends gm_cell", ""]))
    return path


# ---- the comparison

def error_pct(model_hz, transistor_hz):
    if not (transistor_hz > 0 and model_hz > 0 and math.isfinite(model_hz) and math.isfinite(transistor_hz)):
        raise FitError(f"cutoffs of {model_hz!r} and {transistor_hz!r} Hz cannot be compared")
    return 100 * (model_hz / transistor_hz - 1)


def worst_error(errors):
    """(label, error) of the largest error in size, its sign kept. An empty set, a NaN or a value that
    is not a number fails, since it would drop a case from the worst."""
    if not errors:
        raise FitError("no errors to pick the worst from")
    checked = {}
    for label, value in errors.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise FitError(f"{label}: {value!r} is not a number")
        checked[label] = float(value)
    label = max(checked, key=lambda key: abs(checked[key]))
    return label, checked[label]
