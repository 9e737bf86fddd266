"""The transistors of a cell as a simulation names them, read from the netlist that the run includes.

An extracted cell is flat and its devices are numbered by Magic, so a bench that reads device
parameters finds them here, from the cell's own subcircuit, rather than by schematic names.
"""

import re
from dataclasses import dataclass
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    path: str    # instance path below the cell, as ngspice joins it: x1.xm2 or x12
    model: str
    drain: str
    gate: str
    source: str

    def parameter(self, top, name):
        """ngspice's name of one of its parameters, for an instance of the cell at top (xip.xg1)."""
        return f"@m.{top}.{self.path}.m{self.model}[{name}]"


def _subcircuits(text):
    """{name: (ports, instance lines)} with continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            if current in found:
                raise NetlistError(f"two definitions of {current}")
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            # nodes and the model come before the first parameter; a parameter's value may hold
            # spaces (xschem writes ad='int((nf+1)/2) * W/nf * 0.29')
            first = next((k for k, word in enumerate(words) if "=" in word), len(words))
            found[current][1].append(words[:first])
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed")
    return found


def transistors(path, cell):
    """Every MOS device inside cell, through its own subcircuits, with its nets named as in cell."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    circuits = _subcircuits(path.read_text())
    if cell.lower() not in circuits:
        raise NetlistError(f"{path}: no subcircuit {cell}")

    def walk(name, prefix, nets, depth):
        if depth > 8:
            raise NetlistError(f"{path}: subcircuits nest deeper than 8 below {cell}")
        ports, instances = circuits[name]
        for words in instances:
            instance, *pins, model = words
            mapped = [nets.get(pin.lower(), f"{prefix}{pin.lower()}") for pin in pins]
            here = f"{prefix.replace('/', '.')}{instance.lower()}"
            if MOS.match(model.lower()):
                if len(mapped) != 4:
                    raise NetlistError(f"{path}: {instance} of {name} has {len(mapped)} pins, where a transistor has 4")
                yield Device(here, model.lower(), mapped[0], mapped[1], mapped[2])
            elif model.lower() in circuits:
                inner_ports = circuits[model.lower()][0]
                if len(inner_ports) != len(mapped):
                    raise NetlistError(f"{path}: {instance} gives {model} {len(mapped)} pins for {len(inner_ports)} ports")
                yield from walk(model.lower(), f"{here}/", dict(zip(inner_ports, mapped)), depth + 1)

    ports = circuits[cell.lower()][0]
    devices = list(walk(cell.lower(), "", {port: port for port in ports}, 0))
    if not devices:
        raise NetlistError(f"{path}: {cell} holds no transistor")
    return devices
