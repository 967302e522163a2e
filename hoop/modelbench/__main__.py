"""The model bench: python3 -m hoop.modelbench, run by signoff at each corner and LO frequency."""

import sys
import tomllib

from hoop import MeasurementError, model
from hoop.modelbench import blocks, noise, spice, supply

LIMITS = spice.ROOT / "signoff" / "hoop.limits.toml"

# The intercept run's one bbamp sweep stands for every LO frequency while the mixer's IF
# common mode agrees between them within this.
IF_COMMON_MODE_SPREAD = 1e-3


def _show(name, value):
    print(f"{name} = {value:.7g}")


def lo_frequencies():
    """The LO frequencies of the model's agreement row, from the locked limits."""
    if not LIMITS.is_file():
        raise MeasurementError(f"{LIMITS}: file not found")
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    for row in rows:
        if row.get("figure") == "model.gain_error_db":
            frequencies = row.get("at", {}).get("flo")
            if frequencies:
                return [float(frequency) for frequency in frequencies]
    raise MeasurementError(f"{LIMITS}: no row on model.gain_error_db with LO frequencies")


def chain_intercept(corner, flo, bbamp=None):
    """The model's input intercept at one LO frequency, in dBm at the pin.

    The bbamp's sweep is run at the mixer's IF common mode unless it is given.
    """
    lna = blocks.lna(corner, flo)
    mixer = blocks.mixer(corner, flo)
    if bbamp is None:
        bbamp = blocks.bbamp(corner, mixer.if_common_mode)
    volts = model.cascade_intercept([(lna.gain, lna.intercept), (mixer.gain, mixer.intercept),
                                     (bbamp.gain, bbamp.intercept)])
    print(f"# LO {flo / 1e9:g} GHz: LNA {model.power_dbm(lna.intercept):.2f} dBm at the pin, "
          f"mixer {mixer.intercept * 1e3:.1f} mV at OUT (switches clip at {mixer.clip * 1e3:.1f} mV, "
          f"{mixer.switch_current * 1e3:.3g} mA), bbamp {bbamp.intercept * 1e3:.0f} mV at its input")
    return model.power_dbm(volts), lna, mixer, bbamp


def intercept_run(corner):
    """Without an LO frequency: the model's intercept, the lowest of the three LO frequencies.

    The bbamp's sweep is run once, at the IF common mode of the first LO frequency. That level
    is the mixer's operating point, taken before the LO starts, and the LO sources are zero
    there, so it is the same at every LO frequency; the run fails where it is not.
    """
    frequencies = lo_frequencies()
    results, common_modes, bbamp = {}, {}, None
    for flo in frequencies:
        results[flo], _, mixer, bbamp = chain_intercept(corner, flo, bbamp)
        common_modes[flo] = mixer.if_common_mode
    for flo, level in common_modes.items():
        print(f"# IF common mode {level:.6f} V at LO {flo / 1e9:g} GHz")
    spread = max(common_modes.values()) - min(common_modes.values())
    if spread > IF_COMMON_MODE_SPREAD:
        raise MeasurementError(
            f"the IF common mode spreads {spread * 1e3:.3f} mV over the LO frequencies, more than "
            f"{IF_COMMON_MODE_SPREAD * 1e3:g} mV, so one bbamp sweep does not stand for all of them")
    worst = min(results, key=results.get)
    for flo, dbm in results.items():
        print(f"# model intercept {dbm:.3f} dBm at LO {flo / 1e9:g} GHz")
    _show("iip3_dbm", results[worst])
    print(f"# lowest at LO {worst / 1e9:g} GHz")


def lo_run(corner, flo):
    """At one LO frequency: the model's gain and intercept against the chain's transients."""
    iip3_dbm, lna, mixer, bbamp = chain_intercept(corner, flo)
    lna_gain = blocks.lna_gain(corner, flo)
    gain_db = model.chain_gain_db(model.db(lna_gain), model.db(mixer.gain), model.db(bbamp.gain))
    transistor_db = blocks.chain_gain_db(corner, flo)
    _show("gain_db", gain_db)
    _show("lna_gain_db", model.db(lna_gain))
    _show("mixer_gain_db", model.db(mixer.gain))
    _show("bbamp_gain_db", model.db(bbamp.gain))
    _show("transistor_gain_db", transistor_db)
    _show("gain_error_db", abs(gain_db - transistor_db))

    # the same two blocks on the schematic, at the mixer's gain point
    schematic = spice.schematic_netlist(corner.netlist, corner.folder)
    lna_schematic = blocks.lna_gain(corner, flo, netlist=schematic, tag="_schematic")
    mixer_schematic = blocks.mixer(corner, flo, sweep=False, netlist=schematic, tag="_schematic")
    loss = (model.db(lna_schematic) + model.db(mixer_schematic.gain_at_point)
            - model.db(lna_gain) - model.db(mixer.gain_at_point))
    _show("layout_loss_db", loss)
    print("# layout loss: LNA and mixer gain on the schematic less on the extraction")

    twotone = blocks.chain_twotone(corner, flo)
    _show("iip3_lo_dbm", iip3_dbm)
    _show("lna_iip3_dbm", model.power_dbm(lna.intercept))
    _show("twotone_iip3_dbm", twotone["iip3_dbm"])
    _show("twotone_lna_iip3_dbm", twotone["iip3_lna_dbm"])
    _show("iip3_error_db", abs(iip3_dbm - twotone["iip3_dbm"]))

    noise.estimate(corner, mixer_gain_db=model.db(mixer.gain))
    supply.coupling(corner)


def main():
    try:
        corner = spice.corner_from_environment()
        if corner.flo is None:
            intercept_run(corner)
        else:
            lo_run(corner, corner.flo)
    except MeasurementError as problem:
        sys.stdout.flush()
        print(f"hoop.modelbench: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
