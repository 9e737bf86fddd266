"""Decks around the whole IP for the command benches, and the trim that they share."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nepta import netlist, ngspice, raw, trim
from nepta.session import Session, SessionHolder

ROOT = Path(__file__).resolve().parent.parent
TARGETS = {"lo": 5e6, "hi": 20e6}
VCM = 0.9
# Nodes whose level tells a working filter from a latched one: both sides of X and Y.
STATE_NODES = ("outp", "outn", "xip.xp", "xip.xn")
STATE_BAND = 0.1
TRIM_TEMP, TRIM_VDD = 27, 1.8

# Each operating point of the whole IP failed its direct Newton step after some 380 iterations
# before gmin stepping found it, so the sessions skip that step (noopiter). KLU factors the matrix
# faster than the default solver. Neither changes a tolerance, and together they make each operating
# point about six times faster.
SOLVER = ".option klu noopiter"

# The sessions keep only the outputs and the nodes that tell a latched filter, since storing
# every node of the extracted cells at each point slows a sweep by a tenth.
SAVED = ".save " + " ".join(f"v({node})" for node in STATE_NODES)

# The fixture's sources that follow its supply, and which entries of each are levels
SUPPLIED = (("vsup", "pwl", slice(1, None, 2)), ("vtrk", "pulse", slice(0, 2)), ("vtrkb", "pulse", slice(0, 2)))


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """What sign-off hands a command bench: the corner's header, the cells and a folder."""

    header: Path
    netlist: Path
    folder: Path
    temp: float
    vdd: float

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run this bench through signoff")
        run = cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                  float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
        # the log says which gm_cell ran, since a drawn cell is simulated as extracted
        print(f"gm_cell netlist: {netlist.source(run.netlist, 'gm_cell')}")
        return run


def deck(header, netlist, lines, title):
    """The IP in its fixture, with this header and these cells, and a deck's own lines."""
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
                      f'.include "{ROOT / "benches" / "fixture.sp"}"', ".param code_lo=8 code_hi=8 range_hi=0 cload=4p",
                      *lines, ".end", ""])


def checked(session, text):
    """Run an analysis. Where its operating point needed ngspice's transient fallback, check that
    both integrator nodes sit at vcm, since a latched filter would hold them near a rail."""
    output = session.command(text, allow_fallback=True)
    if "Transient op started" in output:
        levels = ngspice.values(session.command("op\nprint " + " ".join(f"v({node})" for node in STATE_NODES),
                                                allow_fallback=True))
        found = {node: levels.get(f"v({node})") for node in STATE_NODES}
        wrong = {node: level for node, level in found.items() if level is None or abs(level - VCM) > STATE_BAND}
        if wrong:
            raise BenchError(f"the operating point from ngspice's transient fallback has {wrong}, "
                             f"not {VCM} V within {STATE_BAND} V; see {session.log}")
        print(f"note: an operating point needed ngspice's transient fallback; X and Y sat at vcm ({session.log})")
    return output


def pin_levels(vdd, code_lo, code_hi, range_hi):
    """Levels of the fixture's static pin sources (trim_lo, trim_hi, range) for these settings."""
    levels = {}
    for prefix, code in (("vtl", code_lo), ("vth", code_hi)):
        if code not in range(16):
            raise BenchError(f"trim code {code} is not 0 to 15")
        for bit in range(4):
            levels[f"{prefix}{bit}"] = vdd * ((code >> bit) & 1)
    levels["vrg"] = vdd * int(range_hi)
    return levels


def pin_commands(vdd, code_lo, code_hi, range_hi):
    """Commands that set the pins by altering their sources, so that no reset reloads the circuit."""
    lines = []
    for source, level in pin_levels(vdd, code_lo, code_hi, range_hi).items():
        points = f"0 {level} 1e-6 {level}" + f" 1 {level} 1.000000001 {level}" * (source == "vrg")
        lines.append(f"alter @{source}[pwl] = [ {points} ]")
    return "\n".join(lines)


# A sine rides on each AC source for the transient benches; its amplitude starts at 0.
AC_SOURCES = ["vsp sp vref dc 0 ac 0.5 sin(0 0 1meg)", "vsn sn vref dc 0 ac -0.5 sin(0 0 1meg)"]

# One source drives both sides through ideal baluns, so that .noise refers to one input.
NOISE_SOURCES = ["vdiff nd 0 dc 0 ac 1", "esp sp vref nd 0 0.5", "esn sn vref nd 0 -0.5"]


def vector(output):
    """The numbers of a vector that ngspice printed as NAME = ( ... )."""
    found = re.search(r"=\s*\(([^)]*)\)", output)
    if not found:
        raise BenchError(f"ngspice printed no vector in {output.strip()[:200]!r}")
    return [float(word) for word in found[1].split()]


def supply_commands(session, old, new):
    """Commands that move the fixture's supplied sources from old to new volts. The levels are
    rewritten inside ngspice, so each source keeps its own times to the last digit."""
    lines = []
    for source, kind, levels in SUPPLIED:
        name = f"supply_{source}"
        values = vector(session.command(f"print @{source}[{kind}]"))
        lines.append(f"let {name} = @{source}[{kind}]")
        for index in range(len(values))[levels]:
            if abs(values[index] - old) <= 1e-6 * old:
                lines.append(f"let {name}[{index}] = {new}")
            elif values[index] != 0:
                raise BenchError(f"{source} has a level of {values[index]} V, neither 0 nor the supply ({old} V), "
                                 f"so it cannot be moved to {new} V")
        lines.append(f"alter @{source}[{kind}] = {name}")
    return "\n".join(lines)


class Filter(SessionHolder):
    """An ngspice session on the whole IP with an AC source, for trims and sweeps."""

    def __init__(self, header, netlist, folder, name, vdd, sources=AC_SOURCES):
        self.folder = Path(folder)
        self.name = name
        self.vdd = vdd
        self.pins = (8, 8, 0)
        self.count = 0
        self.last_response = None
        self.session = Session(deck(header, netlist, [SOLVER, SAVED, *sources], f"nepta {name}"), folder, name)

    def raw(self):
        """A fresh raw-file name in the run's folder."""
        self.count += 1
        return self.folder / f"{self.name}_{self.count}.raw"

    def run(self, text):
        return checked(self.session, text)

    def set(self, code_lo=8, code_hi=8, range_hi=0):
        self.session.command(pin_commands(self.vdd, code_lo, code_hi, range_hi))
        self.pins = (code_lo, code_hi, range_hi)

    def move(self, temp, vdd):
        """Take the session to another temperature and supply without a reset, so that the models,
        the mismatch sample and the pins stay."""
        self.session.command(f"option temp={temp}\n" + supply_commands(self.session, self.vdd, vdd))
        self.vdd = vdd
        self.set(*self.pins)

    def response(self, start, stop, points, spacing="lin"):
        """Differential response at the IP's outputs, as (frequency, complex gain)."""
        path = self.raw()
        self.run(f"ac {spacing} {points} {start} {stop}\nset filetype=ascii\nlet h = v(outp) - v(outn)\nwrite {path.name} h")
        plot = raw.read_plot(path)
        self.last_response = path
        return plot.scale.real, np.asarray(plot["h"])

    def trim_response(self, target):
        """The response on the trim search's points, from one sweep, so one operating point a code.

        A linear sweep in steps of the reference (a hundredth of the target) passes through
        every point of the window.
        """
        points = trim.ac_points(target)
        steps = int(round(points[-1] / points[0]))
        freq, response = self.response(points[0], points[-1], steps)
        chosen = [int(np.argmin(np.abs(freq - point))) for point in points]
        if not np.allclose(freq[chosen], points, rtol=1e-6):
            raise BenchError(f"the sweep from {points[0]:.6g} Hz missed the trim frequencies")
        return freq[chosen], response[chosen]

    def trim(self, band):
        """Production trim of one range at the session's conditions."""
        target = TARGETS[band]

        def response_at(code):
            self.set(**{f"code_{band}": code, "range_hi": int(band == "hi")})
            freq, response = self.trim_response(target)
            # the window's own frequencies, to undo ngspice's rounding
            return trim.ac_points(target), response

        return trim.search(response_at, target)


def trimmed(run, name, bands=("lo", "hi"), sources=AC_SOURCES):
    """A session at the run's supply and temperature, and the code of each range that the
    production trim picks in it first at 27 C and 1.8 V, on the run's process and sample."""
    circuit = Filter(run.header, run.netlist, run.folder, name, run.vdd, sources)
    elsewhere = (run.temp, run.vdd) != (TRIM_TEMP, TRIM_VDD)
    try:
        if elsewhere:
            circuit.move(TRIM_TEMP, TRIM_VDD)
        codes = {band: circuit.trim(band) for band in bands}
        if elsewhere:
            circuit.move(run.temp, run.vdd)
    except BaseException:
        circuit.close()
        raise
    return circuit, codes


def trimmed_codes(run, bands=("lo", "hi")):
    """Trim each range at 27 C and 1.8 V on this run's process and sample."""
    circuit, codes = trimmed(run, "trim", bands)
    circuit.close()
    return codes
