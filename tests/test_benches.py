import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# The stability bench rebuilds the LNA's pad and inductors outside hoop_rx, so its
# values must follow the top level whenever the match is retuned.
LNA_PASSIVES = ["XPRF", "XLG1", "XLS1", "XLG2", "XLS2"]


def passives(text):
    """{instance: (subcircuit, parameters)} of the pad and inductor instances in a netlist."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(X\w+)\s+(?:\S+\s+){2}(hoop_pad|hoop_inductor)\b(.*)$", line.strip(), re.IGNORECASE)
        if match:
            found[match.group(1).upper()] = (match.group(2), match.group(3).split())
    return found


def differences(top, bench):
    top, bench = passives(top), passives(bench)
    problems = []
    for name in LNA_PASSIVES:
        if name not in top:
            problems.append(f"{name} not in hoop_rx")
        elif name not in bench:
            problems.append(f"{name} not in the bench")
        elif top[name] != bench[name]:
            problems.append(f"{name}: {top[name]} in hoop_rx, {bench[name]} in the bench")
    return problems


def test_stability_bench_follows_hoop_rx():
    top = (ROOT / "design" / "hoop_rx.spice").read_text()
    bench = (ROOT / "benches" / "stability.sp").read_text()
    assert differences(top, bench) == []


def retune(text, name, value):
    """The bench text with instance name's l= set to value."""
    return re.sub(rf"^({name}\s.*\bl=)\S+", rf"\g<1>{value}", text, flags=re.MULTILINE)


def test_stability_bench_drift_is_caught():
    top = (ROOT / "design" / "hoop_rx.spice").read_text()
    bench = (ROOT / "benches" / "stability.sp").read_text()

    # a retuned Lg1
    problems = differences(top, retune(bench, "XLG1", "9.9n"))
    assert len(problems) == 1 and problems[0].startswith("XLG1:") and "9.9n" in problems[0]

    # a lost Ls2
    cut = re.sub(r"^XLS2\s.*\n", "", bench, flags=re.MULTILINE)
    assert differences(top, cut) == ["XLS2 not in the bench"]


# The conversion-gain bench and the model's mixer deck read the mixer's currents through
# bench copies of RS and RL1.
COPIES = {"XRSREF": ("mixer", "RS"), "XRLREF": ("mixer", "RL1")}


def copy_sizes(text):
    """{instance: (model, w, l)} of the resistor copies in a bench."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(X\w+REF)\s+\S+\s+\S+\s+\S+\s+(\w+)\s+w=(\S+)\s+l=(\S+)", line.strip())
        if match:
            found[match.group(1)] = (match.group(2), float(match.group(3)), float(match.group(4)))
    return found


def schematic(cell):
    return (ROOT / "design" / f"{cell}.sch").read_text()


def design_sizes(read=schematic):
    """{instance: (model, w, l)} of the copied devices, from the device lines of their schematics."""
    sizes = {}
    for instance, (cell, name) in COPIES.items():
        match = re.search(rf"^C {{sg13g2_pr/\w+\.sym}} .*{{name={name} (.*)}}$", read(cell), re.MULTILINE)
        if not match:
            raise ValueError(f"no {name} in design/{cell}.sch")
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        sizes[instance] = (attributes["model"], float(attributes["w"]), float(attributes["l"]))
    return sizes


@pytest.mark.parametrize("deck", ["convgain.sp", "model/mixer.sp"])
def test_bench_copies_follow_the_mixer(deck):
    bench = copy_sizes((ROOT / "benches" / deck).read_text())
    for instance, (kind, width, length) in design_sizes().items():
        assert instance in bench, f"{instance} not in benches/{deck}"
        model, bench_width, bench_length = bench[instance]
        assert model == kind
        assert bench_width == pytest.approx(width, rel=1e-3) and bench_length == pytest.approx(length, rel=1e-3), \
            f"{instance}: {bench_width:g} x {bench_length:g} in the bench, {width:g} x {length:g} in the mixer"


def test_convgain_copy_drift_is_caught():
    text = (ROOT / "benches" / "convgain.sp").read_text().replace("XRLREF rlref 0 0 rppd w=2e-06", "XRLREF rlref 0 0 rppd w=4e-06")
    assert copy_sizes(text)["XRLREF"][1] == pytest.approx(4e-6)
    assert copy_sizes(text)["XRLREF"][1] != pytest.approx(design_sizes()["XRLREF"][1], rel=1e-3)


def test_copied_device_missing_from_the_schematic():
    mixer = (ROOT / "design" / "mixer.sch").read_text()
    assert design_sizes(lambda cell: mixer)["XRSREF"] == ("rppd", pytest.approx(8e-6), pytest.approx(0.96e-6))
    with pytest.raises(ValueError, match="no RS"):
        design_sizes(lambda cell: mixer.replace("name=RS ", "name=RSX "))


# The headroom and supply benches read the mixer's and bbamp's margins through bench copies
# of their devices and of the resistors that carry their currents.
DEVICE_COPIES = {
    "XM3": ("mixer", "M3"), "XM4": ("mixer", "M4"), "XM5": ("mixer", "M5"), "XM6": ("mixer", "M6"),
    "XM6C": ("mixer", "M6C"), "XM7": ("bbamp", "M7"), "XM8": ("bbamp", "M8"), "XM9": ("bbamp", "M9"),
    "XM10": ("bbamp", "M10"), "XIRS": ("mixer", "RS"), "XIRL1": ("mixer", "RL1"), "XIRL2": ("mixer", "RL2"),
    "XIRB1": ("bbamp", "RB1"), "XIRB2": ("bbamp", "RB2"), "XIRDEG": ("bbamp", "RDEG"),
}
KINDS = {"copy_n": "sg13_lv_nmos", "copy_p": "sg13_lv_pmos", "sensed_rppd": "rppd", "sensed_rsil": "rsil"}


def number(text):
    """A SPICE size such as 48u or 2e-06, in metres."""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not match:
        raise ValueError(f"unreadable size {text}")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1)


def device_copies(text):
    """{instance: (model, w, l, ng)} of the device and resistor copies in a bench."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(X\w+)\s.*?\s(copy_n|copy_p|sensed_rppd|sensed_rsil)\s+(.*)$", line.strip())
        if match:
            attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(3)))
            found[match.group(1)] = (KINDS[match.group(2)], number(attributes["w"]), number(attributes["l"]),
                                     int(attributes.get("ng", 1)))
    return found


def schematic_device(cell, name, read=schematic):
    match = re.search(rf"^C {{sg13g2_pr/\w+\.sym}} .*{{name={name} (.*)}}$", read(cell), re.MULTILINE)
    if not match:
        raise ValueError(f"no {name} in design/{cell}.sch")
    attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
    return attributes["model"], number(attributes["w"]), number(attributes["l"]), int(attributes.get("ng", 1))


def copy_differences(text):
    problems = []
    for instance, found in device_copies(text).items():
        if instance not in DEVICE_COPIES:
            problems.append(f"{instance} copies no listed device")
            continue
        wanted = schematic_device(*DEVICE_COPIES[instance])
        if found[0] != wanted[0] or found[3] != wanted[3] or \
                found[1:3] != pytest.approx(wanted[1:3], rel=1e-3):
            problems.append(f"{instance}: {found} in the bench, {wanted} in design/{DEVICE_COPIES[instance][0]}.sch")
    return problems


@pytest.mark.parametrize("deck, count", [("headroom.sp", 15), ("supply.sp", 4)])
def test_device_copies_follow_the_schematics(deck, count):
    text = (ROOT / "benches" / deck).read_text()
    assert len(device_copies(text)) == count
    assert copy_differences(text) == []


def test_device_copy_drift_is_caught():
    text = (ROOT / "benches" / "headroom.sp").read_text()
    drifted = text.replace("copy_p w=400u l=0.5u ng=40", "copy_p w=400u l=0.5u ng=100")
    problems = copy_differences(drifted)
    assert len(problems) == 1 and problems[0].startswith("XM6: ") and ", 100) in the bench" in problems[0]


def test_size_numbers():
    assert number("48u") == pytest.approx(48e-6)
    assert number("2e-06") == pytest.approx(2e-6)
    with pytest.raises(ValueError):
        number("48um")
