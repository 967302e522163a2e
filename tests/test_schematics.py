"""Leaf schematics: the reason beside every device, resistor values that follow their sizes, ports in order."""

import re
from pathlib import Path

import pytest

DESIGN = Path(__file__).resolve().parent.parent / "design"

# ports in the order design/rf_core.spice and design/hoop_rx.spice place them, and device counts
CELLS = {
    "lna": ("VDD VSS ENB VBL RFI S1 D1 L2 S2 OUT", 14),
    "mixer": ("VDD VSS RF LOP LON VBM VBP VBPC VBLO IFP IFN X S3 Y", 15),
    "bbamp": ("VDD VSS INP INN VBN OUTP OUTN SP SN VBG", 14),
    "bias": ("VDD VSS IREF EN ENB VBL VBM VBN VBP VBPC VBLO VBT NR", 47),
}

# sheet (ohm/sq), end resistance (ohm m) and width growth (m), as the kit's symbols compute the value
SHEET = {"rppd": (260.0, 70e-6, 6e-9), "rsil": (7.0, 9e-6, 1e-8)}


def records(text):
    """[(kind, fields)] of an xschem file. A braced field keeps its inner text, newlines included."""
    found, index = [], 0
    while index < len(text):
        if text[index].isspace():
            index += 1
            continue
        kind, index, fields = text[index], index + 1, []
        while index < len(text) and text[index] != "\n":
            if text[index] == " ":
                index += 1
            elif text[index] == "{":
                start, depth, index = index + 1, 1, index + 1
                while depth:
                    if index >= len(text):
                        raise ValueError(f"unclosed brace in a {kind} record")
                    if text[index] == "\\":
                        index += 2
                        continue
                    depth += {"{": 1, "}": -1}.get(text[index], 0)
                    index += 1
                fields.append(text[start:index - 1])
            else:
                end = index
                while end < len(text) and not text[end].isspace():
                    end += 1
                fields.append(text[index:end])
                index = end
        found.append((kind, fields))
    return found


def devices(text):
    """[(symbol, attributes)] of the kit's devices placed in the sheet."""
    placed = []
    for kind, fields in records(text):
        if kind == "C" and fields[0].startswith("sg13g2_pr/"):
            placed.append((fields[0].removeprefix("sg13g2_pr/").removesuffix(".sym"),
                           dict(re.findall(r"(\w+)=(\S+)", fields[5]))))
    return placed


def ports(text):
    return " ".join(re.search(r"\blab=(\S+)", fields[5]).group(1) for kind, fields in records(text)
                    if kind == "C" and fields[0] in ("ipin.sym", "opin.sym", "iopin.sym"))


def missing_reasons(text):
    """Devices with no text that starts with their name."""
    texts = [fields[0] for kind, fields in records(text) if kind == "T"]
    return [attributes["name"] for _, attributes in devices(text)
            if not any(re.match(rf"{re.escape(attributes['name'])}\s", line) for line in texts)]


def ohms(value):
    match = re.fullmatch(r"([0-9.]+)(k?)", value)
    if not match:
        raise ValueError(f"resistor value {value!r}")
    return float(match.group(1)) * (1e3 if match.group(2) else 1)


def value_errors(text):
    """Resistors whose shown value is missing or more than 1 % off the value of their size."""
    wrong = []
    for symbol, attributes in devices(text):
        if symbol in SHEET:
            sheet, ends, grow = SHEET[symbol]
            width, length = float(attributes["w"]), float(attributes["l"])
            expected = ends / width + sheet * length / (width + grow)
            try:
                shown = ohms(attributes.get("value", ""))
            except ValueError:
                shown = None
            if shown is None or abs(shown - expected) > 0.01 * expected:
                wrong.append(attributes["name"])
    return wrong


@pytest.mark.parametrize("cell", CELLS)
def test_schematic(cell):
    text = (DESIGN / f"{cell}.sch").read_text()
    order, count = CELLS[cell]
    assert ports(text) == order
    assert len(devices(text)) == count
    assert missing_reasons(text) == []
    assert value_errors(text) == []


def test_known_values():
    assert ohms("520") == 520 and ohms("5.4k") == 5400
    with pytest.raises(ValueError):
        ohms("5,4k")


def test_slips_are_caught():
    text = (DESIGN / "lna.sch").read_text()

    # a reason text lost
    cut = re.sub(r"^T \{RF1 .*?\}[^\n]*\n", "", text, flags=re.MULTILINE | re.DOTALL)
    assert missing_reasons(cut) == ["RF1"]

    # RF2 lengthened ten times over, its shown value left behind
    longer = text.replace("name=RF2 w=2e-06 l=4.36e-06", "name=RF2 w=2e-06 l=4.602e-05")
    assert value_errors(longer) == ["RF2"]

    # a value that is no number
    assert value_errors(text.replace("value=600}", "value=six}")) == ["RF2"]

    # a sheet cut short
    with pytest.raises(ValueError):
        records(text[:text.index("name=M1") + 20])
