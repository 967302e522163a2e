#!/usr/bin/env python3
"""Main curves of a signoff out folder as small PNGs for the README and the datasheet (doc/plots)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hoop import MeasurementError, intercept, noise, rf, spectrum, wrdata  # noqa: E402
from datasheet import SOURCES  # noqa: E402
from results_table import TableError, source  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TWOTONE_LO = 4e9
SPECTRUM_TOP = 200e6
STARTUP_NODES = ["v(lop)", "v(xdut.vblo)", "v(xdut.d1)", "v(xdut.out)", "v(xdut.x)", "v(bbp)"]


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


def lo_runs(spec, bench, corner):
    """{LO frequency: run folder} of one bench at one corner."""
    found = {}
    for folder in (spec / bench).glob(f"{corner}_flo_*"):
        match = re.fullmatch(rf"{corner}_flo_([0-9.e+]+)", folder.name)
        if match:
            found[float(match[1])] = folder
    if not found:
        raise MeasurementError(f"{spec / bench}: no run with an LO frequency at {corner}")
    return dict(sorted(found.items()))


class Plots:
    def __init__(self, out, to, run):
        self.spec = out / "spec"
        self.to = to
        self.run = run.replace("`", "")
        try:
            self.made_by = SOURCES[source(out)]
        except (TableError, KeyError) as problem:
            raise MeasurementError(f"{out}: cannot tell what was simulated ({problem})") from None

    def figure(self, title, xlabel, ylabel):
        fig, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
        axes.set_title(f"{title} ({self.made_by})", fontsize=10)
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.grid(True, alpha=0.3)
        return fig, axes

    def save(self, fig, axes, name, limit=None):
        if limit is not None:
            axes.axhline(limit, color="black", linestyle="--", linewidth=1, label="limit")
        axes.legend(fontsize=7)
        fig.text(0.99, 0.01, self.run, fontsize=6, ha="right", va="bottom", color="dimgray")
        fig.tight_layout(rect=(0, 0.03, 1, 1))
        fig.savefig(self.to / name, metadata={
            "Software": "tools/plots.py", "Description": f"written by make datasheet from {self.run}"})
        plt.close(fig)

    def match(self):
        fig, axes = self.figure("S11 at the RF pin", "frequency (GHz)", "S11 (dB)")
        for corner, folder in runs(self.spec, "match").items():
            data = wrdata.read(folder / "match_ac.txt", require=["v(rfin)", "v(rfemf)"])
            s11 = rf.reflection(data["v(rfin)"], data["v(rfemf)"])
            axes.plot(wrdata.scale(data) / 1e9, rf.db(s11), label=corner)
        self.save(fig, axes, "s11.png", limit=-8)

    def noise(self):
        fig, axes = self.figure("LNA noise figure", "frequency (GHz)", "NF (dB)")
        for corner, folder in runs(self.spec, "noise").items():
            data = wrdata.read(folder / "noise.txt", require=["inoise_spectrum"])
            axes.plot(wrdata.scale(data) / 1e9, noise.noise_figure_db(data["inoise_spectrum"], 50.0), label=corner)
        self.save(fig, axes, "nf.png", limit=5.5)

    def gain(self):
        fig, axes = self.figure("Conversion gain", "LO frequency (GHz)", "gain (dB)")
        for corner in CORNERS:
            found = lo_runs(self.spec, "convgain", corner)
            gains = [wrdata.read_scalars(folder / "post.log", ["gain_db"])["gain_db"] for folder in found.values()]
            axes.plot(np.array(list(found)) / 1e9, gains, marker="o", label=corner)
        self.save(fig, axes, "gain.png", limit=14)

    def twotone(self):
        # the model bench keeps the two-tone record of each run at an LO frequency
        folder = lo_runs(self.spec, "model", "tt").get(TWOTONE_LO)
        if folder is None:
            raise MeasurementError(f"{self.spec / 'model'}: no run at tt with the LO at {TWOTONE_LO:g} Hz")
        path = folder / "twotone_tran.txt"
        data = wrdata.read(path, require=["v(bbp)", "v(bbn)"])
        baseband = data["v(bbp)"] - data["v(bbn)"]

        # the post script's own window and sampling, so that every tone falls on a bin
        highest = TWOTONE_LO + max(intercept.TONE_OFFSETS)
        _, samples = spectrum.resample(wrdata.scale(data), baseband, intercept.WINDOW, highest,
                                       start=intercept.LATE_START)
        amplitude = 2 * np.abs(np.fft.rfft(samples)) / samples.size
        frequency = np.fft.rfftfreq(samples.size, intercept.WINDOW / samples.size)
        shown = (frequency > 0) & (frequency <= SPECTRUM_TOP)
        level = 20 * np.log10(np.maximum(amplitude[shown], 1e-12))

        fig, axes = self.figure("Two-tone baseband at tt, LO 4 GHz", "frequency (MHz)", "BBP-BBN (dBV peak)")
        axes.vlines(frequency[shown] / 1e6, level.min() - 10, level, linewidth=1.5, label="-40 dBm per tone")
        axes.set_ylim(bottom=level.min() - 10)
        for offset in intercept.TONE_OFFSETS:
            axes.annotate("tone", (offset / 1e6, level.max()), fontsize=7, ha="center", va="bottom")
        low, high = intercept.TONE_OFFSETS
        for product in (2 * low - high, 2 * high - low):
            index = int(np.argmin(abs(frequency[shown] - product)))
            axes.annotate("IM3", (product / 1e6, level[index]), fontsize=7, ha="center", va="bottom")
        self.save(fig, axes, "twotone.png")

    def startup(self):
        folder = runs(self.spec, "startup")["tt"]
        data = wrdata.read(folder / "startup_tran.txt", require=["i(vdd)"])
        edge = wrdata.read_scalars(folder / "run.log", ["t_enable"])["t_enable"]
        time = (wrdata.scale(data) - edge) * 1e9
        fig, axes = self.figure("Start-up after EN at tt", "time after EN (ns)", "voltage (V)")
        for name in STARTUP_NODES:
            axes.plot(time, np.real(wrdata.vector(data, name, folder / "startup_tran.txt")), label=name, linewidth=1)
        self.save(fig, axes, "startup.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="signoff out folder, e.g. build/signoff/hoop")
    parser.add_argument("--run", required=True, help="words naming the run, printed on each plot")
    parser.add_argument("--to", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)

    args.to.mkdir(parents=True, exist_ok=True)
    try:
        plots = Plots(args.out, args.to, args.run)
        plots.match()
        plots.noise()
        plots.gain()
        plots.twotone()
        plots.startup()
    except MeasurementError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
