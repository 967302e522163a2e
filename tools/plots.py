#!/usr/bin/env python3
"""Main curves of a signoff out folder as small PNGs for the README (doc/plots)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hoop import MeasurementError, noise, rf, wrdata  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def runs(spec, bench):
    """Run folders of one bench by corner, the first sample or LO frequency of each."""
    found = {}
    for corner in CORNERS:
        folders = sorted((spec / bench).glob(f"{corner}*"))
        folders = [folder for folder in folders if folder.name == corner or folder.name.startswith(corner + "_")]
        if not folders:
            raise MeasurementError(f"{spec / bench}: no run at {corner}")
        found[corner] = folders[0]
    return found


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, axes, path, limit=None):
    if limit is not None:
        axes.axhline(limit, color="black", linestyle="--", linewidth=1, label="limit")
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_match(spec, out):
    fig, axes = figure("S11 at the RF pin (extracted core)", "frequency (GHz)", "S11 (dB)")
    for corner, folder in runs(spec, "match").items():
        data = wrdata.read(folder / "match_ac.txt", require=["v(rfin)", "v(rfemf)"])
        s11 = rf.reflection(data["v(rfin)"], data["v(rfemf)"])
        axes.plot(wrdata.scale(data) / 1e9, rf.db(s11), label=corner)
    save(fig, axes, out / "s11.png", limit=-8)


def plot_noise(spec, out):
    fig, axes = figure("LNA noise figure (extracted core)", "frequency (GHz)", "NF (dB)")
    for corner, folder in runs(spec, "noise").items():
        data = wrdata.read(folder / "noise.txt", require=["inoise_spectrum"])
        axes.plot(wrdata.scale(data) / 1e9, noise.noise_figure_db(data["inoise_spectrum"], 50.0), label=corner)
    save(fig, axes, out / "nf.png", limit=5.5)


def plot_startup(spec, out):
    folder = runs(spec, "startup")["tt"]
    data = wrdata.read(folder / "startup_tran.txt", require=["i(vdd)"])
    edge = wrdata.read_scalars(folder / "run.log", ["t_enable"])["t_enable"]
    time = (wrdata.scale(data) - edge) * 1e9
    fig, axes = figure("Start-up after EN at tt (extracted core)", "time after EN (ns)", "voltage (V)")
    for name in ("v(lop)", "v(xdut.vblo)", "v(xdut.d1)", "v(xdut.xmix.x)", "v(bbp)"):
        if name in data:
            axes.plot(time, np.real(data[name]), label=name, linewidth=1)
    save(fig, axes, out / "startup.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="signoff out folder, e.g. build/signoff/hoop")
    parser.add_argument("--to", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)

    args.to.mkdir(parents=True, exist_ok=True)
    try:
        plot_match(args.out / "spec", args.to)
        plot_noise(args.out / "spec", args.to)
        plot_startup(args.out / "spec", args.to)
    except MeasurementError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
