"""DC offset at the baseband and at the IF over fixed-seed mismatch draws, beside LO self-mixing.

Run by signoff as the command bench of sweeps/offset.toml (`make offset`, outside CI):
python3 -m hoop.modelbench.offset, at one corner with the LO frequency given.
"""

import re
import sys

import numpy as np

from hoop import MeasurementError, model, wrdata
from hoop.modelbench import running, spice

# kit libraries whose sections have a _mismatch twin; the diode section has none
MISMATCH_LIBRARIES = {"cornerMOSlv.lib": "mos", "cornerMOShv.lib": "mos", "cornerRES.lib": "res",
                      "cornerCAP.lib": "cap", "cornerHBT.lib": "hbt"}
LIBRARY_LINE = re.compile(r"^\.lib\s+(\S+)\s+(\w+)\s*$", re.IGNORECASE)
SEED_LINE = re.compile(r"^\.options?\s+seed\s*=\s*\d+\s*$", re.IGNORECASE)

# The IF's step at the LO start settles within 4 ns, so we read it over the 2 ns after 3 ns.
# A slower tail adds about 0.85 mV over the next 100 ns, which these figures leave out.
# The record starts a little earlier, because ngspice's first point lies at or after its start.
IF_START = 3e-9
IF_STOP = 5e-9
RECORD_START = 2.9e-9


def _show(name, value):
    print(f"{name} = {value:.7g}")


def mismatch_header(text, seed):
    """signoff's header with the kit's mismatch sections and the given seed, as its sampled runs use."""
    found = {name: 0 for name in MISMATCH_LIBRARIES}
    seeds = 0
    lines = []
    for line in text.splitlines():
        library = LIBRARY_LINE.match(line.strip())
        name = library and library.group(1).rsplit("/", 1)[-1]
        if name in MISMATCH_LIBRARIES:
            section = library.group(2)
            prefix = MISMATCH_LIBRARIES[name]
            if not section.lower().startswith(prefix + "_") or section.lower().endswith(("_mismatch", "_stat")):
                raise MeasurementError(f"header section {section} of {name} is not a {prefix}_ corner section")
            found[name] += 1
            line = f".lib {library.group(1)} {section}_mismatch"
        elif SEED_LINE.match(line.strip()):
            seeds += 1
            line = f".option seed={seed}"
        lines.append(line)
    wrong = [f"{name} {count} times" for name, count in found.items() if count != 1]
    if seeds != 1:
        wrong.append(f"a seed line {seeds} times")
    if wrong:
        raise MeasurementError(f"header is not of the expected form, it has {', '.join(wrong)}")
    return "\n".join(lines) + "\n"


def statistics(values):
    """Mean and sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError(f"{values.size} draws give no standard deviation")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a draw is not a number")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def if_level(path, flo, window=IF_STOP - IF_START):
    """DC of IFP-IFN over the last window of the record, whole LO periods."""
    data = wrdata.read(path, require=["v(ifp)", "v(ifn)"])
    return running.dc_level(wrdata.scale(data), data["v(ifp)"] - data["v(ifn)"], window, [flo])


def draw(corner, seed):
    """Baseband offset (.op) and IF offset with the LO running (V) of one draw."""
    header = corner.folder / f"header_seed_{seed}.spice"
    header.write_text(mismatch_header(corner.header.read_text(), seed))
    name = f"offset_seed_{seed}"
    _, values = spice.simulate(corner, name, "offset_draw.sp", header=header, scalars=["bb_offset"],
                               params={"flo": corner.flo, "tstart": RECORD_START, "tstop": IF_STOP})
    return values["bb_offset"], if_level(corner.folder / "offset_tran.txt", corner.flo)


def offset(corner, draws=50):
    """Untrimmed DC offset over seeds 1 to draws, and the model's share of LO self-mixing."""
    if not corner.flo:
        raise MeasurementError("LO frequency not given (SIGNOFF_FLO)")
    nominal = running.measure(corner)
    selfmix = model.self_mixing_offset(nominal["leakage_v"], nominal["conversion_gain_db"])

    baseband, intermediate = [], []
    for seed in range(1, draws + 1):
        bb, at_if = draw(corner, seed)
        baseband.append(bb)
        intermediate.append(at_if)
    offset_mean, offset_sigma = statistics(baseband)
    if_mean, if_sigma = statistics(intermediate)

    results = {
        "offset_mean_mv": 1e3 * offset_mean,
        "offset_sigma_mv": 1e3 * offset_sigma,
        "if_offset_mean_mv": 1e3 * if_mean,
        "if_offset_sigma_mv": 1e3 * if_sigma,
        "if_offset_nominal_mv": 1e3 * nominal["if_dc_v"],
        "selfmix_leakage_mv": 1e3 * nominal["leakage_v"],
        "selfmix_conversion_db": nominal["conversion_gain_db"],
        "selfmix_offset_mv": 1e3 * selfmix,
        "selfmix_bb_mv": 0.0,
    }
    for name, value in results.items():
        _show(name, value)
    print(f"# {draws} draws, seeds 1 to {draws}, baseband from .op, IF over {IF_START * 1e9:g} to "
          f"{IF_STOP * 1e9:g} ns with the LO running, nominal IF over 10 to 30 ns")
    print("# selfmix_offset_mv is the LO at OUT times the conversion gain to IFP-IFN, a bound since its "
          "phase is unknown. The bbamp is AC coupled, so none of it reaches BBP-BBN in steady state.")
    return results


def main():
    try:
        offset(spice.corner_from_environment())
    except MeasurementError as problem:
        sys.stdout.flush()
        print(f"hoop.modelbench.offset: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
