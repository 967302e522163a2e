import math
import subprocess

import numpy as np
import pytest

from hoop import MeasurementError, noise, wrdata

K = 1.380649e-23


def test_twice_the_source_noise_is_3db():
    inoise = math.sqrt(4 * K * 290 * 50)
    assert noise.noise_factor(inoise, 50) == pytest.approx(2.0)
    assert noise.noise_figure_db(inoise, 50) == pytest.approx(3.0103, abs=1e-4)
    assert noise.noise_figure_db(inoise, 100) == pytest.approx(10 * math.log10(1.5), abs=1e-4)


def test_noiseless_input_is_0db():
    assert noise.noise_figure_db(0.0, 50) == 0.0


def test_band_worst_and_best_both_orders():
    freq = np.linspace(3.0e9, 5.0e9, 21)
    source = 4 * K * 290 * 50
    rising = np.sqrt(source * np.linspace(1.5, 3.5, 21))
    for inoise in (rising, rising[::-1]):
        # the ends lie outside the band
        worst, best = noise.band_limits_db(freq, inoise, 50)
        inside = (freq >= 3.1e9) & (freq <= 4.8e9)
        factors = np.linspace(1.5, 3.5, 21)
        if inoise[0] > inoise[-1]:
            factors = factors[::-1]
        assert worst == pytest.approx(10 * np.log10(factors[inside].max() + 1))
        assert best == pytest.approx(10 * np.log10(factors[inside].min() + 1))


def test_band_not_covered_and_bad_inputs():
    with pytest.raises(MeasurementError, match="does not cover"):
        noise.band_limits_db(np.linspace(3.5e9, 5e9, 5), np.full(5, 1e-9), 50)
    with pytest.raises(MeasurementError, match="resistance"):
        noise.noise_factor(1e-9, 0)


# ngspice adds tnom to a resistor's instance temp, so we set temp to 290 K minus tnom
# and hold tnom explicitly in the deck.
TNOM = 27.0
T0_CELSIUS = 290.0 - 273.15


def pad_deck(celsius):
    ratio = math.sqrt(2)
    series = 50 * (ratio - 1) / (ratio + 1)
    shunt = 2 * 50 * ratio / (ratio ** 2 - 1)
    reference = f"temp={T0_CELSIUS - TNOM:.6f}"
    return f"""3 dB tee pad noise figure at {celsius} C
.options tnom={TNOM}
.temp {celsius}

* pad at the reference temperature
vcold ecold 0 dc 0 ac 1
rscold ecold incold 50 noisy=0
r1cold incold midcold {series:.6f} {reference}
r2cold midcold 0 {shunt:.6f} {reference}
r3cold midcold outcold {series:.6f} {reference}
rlcold outcold 0 50 noisy=0

* same pad at the circuit temperature
vhot ehot 0 dc 0 ac 1
rshot ehot inhot 50 noisy=0
r1hot inhot midhot {series:.6f}
r2hot midhot 0 {shunt:.6f}
r3hot midhot outhot {series:.6f}
rlhot outhot 0 50 noisy=0

* single resistor at the reference temperature
vprobe eprobe 0 dc 0 ac 1
rsprobe eprobe probe 1k noisy=0
rprobe probe 0 1k {reference}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every noise run adds a spectrum plot and an integrated plot, and leaves the latter current
noise v(outcold) vcold lin 18 3.0e9 5.0e9
setplot noise1
wrdata cold.txt inoise_spectrum onoise_spectrum
noise v(outhot) vhot lin 18 3.0e9 5.0e9
setplot noise3
wrdata hot.txt inoise_spectrum onoise_spectrum
noise v(probe) vprobe lin 2 1e9 2e9
setplot noise5
wrdata probe.txt onoise_spectrum
ac lin 18 3.0e9 5.0e9
wrdata gain.txt v(outcold) v(outhot)
.endc
.end
"""


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 105.0])
def test_ngspice_pad_noise_figure(tmp_path, celsius):
    (tmp_path / "pad.cir").write_text(pad_deck(celsius))
    run = subprocess.run(["ngspice", "-b", "pad.cir"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    # pad is matched and has 3 dB of power loss
    gain = wrdata.read(tmp_path / "gain.txt")
    assert np.abs(gain["v(outcold)"]) == pytest.approx(np.full(18, 0.5 / math.sqrt(2)), rel=1e-5)

    # probe resistor sits at 290 K (parallel pair, so a quarter of 4kTR)
    probe = wrdata.read(tmp_path / "probe.txt")
    kelvin = (2 * probe["onoise_spectrum"]) ** 2 / (4 * K * 1e3)
    assert kelvin == pytest.approx(np.full(2, 290.0), abs=0.01)

    cold = wrdata.read(tmp_path / "cold.txt")
    worst, best = noise.band_limits_db(wrdata.scale(cold), cold["inoise_spectrum"], 50)
    assert worst == pytest.approx(3.01, abs=0.02)
    assert best == pytest.approx(3.01, abs=0.02)

    # a pad at the corner temperature is really noisier when hot
    hot = wrdata.read(tmp_path / "hot.txt")
    worst, _ = noise.band_limits_db(wrdata.scale(hot), hot["inoise_spectrum"], 50)
    expected = 10 * math.log10(1 + (2 - 1) * (celsius + 273.15) / 290)
    assert worst == pytest.approx(expected, abs=0.02)
    if celsius == 105.0:
        assert worst == pytest.approx(3.625, abs=0.01)
