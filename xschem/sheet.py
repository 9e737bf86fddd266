"""Types out xschem schematics for the regular leaf cells: devices, net labels on their pins, ports."""

DEVICES = {
    "nfet_01v8": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "nfet_01v8_lvt": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet_01v8": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "pfet_01v8_lvt": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}
CAPACITOR = {"p": (0, -30), "m": (0, 30)}
RESISTOR = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
MIM = {"c0": (0, -30), "c1": (0, 30)}
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


class Sheet:
    def __init__(self, title, columns=8):
        self.lines, self.count, self.columns, self.title = [], 0, columns, title
        self.ports = []

    def _place(self):
        x, y = (self.count % self.columns) * 260, (self.count // self.columns) * 200
        self.count += 1
        return x, y

    def _labels(self, x, y, pins, nets):
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {0 if dx > 0 else 1} {{name=l{len(self.lines)} lab={net}}}")

    def fet(self, name, model, d, g, s, b, w, l, nf=1, note=""):
        x, y = self._place()
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} mult=1 model={model} spiceprefix=X}}")
        self._labels(x, y, DEVICES[model], {"D": d, "G": g, "S": s, "B": b})
        if note:
            self.lines.append(f"T {{{note}}} {x + 30} {y + 40} 0 0 0.15 0.15 {{}}")

    def res(self, name, plus, minus, w, l, note="", model="res_high_po", body="vss"):
        x, y = self._place()
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} model={model} spiceprefix=X mult=1}}")
        self._labels(x, y, RESISTOR, {"P": plus, "M": minus, "B": body})
        if note:
            self.lines.append(f"T {{{note}}} {x + 30} {y + 40} 0 0 0.15 0.15 {{}}")

    def wire_load(self, net, farads, note="wire estimate"):
        """An estimated wire load; it leaves the schematic once the cell is drawn."""
        x, y = self._place()
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=Cw_{net} value={farads} m=1}}")
        self._labels(x, y, CAPACITOR, {"p": net, "m": "vss"})
        self.lines.append(f"T {{{note}}} {x + 20} {y + 40} 0 0 0.15 0.15 {{}}")

    def mim(self, name, top, bottom, w, l, note=""):
        x, y = self._place()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
        self._labels(x, y, MIM, {"c0": top, "c1": bottom})
        if note:
            self.lines.append(f"T {{{note}}} {x + 20} {y + 40} 0 0 0.15 0.15 {{}}")

    def port(self, net, direction):
        x, y = -400, len(self.ports) * 40
        self.ports.append(net)
        self.lines.append(f"C {{{PORT_SYMBOLS[direction]}}} {x} {y} 0 0 {{name=p{len(self.ports)} lab={net}}}")

    def text(self):
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        return "\n".join(head + [f"T {{{self.title}}} -400 -80 0 0 0.3 0.3 {{}}"] + self.lines) + "\n"
