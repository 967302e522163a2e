# Design notes

Each entry is a failure met while building the first whole circuit, with its cause and the fix. Figures come from the schematic and name the run that showed them.

## The kit's bond pad has no capacitance

The kit's bondpad subcircuit is empty, so a pad placed from it loads RFIN, LOP and LON with nothing. S11 looked better than any drawn pad would allow. We model each pad as a 150 fF `cparasitic` in `hoop_pad` (design/hoop_rx.spice), which follows the capacitor corner.

## Mixer currents below the plan

The plan splits M3's 2.0 mA into 1.0 mA of bleed and 1.0 mA of switch current. The first cut read 1.57 mA in M3, 0.64 mA in the bleed and 0.92 mA in the switches at tt (`signoff sim signoff/hoop.toml convgain --corner tt --at flo=4e9`, printed as `i_m3_ma`, `i_bleed_ma`, `i_switch_ma`). VBM comes from a single-finger replica of M3 with 20 times RS. The replica's drain sits at VBM (0.66 V) and M3's at node X (0.40 V), and we take that drain-voltage difference on a 0.13 um device as the likely cause of the short ratio. No separate run has confirmed it yet. Part of the bleed's shortfall was the VBP diode's sink in triode (see below). After that fix the CI run of commit 0999bac reads 1.79, 0.83 and 0.96 mA at tt and 1.57, 0.67 and 0.90 mA at ss_hot. The bleed stays below half of M3, which is the side R1 of the review allows, and conversion gain meets its row at every corner. The model's IIP3 must take the printed switch current, not the planned one.

## LNA noise figure over its limit at ss_hot

The first LNA read 6.24 dB worst over the band at ss_hot against the limit of 5.5 dB, and 4.81 dB at tt (`signoff sim signoff/hoop.toml noise --corner tt,ss_hot,ss_cold,ff_cold`). M1 at 240 um gave 52 mS at 5 mA, short of the planned 60 mS, and its stage current falls to 4.0 mA at ss_hot. RF1 (280 ohm), M1 and the assist MA1 each made about a fifth of the added noise. M1 was widened to 400 um (80 fingers, 62 mS at tt), which lets RF1 rise to 520 ohm with the input resistance still near 50 ohm, and Lg1 went from 1.0 to 1.4 nH to bring the match back down to 3.1 GHz. The same run then reads 3.87, 5.06, 3.42 and 3.00 dB at tt, ss_hot, ss_cold and ff_cold, and S11 stays below -11 dB at every corner. Conversion gain rose by about 2.5 dB with the LNA gain, which costs the chain's IIP3 about as much. The model bench must check that row with these sizes.

## LO pins too slow to charge after enable

With EN low, VBLO sits at VSS and RLO discharges the LO pins and the user's coupling capacitors to 0 V. After the enable edge the pins must charge to VBLO (0.98 to 1.08 V over the corners) through RLO, and node X, one switch gate-source voltage below them, settles last. With only 50 uA in the VBLO replica (MPX), that current ran out charging both coupling capacitors and MPX went into triode. Start-up took 788, 952, 922 and 712 ns at tt, ss_hot, ss_cold and ff_cold with 10 pF, 1404 to 1460 ns with 22 pF, and VBLO had only reached 0.59 V after 1.2 us with 47 pF (`signoff sim signoff/hoop.toml startup`, each corner). The replica now runs at 8 times the current at the same density (MPX 16 um, M4R 16 um, M3X 96 um, RSX 50 ohm), so VBLO is unchanged within 0.1 mV and conversion gain within 0.001 dB. With 22 pF per pin, start-up took 376, 444, 436 and 336 ns, and power at tt rose from 13.02 to 13.22 mW. With the supply-rejection fixes below as well, the CI run of commit 0999bac reads 350, 384, 380 and 330 ns and 13.82 mW. The remaining limit is RLO times the coupling capacitor, so the datasheet allows at most 22 pF.

## Supply rejection short at ss_hot: VBP did not follow VDD

Without mismatch, supply rejection at 4.5 GHz read 40.5, 25.8, 35.1 and 42.8 dB at tt, ss_hot, ss_cold and ff_cold against 30 dB (`signoff sim signoff/hoop.toml supply --samples 0 --at flo=3.5e9,4e9,4.5e9`). With the LO held at ss_hot, the VBP diode ran at 25 uA/um, so its NMOS sink MNP was left with 0.18 V and sat in triode. VBP then followed only about 0.69 of the ripple, which reached the bleed directly and M3 through the VBM replica, and the on switch steered it into one load. The VBP diode MDP was widened from 2 to 8 um, so that MNP keeps 0.42 V at ss_hot, and the mirrors that hang from VBP (M6, MPM, MPX) were widened by the same factor to keep their currents.

## Supply rejection short at ss_hot: the bbamp with the LO held

After that fix the mixer's own share at ss_hot was small, and the bbamp dominated at -15.3 dB from VDD to its differential output. With the LO held, the input pair is steered by about 0.39 V, the on-side device had only 0.16 V across it with its 800 ohm load, and in that state the pair turned the common-mode ripple on its inputs into a differential output. The loads went from 800 to 600 ohm and the degeneration from 800 to 500 ohm, which keeps the gain. The bbamp's own path at ss_hot is now -42 dB. The CI run of commit 0999bac, with the stronger VBLO replica above as well, reads a worst over three LO frequencies and 50 draws of 39.1, 43.3, 45.5 and 41.4 dB at tt, ss_hot, ss_cold and ff_cold. The output common mode moved up to 0.91 V at tt.

## Chain intercept below its row at tt and ff_cold

The two-tone bench puts -40 dBm per tone at flo + 50 MHz and flo + 70 MHz and reads the intercept over 100 ns from 110 ns, referred to the pin. At flo = 4 GHz on the schematic (`signoff sim signoff/hoop.toml twotone --corner tt --at flo=4e9`, then ss_hot and ff_cold) it reads the figures below. The window from 60 ns agrees within 0.2 dB at each corner.

| corner | chain IIP3 | LNA IIP3 (OUT) | IIP3 at IFP-IFN | LNA gain | conversion gain |
|---|---|---|---|---|---|
| tt | -17.3 dBm | -9.5 dBm | -16.4 dBm | 18.8 dB | 24.1 dB |
| ss_hot | -15.4 dBm | -9.0 dBm | -14.9 dBm | 17.0 dB | 20.3 dB |
| ff_cold | -18.2 dBm | -9.4 dBm | -17.1 dBm | 19.9 dB | 26.5 dB |

The chain misses its -16 dBm row at tt and ff_cold. The intercept at the mixer output is already within about 1 dB of the chain's, so the mixer makes most of the third-order product and the bbamp adds the rest. The LNA gives 18.8 dB where the linearity budget has 13 dB, which is the drift the plan describes, and the repair it names (less gain in the second stage) has not been made. The 3.5 and 4.5 GHz points and ss_cold have not been run yet.

## Drawn core

The core `rf_core` is drawn by `layout/rf_core.tcl` (`make layout`), which places every device from the kit's Magic generators in one column, LNA at the bottom and mixer loads at the top, with the LNA's capacitors on its left and the mixer's on its right. Sources, drains and gates are strapped on Metal3 and dropped onto one Metal4 track per net in a channel beside the column, and the capacitors reach their tracks on Metal5 and TopMetal1. The first layout that passed DRC and LVS (`signoff run signoff/rf_core.toml --only drc,lvs`) took these fixes.

| failure | cause | fix |
|---|---|---|
| LVS found no rppd, "no EXTBlock (111/0)" | Magic writes rppd without the EXTBlock layer, so neither extractor sees a resistor | `layout/extblock.py` adds EXTBlock over each rppd's pSD after `gds write` |
| DRC Rppd.c (SalBlock to contact exactly 0.20 um), 588 hits, and EXTB.c (EXTBlock to pSD 0.31 um) at RS | with `guard 1` the resistor's head pSD merges with its guard ring, so the added EXTBlock covered the ring's contacts, and the rsil's own EXTBlock came within 0.2 um of its ring | resistors are drawn without guard rings, as the kit's KLayout cells are; the MOS guard rings tie the substrate |
| DRC M2.b (Metal2 space 0.21 um), 124 hits in M6 | at l = 0.5 um with `conn_gates 1`, full-length source and drain vias end 0.15 um from the joined gate bar | devices longer than 0.3 um take 90 % via coverage (`viasrc`, `viadrn`), and the straps shrink with it |
| DRC M2.b, 42 hits in the switching pair's dummies | Metal2 drops from each strip through the gate bar left notches beside the gate contacts | one Metal2 plate joins a dummy's strips and gate bar down to its guard-ring strap |

The generators' `w` is the width of one finger, so the table in the script holds each device's total width and finger count from `design/cells.py` and divides. A size change is one edit there, and positions follow from the generated cells' abutment boxes.

The extraction names node X `xmix_x` inside `rf_core`. signoff rewrites `x1.n` to `x1_n` only for an instance placed in the deck itself, and the benches reach the core through `hoop_rx` (`v(xdut.xcore.xmix.x)`), so that probe is not found on the extraction and voids the run. The benches that print node X (match, noise, stability, supply, startup, convgain) therefore run on the schematic only, until their probe takes the extracted name. Copies of the match, stability and noise decks with `v(xdut.xcore.xmix_x)` (not kept) read, against the schematic (`--schematic`):

| figure | corner | schematic | extracted rf_core (capacitance) |
|---|---|---|---|
| S11, worst over the band | tt | -13.18 dB | -13.68 dB |
| | ss_hot | -11.06 dB | -11.51 dB |
| noise figure, worst over the band | tt | 3.83 dB | 4.21 dB |
| | ss_hot | 4.99 dB | 5.61 dB |
| | ss_cold | 3.37 dB | 3.78 dB |
| | ff_cold | 2.98 dB | 3.21 dB |
| Rollett K, minimum | tt | 3.82 | 3.72 |
| | ff_cold | 3.82 | 3.69 |

The drawn core costs 0.62 dB of noise figure at ss_hot, which takes the row over its 5.5 dB limit. Most of it is capacitance on D1 (214 fF, of which 132 fF is M1's own drain-to-source finger coupling) and on G1 (121 fF, mostly to VSS). Removing all wiring capacitance of D1 from the extracted netlist gives back 0.34 dB at ss_hot, and that of G1 0.24 dB. Drawing the input capacitor the other way round (bottom plate on RFI) changed nothing. The schematic must therefore hold more margin, as the design review asked for M1's wiring. The power bench, which probes no inner node, reads 13.82 mW on the extraction at tt, as on the schematic.

The planted power fault (a slipped zero in MA1's width) used to patch the schematic alone. With `rf_core` simulated from its layout, that slip no longer reached the power bench, which read 13.82 mW in a patched copy (`signoff sim signoff/hoop.toml power --corner tt`). The patch now makes the same slip in the layout's device table too, and the patched copy reads 29.39 mW. The start-up bench on the extraction is also much slower than on the schematic. Its first transient took about 15 minutes at tt (86 s for the whole bench on the schematic), before the probe of node X voided the run.
