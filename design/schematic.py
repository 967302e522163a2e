"""Types out an xschem leaf schematic from a device table."""

import math

KIT = "sg13g2_pr"

# symbol, pins with their offsets, and the attributes xschem writes
SYMBOLS = {
    "nmos": ("sg13_lv_nmos", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pmos": ("sg13_lv_pmos", {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
    "rppd": ("rppd", {"P": (0, -30), "M": (0, 30)}),
    "rsil": ("rsil", {"P": (0, -30), "M": (0, 30)}),
    "cmim": ("cap_cmim", {"c0": (0, -30), "c1": (0, 30)}),
    "wire": ("cap_cpara", {"c0": (0, -30), "c1": (0, 30)}),
}

# rppd and rsil sheet and end resistance, as the kit's symbols compute them
SHEET = {"rppd": (260.0, 70e-6, 6e-9), "rsil": (7.0, 9e-6, 1e-8)}


def resistor_length(kind, ohms, width):
    """Body length of a straight resistor for a target value (typical sheet)."""
    sheet, ends, grow = SHEET[kind]
    length = (ohms - ends / width) * (width + grow) / sheet
    if length < 0.5e-6:
        raise ValueError(f"{kind} of {ohms} ohm is too short at w = {width}")
    return round(length * 1e8) / 1e8


def resistor_value(kind, width, length):
    sheet, ends, grow = SHEET[kind]
    return ends / width + sheet * length / (width + grow)


def um(value):
    return f"{value * 1e6:.4g}u"


class Device:
    def __init__(self, kind, name, nodes, why, **values):
        self.kind, self.name, self.nodes, self.why, self.values = kind, name, nodes, why, values

    def attributes(self):
        values = self.values
        if self.kind in ("nmos", "pmos"):
            model = f"sg13_lv_{self.kind}"
            return (f"name={self.name} l={um(values['l'])} w={um(values['w'])} ng={values['ng']} m=1 "
                    f"model={model} spiceprefix=X")
        if self.kind in ("rppd", "rsil"):
            return (f"name={self.name} w={values['w']:.4g} l={values['l']:.4g} model={self.kind} "
                    f"body={values['body']} spiceprefix=X b=0 m=1")
        if self.kind == "cmim":
            return f"name={self.name} model=cap_cmim w={values['w']:.4g} l={values['l']:.4g} m=1 spiceprefix=X"
        return f"name={self.name} model=cparasitic C={values['c']} spiceprefix=X"

    def label(self):
        values = self.values
        if self.kind in ("rppd", "rsil"):
            return f"{resistor_value(self.kind, values['w'], values['l']):.0f} ohm"
        if self.kind == "cmim":
            return f"{values['w'] * values['l'] * 1.5e9:.3g} pF"
        return ""


def mos(kind, name, d, g, s, b, w, ng, l, why):
    return Device(kind, name, {"D": d, "G": g, "S": s, "B": b}, why, w=w, ng=ng, l=l)


def nmos(name, d, g, s, w, ng, l=0.13e-6, b="VSS", why=""):
    return mos("nmos", name, d, g, s, b, w, ng, l, why)


def pmos(name, d, g, s, w, ng, l=0.13e-6, b="VDD", why=""):
    return mos("pmos", name, d, g, s, b, w, ng, l, why)


def rppd(name, p, m, ohms, w=2e-6, body="VSS", why=""):
    return Device("rppd", name, {"P": p, "M": m}, why, w=w, l=resistor_length("rppd", ohms, w), body=body)


def rsil(name, p, m, ohms, w=2e-6, body="VSS", why=""):
    return Device("rsil", name, {"P": p, "M": m}, why, w=w, l=resistor_length("rsil", ohms, w), body=body)


def cmim(name, top, bottom, farads, why=""):
    side = math.sqrt(farads / 1.5e-3)
    side = round(side * 1e8) / 1e8
    return Device("cmim", name, {"c0": top, "c1": bottom}, why, w=side, l=side)


def wire(name, node, farads, why="estimated wire load"):
    return Device("wire", name, {"c0": node, "c1": "VSS"}, why, c=f"{farads * 1e15:.3g}f")


def write(path, ports, devices, columns=4):
    """ports: [(name, 'in' | 'out' | 'inout')] in subcircuit order."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    pin = {"in": "ipin", "out": "opin", "inout": "iopin"}
    for index, (name, direction) in enumerate(ports):
        lines.append(f"C {{{pin[direction]}.sym}} -200 {index * 40} 0 0 {{name=p{index + 1} lab={name}}}")
    for index, device in enumerate(devices):
        x, y = (index % columns) * 520, (index // columns) * 260
        symbol, pins = SYMBOLS[device.kind]
        lines.append(f"C {{{KIT}/{symbol}.sym}} {x} {y} 0 0 {{{device.attributes()}}}")
        for number, (pin_name, (dx, dy)) in enumerate(pins.items()):
            flip = 1 if dx <= 0 and device.kind in ("nmos", "pmos") else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 - flip} "
                         f"{{name=l{index + 1}_{number} lab={device.nodes[pin_name]}}}")
        text = " ".join(part for part in (device.label(), device.why) if part)
        if text:
            lines.append(f"T {{{text}}} {x + 40} {y + 45} 0 0 0.18 0.18 {{}}")
    path.write_text("\n".join(lines) + "\n")
