import re
from pathlib import Path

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
