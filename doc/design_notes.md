# Design notes

Each entry is a failure met while building the circuit and its drawn core, with its cause and the fix. Each figure names the run that showed it and whether it comes from the schematic or the extracted core.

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

## Chain intercept below its row: the gain split repaired

The two-tone bench puts -40 dBm per tone at flo + 50 MHz and flo + 70 MHz and reads the intercept over 100 ns, referred to the pin. The first whole circuit read -17.3 dBm at tt, -15.4 dBm at ss_hot and -18.2 dBm at ff_cold at flo = 4 GHz on the schematic (`signoff sim signoff/hoop.toml twotone --corner tt --at flo=4e9`, then ss_hot and ff_cold, commit 52ba8c4), with 18.8 dB from the pin to OUT at tt where the plan has 13 dB. The intercept at the mixer output was within 1 dB of the chain's, so the mixer made most of the third-order product and the bbamp the rest.

The repair went through these steps, each run on the schematic at tt, ss_hot, ss_cold and ff_cold with scratch copies of the two-tone and noise decks (not kept).

| step | what it showed |
|---|---|
| RF2 from 600 to 170 ohm | the intercept reached -14.8 dBm at ff_cold, but the noise figure at ss_hot rose from 5.0 to 6.4 dB. The low RF2 loads D1, so stage 1 loses gain and stage 2's noise and RF2's own current noise reach the input. |
| resistive degeneration of M2 | no better for noise (6.7 dB at ss_hot), RS2 itself became a leading source |
| AC load RLD and CLD at OUT, RF2 kept at 600 ohm | the noise figure came back to 5.3 dB at ss_hot with 13 dB of LNA gain, because a lighter stage-2 gain raises stage 2's input impedance and with it stage 1's gain |
| wider M2 (200 um) and a larger assist MA2 | 5.0 dB at ss_hot with the same gain. The assists' own current noise is as large as M1's, so a stage with more transconductance per assist wins. |
| Lg2 from 1.2 to 2.2 nH | 0.2 dB less noise and 0.8 dB more gain at 4.5 GHz with the wider M2 |
| RS 40 ohm and RL 500 ohm in the mixer | M3 more linear at the same mixer gain |
| bbamp AC coupled, biased from a replica, 0.6 mA per side | up to 4 dB of gain after the IF filter. The bbamp's output intercept, about 1.8 V differential, is set by its 0.3 V load drop and is the same for every degeneration we tried, so its share of the chain's intercept depends only on the chain's gain. |
| RB1 and RB2 in rsil, RS in rppd | the chain's gain spread over the four corners fell from 7.6 to 2.7 dB (worst LO at each corner, two-tone transient). rsil rises 3100 ppm/K, so the bbamp gains at 105 C what the transistors lose, and RS no longer shrinks by a fifth at -40 C. |

A cold corner with 3.5 GHz remains the worst case for the intercept, and ss_hot with 4.5 GHz for the conversion gain. The budgets of the plan (intercept at least -14.5 dBm and conversion gain at least 16 dB at every corner) were not reached together on the schematic. The README's table gives the extracted figures of the CI run.

## Two-tone record not settled at 4.5 GHz

With the bias filters below, the two-tone record at 4.5 GHz read about 1 dB lower from 60 ns than from 110 ns at every corner, and the post script failed the run as unsettled. A rerun at a 2 ps step and one at reltol 1e-5 read the same, so the tail is the circuit's. A 330 ns copy of the run at ss_hot settled to within 0.1 dB from 160 ns on. The record was made 260 ns, read from 160 ns and checked against the window from 110 ns. On the extracted core the CI run of commit 291f8ab still failed that check at ss_hot and 4.5 GHz (-11.3 dBm from 160 ns, -12.9 dBm from 110 ns), because the tail there is longer. Fitting the products beside an offset and a slope, as the conversion gain does, made the windows disagree at other corners, since the slope is not orthogonal to the other mixing products. The record is now 360 ns, read from 260 ns and checked against the window from 210 ns.

## Supply rejection lost with the gain split

Taking gain out of the LNA and degenerating M3 took the same share out of the rejection, as case C3 of the review expects, and the first repaired schematic read 30.8 dB at tt and 32.9 dB at ff_cold with no mismatch. A diagnostic copy of the supply deck with zero-volt probes in the mixer's branches (not kept) showed, with the LO held, 0.9 mA per volt of supply in M3 and 0.5 mA/V in the bleed at tt. VBM followed the supply through the PMOS feed of its replica, M6 sat in triode, and VBPC followed VDD by only 0.65 at 20 MHz. These fixes brought the differential ripple at the baseband from -11.9 to -22 dB at tt on the schematic:

| fix | effect |
|---|---|
| RC filter on the VBM replica (RBF, CBM) and RB lowered to 600 ohm | M3's gate ripple down by five |
| RC filter between the VBP diode and VBP (RBP, CBPF) | VBP follows VDD within 2 % at 20 MHz |
| 10 pF from VBPC to VDD (CBPCF), cascode M6C 40 um with RC 7 kohm | VBPC follows VDD within 1.5 %, the bleed's ripple halves |
| mirror sinks fed from the filtered VBN | the bias tree no longer sees the IREF node's ripple |

On the extracted core the same circuit reads 32.2 dB at ss_hot with no mismatch and 28.5 to 34.4 dB over 8 draws at 4.5 GHz (`signoff sim signoff/hoop.toml supply --corner ss_hot --samples 8 --at flo=4.5e9`), against 33.4 to 36.3 dB on the schematic. Three attempts are recorded for the row on the extraction: the filters of the table (30.8 dB without mismatch), then RB of 600 ohm with CBM and CBPCF of 10 pF (32.2 dB), then a longer M3 of 0.2 um on the schematic (0.4 dB better, not kept). M3's current follows node X through its output conductance, because the on switch of the held LO is in triode and X follows the IF common mode, which hangs from VDD through RL. The row stays in `signoff/pending` with its best figure.

The filters first made the start-up 1242 ns at ss_cold. Their time constants were cut to 50 ns, which gives 700 to 750 ns on the schematic with nearly the same rejection. A longer M3 (0.2 um) was tried and gave only 0.4 dB, so it was not kept.

## Drawn core

The core `rf_core` is drawn by `layout/rf_core.tcl` (`make layout`), which places every device from the kit's Magic generators in one column, LNA at the bottom and mixer loads at the top, with the LNA's capacitors on its left and the mixer's on its right. Sources, drains and gates are strapped on Metal3 and dropped onto one Metal4 track per net in a channel beside the column, and the capacitors reach their tracks on Metal5 and TopMetal1. The first layout that passed DRC and LVS (`signoff run signoff/rf_core.toml --only drc,lvs`) took these fixes.

| failure | cause | fix |
|---|---|---|
| LVS found no rppd, "no EXTBlock (111/0)" | Magic writes rppd without the EXTBlock layer, so neither extractor sees a resistor | `layout/extblock.py` adds EXTBlock over each rppd's pSD after `gds write` |
| DRC Rppd.c (SalBlock to contact exactly 0.20 um), 588 hits, and EXTB.c (EXTBlock to pSD 0.31 um) at RS | with `guard 1` the resistor's head pSD merges with its guard ring, so the added EXTBlock covered the ring's contacts, and the rsil's own EXTBlock came within 0.2 um of its ring | resistors are drawn without guard rings, as the kit's KLayout cells are; the MOS guard rings tie the substrate |
| DRC M2.b (Metal2 space 0.21 um), 124 hits in M6 | at l = 0.5 um with `conn_gates 1`, full-length source and drain vias end 0.15 um from the joined gate bar | devices longer than 0.3 um take 90 % via coverage (`viasrc`, `viadrn`), and the straps shrink with it |
| DRC M2.b, 42 hits in the switching pair's dummies | Metal2 drops from each strip through the gate bar left notches beside the gate contacts | one Metal2 plate joins a dummy's strips and gate bar down to its guard-ring strap |

The generators' `w` is the width of one finger, so the table in the script holds each device's total width and finger count from the leaf schematics and divides. A size change is one edit there and one in the schematic, and positions follow from the generated cells' abutment boxes.

The extraction names inner nets of the core `xmix_x` and the like, and a probe through `hoop_rx` (`v(xdut.xcore.xmix.x)`) is not found on it. Node X and M3's source S3 are therefore ports of the mixer and of `rf_core`, and every bench reads them as `v(xdut.x)` and `v(xdut.s3)`.

## Conversion gain lost in the drawn core

The first extraction of the repaired core read 11.1 dB of conversion gain at ss_hot and 4.5 GHz against 15.6 dB on the schematic, and 2.3 dB less LNA gain at every frequency. Copies of the tt decks with the wiring capacitance of one net removed at a time (not kept) gave back, in conversion gain, 2.1 dB for G3, 1.8 dB for X and 0.8 dB for the LO lines, and in LNA gain 0.8 dB for D1 and 0.6 dB for OUT. The finger-by-finger devices of the extraction account for 0.5 dB more. G3 carries 80 fF of wiring in the drawn M3 quad, which with CC at 0.3 pF made a capacitive divider, so CC went back to 0.6 pF. The mixer rows were reordered so that M6C sits next to the switches, which took 10 fF off X. RLD went from 60 to 80 ohm. The same bench then read 15.7 dB.

The extracted record also showed the conversion gain still moving at 40 ns. A 200 ns copy at ss_hot and 4.5 GHz read 16.9 dB over 10 to 30 ns, 15.7 dB over 20 to 40 ns and 16.2 dB from 100 ns on. The cause is the baseband offset of LO self-mixing, which appears when the LO starts and decays through the bbamp's 8 MHz coupling, and which leaks into the tone's bin over one IF period. The conversion gain now fits the IF tone together with an offset and a slope, and the same record reads 16.28, 16.19 and 16.18 dB over those windows.

## Conversion gain slope taken by the other tones

The line fitted beside the IF tone is not orthogonal to the other tones of the record, so a strong one moves the slope, and the slope leaks into the IF tone. A pytest case of the spectrum code with a 300 MHz product of 82 mV beside a 13 mV IF tone (synthetic record) read the gain 6 dB low with that fit. The bench's own records hold such a tone too, the LO feed-through. In the conversion-gain bench at tt and 4.5 GHz (`signoff sim signoff/hoop.toml convgain --corner tt --at flo=4.5e9`, extracted core, commit c5bf5b7) the baseband carries 8.2 mV of LO beside 13.3 mV of IF. The fit took the drift over the window as 1.32 mV where the record falls by 1.72 mV, and the gain read 17.23 dB.

The fit now holds every harmonic of the window up to half the grid's Nyquist frequency (36.4 GHz in that bench) beside the offset and the line. Every tone and product of a coherent record is such a harmonic, so none of them reaches the slope, which now comes from the harmonics above. The same record reads 17.32 dB with the new fit, and a fit that names the LO, its second and third harmonics and the RF tone reads within 0.002 dB of it. The figures of the CI run of commit db26fe5 in the README were read with the old fit. A decaying offset is still fitted as a line, so its curvature leaks into the tone as it did before.

## Model intercept against the two-tone transient

The model takes each block's intercept from a single-tone sweep at the block's input, fitted as gain = b1 + b3 A^2 + b5 A^4 and read as A = sqrt(b1 / |b3|). The first mixer sweep at tt and 4 GHz read its gain 0.2 dB lower at 8 mV than at 20 mV, which no compression explains. When the LO starts, it leaves a decaying DC and LO residue at the IF that leaks into the tone's bin over one IF period, and that residue is the same with or without RF. Each mixer sweep now subtracts a run without RF from the others, and the same points read 3.704, 3.683, 3.620 and 3.465 dB at 8, 21, 49 and 82 mV. Because of that subtraction the run can also be shorter, 3 ns of settling in place of 10, which moved the mixer's intercept from 522 to 498 mV.

A sweep with the IF at 250 MHz (4 ns records) was tried to save time. Its fits moved between 0.54 and 0.99 V as points were left out, so the sweep stays at 50 MHz.

At tt, the three blocks alone gave -12.45, -12.04 and -10.32 dBm at LO 3.5, 4.0 and 4.5 GHz, against -12.46, -11.88 and -11.19 dBm from the two-tone transient (hand runs of the bench's decks on the extraction of commit 10fa168's core, beside that commit's CI run). ss_hot, ss_cold and ff_cold agree within 0.5 dB at 3.5 and 4 GHz, and read 0.5 to 0.9 dB high at 4.5 GHz. Referred back through the LNA, the transient's mixer intercept at 4.5 GHz is about 0.52 V at OUT, while the sweep reads 0.64 to 0.72 V. A two-tone run of the mixer alone (tones 100 and 150 MHz above the LO, not kept) showed why. Its third-order products grow faster than the cube of the drive, from 20 to 40 mV per tone, and read intercepts of 0.55 to 0.69 V at the lower drive and 0.47 to 0.51 V at the higher. So the mixer is not a cubic near its clipping level, and a sweep and a two-tone test weigh its higher orders differently. The model's own row allows 1.5 dB, and the locked intercept row takes the lowest LO frequency, 3.5 GHz, where the two agree best.

## Offset readings of the model bench

The model bench read the untrimmed offset over seeds 1 to 50 at tt and ss_hot with the LO at 4 GHz, in its runs of the gain rows there. No row judges it, so the draws now run outside CI, as the offset bench of `sweeps/offset.toml` (`make offset`, which writes doc/offset.md), with the same code and decks. Each draw is an operating point for the baseband and a 5 ns transient with the LO running for the IF, whose level is the mean of IFP-IFN over 3 to 5 ns (eight LO periods). A 20 ps step reads the IF within 4 uV of a 10 ps step in three quarters of the time, and a draw took 9 to 11 s on the extracted core with other runs sharing the machine.

The baseband can't be read from such a short transient. When the LO starts, the IF's DC steps up, the bbamp's coupling passes the step on, and it decays with the 8 MHz corner. To see how far the short readings lie from the settled ones, we ran seed 1 once at each corner for 200 ns (`benches/model/offset_draw.sp` with tstop = 200 ns, outside CI, not kept).

| seed 1 | tt | ss_hot |
|---|---|---|
| baseband, .op | 1.28 mV | 1.35 mV |
| baseband, mean over 3 to 5 ns | 2.34 mV | 4.69 mV |
| baseband, mean over 198 to 200 ns | 1.20 mV | 1.24 mV |
| IF, mean over 3 to 5 ns | 6.92 mV | 7.71 mV |
| IF, mean over 198 to 200 ns | 7.76 mV | 8.55 mV |

The short transient's baseband lies 1.1 mV (tt) and 3.5 mV (ss_hot) above the settled level, so the bench takes the .op, which lies 0.08 and 0.12 mV above it. We take that remainder to be the LO at the bbamp's gates (about 80 mV of it at the IF at tt) rectified by the pair, but no run has confirmed it. The IF's step settles within 4 ns, and a slower tail then adds 0.85 mV at both corners over about 100 ns, so the IF figures read that much low. The cause of the tail has not been looked into.

Over the 50 draws, the CI run of commit db26fe5 (`.ci/run` on a clean clone, extracted core) read:

| figure | tt | ss_hot |
|---|---|---|
| baseband offset, mean and sigma | 0.20 and 3.64 mV | 0.11 and 4.09 mV |
| IF offset over 3 to 5 ns, mean and sigma | 3.31 and 4.82 mV | 4.17 and 4.79 mV |
| IF offset without mismatch, 10 to 30 ns | 4.33 mV | 5.11 mV |
| LO at OUT, peak | 0.22 mV | 0.25 mV |
| conversion gain from OUT to IFP-IFN in the chain | 3.64 dB | 2.66 dB |
| model's self-mixing share at the IF | 0.34 mV | 0.34 mV |

The model's share, the LO at OUT times the conversion gain, is less than a tenth of the IF's DC without mismatch, so most of the LO must reach the mixer some other way. The extraction couples the two LO lines unevenly, with 9.2 fF from LON and 1.9 fF from LOP to node X, and 10.0 fF from LOP to IFN against 1.4 fF from LON to IFP. We take that to be the likely route, though it has not been checked. None of the IF's DC reaches the baseband in steady state, because the bbamp is AC coupled.

## Benches too slow on the extraction

The extracted core simulates finger by finger, about ten times as many devices as the schematic. The start-up bench took 16.5 minutes at tt at a 10 ps step, and reads the same figures (572 ns, no residual swing) in 4.5 minutes at 50 ps, so its step is now 50 ps. One supply run took 36 s at 5 ps and 24 s at 10 ps, with conversion gain within 0.02 dB, so that bench runs at 10 ps. The two-tone bench takes about 5 minutes a run there.

## The planted power fault

The planted power fault (a slipped zero in MA1's width) used to patch the schematic alone. With `rf_core` simulated from its layout, that slip no longer reached the power bench, which read 13.82 mW in a patched copy (`signoff sim signoff/hoop.toml power --corner tt`). The patch now makes the same slip in the layout's device table too, and a patched copy read 29.39 mW on the first drawn core.

## The planted model fault

The second planted circuit fault must move a figure of the model until one of its rows fails, and the intercept row is the one whose runs are short. A slip in a resistor of the LNA's second stage was the first choice, but none we tried moved the model's intercept far enough (hand runs at 3.5 GHz on edited copies of the extraction, not kept). RF2 at 6000 ohm in place of 600 raised the LNA's gain by about 1 dB. RLD at 800 ohm in place of 80 raised it by 4.2 dB and took the model's intercept at tt from -12.45 to -15.20 dBm, and to -16.15 and -15.99 dBm at ss_cold and ff_cold, too close to the row to count as a catch. The layout's table gives resistors in ohms, so a slip in a resistor's width, such as RS ten times too wide, does not reach the extraction. The fault that stays (`tests/faults/bbamp_tail.patch`) enters the bbamp's tail devices at a tenth of their width. At ss_cold the bbamp's own intercept falls from 1.13 V to 0.26 V at its input, its gain from 2.0 to -8.9 dB, and the model's intercept at 3.5 GHz to -19.59 dBm (a hand run of the model bench's intercept on an edited copy of the ss_cold extraction).

## Conversion gain short at the crossings with best-case resistors

`make crossings` on the extracted core (doc/crossings.md, commit 291f8ab) read conversion gain of 11.5 dB at ss_hot_bcs, 12.9 dB at ss_cold_bcs and 13.1 dB at ff_hot_1v08, LO 4.5 GHz, against 14 dB. M3's current barely moved with the resistor corner (1.59 and 1.58 mA at ss_hot and ss_hot_bcs), while the mixer's rppd loads and the bbamp's rsil loads fell with it, so each stage's gain followed an absolute resistance. M3, the bleed, the VBLO source and the bbamp tails now take their current from a constant-gm reference in the bias block (MGN1, MGN2 at four times its width, RGM in rppd, PMOS mirror MGP1 and MGP2). Its MGN1 runs at M3's length and current density, so M3's transconductance follows 1/RGM and its gain into the rppd loads is a ratio of resistors. The bbamp's tails follow the same reference, so its gain is rsil over rppd, and rsil's rise with temperature still leans against the chain's fall at 105 C. With the new sizes, the crossings configuration (`signoff sim signoff/crossings.toml convgain --corner C --at flo=4.5e9` on the extracted core) reads 14.23, 14.51 and 16.53 dB at ss_hot_bcs, ss_cold_bcs and ff_hot_1v08. On trial schematics the mixer's own conversion gain spread 0.6 to 2.6 dB over the seven corners, and the LNA's 10.3 to 13.8 dB, which is what is left of the spread.

## Held LO: VBLO's source and the on switch in triode

With the LO held at VBLO plus 0.3 V, node X followed VDD at 0.38 V/V at ss_hot (headroom bench on the schematic of commit c5bf5b7). VBLO's PMOS source MPX had 57 mV across it, so VBLO sat near VDD, and the on switch had 0.13 V across it against a vdsat of 0.29 V. The held stack did not fit in 1.08 V. The fixes, tried on trial netlists in a scratch copy of the schematic (`signoff sim signoff/hoop.toml headroom --corner C --schematic`, not kept), were these. The switches went from 20 to 64 um (vdsat 0.17 V with the whole switch current at ss_hot). RL went from 500 to 320 ohm and the bleed to about 80 % of M3's current, so RL times the switch current is about 0.2 V held. The bleed and its cascode were widened (M6 400 um, M6C 120 um) so that they stay saturated with X raised by the held LO. VBLO now comes from a saturated PMOS source into an rppd shift above a diode copy of M3 and RS. On the extracted core the headroom bench reads a smallest running margin of 62, 52, 78 and 88 mV at ss_hot, ss_cold, tt and ff_cold, a smallest held margin of 42 mV at ss_hot, and X's response to VDD of 0.0995 V/V at ss_hot. Before RBP was raised from 1 to 3 kohm, X's response was 0.103 V/V. A run with 0.16 um switches read the same 0.102 V/V on the schematic, so the rest came through VBP's ripple into the bleed, not through the switch. The first six draws of the supply row at ss_hot, LO 4.5 GHz, read 32.9 to 33.9 dB with RBP at 1 kohm, where they read 28.9 dB at worst before.

## Start-up of the constant-gm reference

A beta multiplier has a second state with no current. The first start-up device injected current from PG into NG through an NMOS whose gate SU was pulled up by a weak PMOS. At ss_cold NG rose only to 0.48 V, below the sensing device's threshold, and the loop stayed there for over 1 us with SU high (start-up bench on a trial schematic). MS3 now pulls PG straight to VSS while SU is high, and a 4 um MS2 pulls SU down once NG rises. The reference then starts within 10 ns of the enable edge at every corner.

## VBLO too slow to settle after start-up

The first VBLO copy put a switch copy (M4R) on top of an M3 copy biased at VBM and fed slightly less current than that copy would carry in saturation, so the copy sat just inside triode. That node had a high output impedance, and VBLO overshot and came back down only with the small difference current. Node X took 1.0 to 1.8 us to settle at ss_cold after the supply ramp (startup bench, trial schematics). The M3 copy is now a diode and the switch's share is a 480 ohm rppd shift (ROFF), whose drop follows the reference's overdrive. With RLO lowered from 2 to 1.5 kohm, the start-up bench reads 666 ns after the edge and 600 ns after the ramp at ss_hot on the extracted core. VBP's filter resistor RBP was lowered from 10 to 1 kohm for the same reason and then raised to 3 kohm for X's supply response, which leaves 624 ns after the ramp at ss_cold on the schematic. The VBPC sink RC went from 20 to 10 kohm, because with 11 pF on VBPC it settled in 1.2 us.

## bbamp pair in triode at ff_hot_1v08

With the bbamp's loads raised to 1.5 kohm, the pair fell into triode at the ff_hot_1v08 crossing, and conversion gain dropped from 20 to 13.6 dB there (trial schematic). The gate bias VBG comes from a copy of the pair over a copy of the tail fed by RBR. With the tail copy 2 um wide, it could not sink RBR's current, so VBG followed VDD and lifted the sources above the outputs' reach. M9R is now 12 um wide and runs in triode, which sets SP just above the tails' vdsat.

## Leaf schematics redrawn by hand

The four leaf schematics used to be typed out by a script, with every device joined to the others by labels alone, which made them hard to read. They are now drawn by hand with wires, and the script is gone. A wire drawn one grid step off can join or split a net without any complaint from xschem, so we netlisted the generated schematics of commit 99e3f08 and the drawn ones with the Makefile's xschem command and compared the two netlists of each cell with a short script (not kept). The comparison covered the subcircuit's ports and their order, every device's model and parameters (w, l, ng, m, b) and the net on each of its pins. Net names were mapped from the old netlist to the new one along the device pins, and the mapping had to be one to one. All four cells match.

| cell | devices | inner nets that xschem now numbers |
|---|---|---|
| lna | 14 | G1, G2, LD |
| mixer | 15 | G3, Y |
| bbamp | 14 | GP, GN, SP, SN, SR |
| bias | 32 | VBPD, VC, VBMD, SM, XR, SX |

These nets used to be named by their labels and are now carried by wires alone. VDDL keeps its name through a supply label. No bench probes them, and `signoff run signoff/rf_core.toml --only drc,lvs` still passes on the drawn core. Each resistor shows its value in a `value` attribute, because the kit's symbol computes it with `expr_eng`, which this xschem prints unevaluated. The netlist does not use that attribute, and tests/test_schematics.py holds each value to within 1 % of its w and l.

The bias schematic was drawn again by hand for the constant-gm reference. Each branch is wired in its own column and the nets between branches join by label. Adding the wires left its netlist unchanged line for line.

## Model intercept against the two-tone transient with the wide bleed

With the bleed at about 80 % of M3's current, the model bench read the chain's intercept at -13.81 dBm against -10.46 dBm from the two-tone transient at ss_hot, LO 4.5 GHz (`signoff sim signoff/hoop.toml model --corner ss_hot --at flo=4.5e9`, extracted core), 3.34 dB apart against the 1.5 dB of the agreement row. The mixer's sweep stopped at 0.6 of the level where the RF current equals the switch current (46 mV at OUT), and over that range the mixer's gain moved by less than 0.1 dB, up and down, so the cubic fit read the ripple as curvature (248 mV at OUT). A longer sweep by hand on the same extraction showed the mixer compressing by only 0.2 dB at 123 mV, since the cascoded bleed gives way as M3's current dips and the switches keep conducting. The sweep now runs to 0.3, 0.6 and 0.9 of the level where the RF current equals M3's own current. Over the same mixer runs the chain's model then reads -9.47 dBm, 1.0 dB from the transient, where the sweeps to 0.45 and to 0.6 of that level read -8.98 and -9.20 dBm (the LNA and bbamp figures of the run above, a hand run of the mixer block, not kept).

## Extracted core slow to simulate: one device a finger

Magic extracts each finger of a multi-finger device as a device of its own, so the core with the wide bleed, cascode and switches came out as 588 transistors, 64 of them in the four switch dummies. A supply run took 51 s at tt, LO 4.5 GHz (`signoff sim signoff/hoop.toml supply --corner tt --at flo=4.5e9 --samples 0`, extracted core), and the supply row alone is 600 runs. A trial that merged the fingers of that netlist by hand ran its 60 ns transient in 3.8 s in place of 49.8 s, so the time goes with the device count. The DC devices now take few wide fingers, since their gate resistance costs nothing: MH 16 fingers of 10 um, MA1 15 of 8 um, MA2 15 of 6 um, M6 40 of 10 um, M6C 20 of 6 um. Each switch dummy keeps the switches' 2 um fingers but has four of them. The RF devices (M1, M2, M3 and the switches) keep their fingers. The extraction holds 349 transistors, the column is narrower (area 38,138 um² from 44,860 um²), and DRC and LVS pass (`signoff run signoff/rf_core.toml --only drc,lvs`). A first cut with 20 um fingers in MH and 16 um in M6 ran the same supply run in 33 s, and its conversion gain at tt rose from 19.92 to 21.04 dB, because the shorter straps load X and the IF nodes less.

## PMOS fingers wider than 10 um

That first cut gave MH 20 um fingers and M6 16 um. A sweep of one sg13_lv_pmos finger at VSG 0.78 V and VSD 0.65 V (hand-written deck, tt) shows the drain current per um flat from 4 to 16 um within 7 %, 82 % of it at 20 um, 43 % at 30 um, and at 80 um the current of a 16 um finger: the model's current stops growing with width there, while the NMOS keeps growing. So no PMOS finger is wider than 10 um now. The planted power fault had MA1 drawn at 1200 um in 15 fingers, 80 um each, and the power row read 15.18 mW at tt, the same as the intended 120 um, so the fault was not caught: the slip was hidden by the model, not by the circuit. It now enters the VBL diode MDL 0.2 um wide in place of 2 um, which lowers VBL and drives both assists hard; the power row reads 27.18 mW at tt (`signoff sim signoff/hoop.toml power --corner tt` on a copy with the patch).

## Convergence of the supply bench's transient

The supply bench read conversion gain from a 10 ps step at reltol 1e-4 with 10 ns of settling, chosen on the earlier core. On the extraction of the first cut above at tt, LO 4.5 GHz (the highest LO frequency of the rows), 60 ns records from the same operating point read, over the window from 35 to 55 ns:

| step, reltol | gain (dB) | CPU s for 60 ns |
|---|---|---|
| 5 ps, 1e-3 | 20.730 | 69.6 |
| 10 ps, 1e-3 | 20.738 | 35.4 |
| 15 ps, 1e-3 | 20.763 | 30.3 |
| 20 ps, 1e-3 | 20.743 | 25.0 |
| 10 ps, 1e-4 | 20.973 | 51.3 |

At reltol 1e-4 the step control takes uneven steps and the record reads 0.24 dB high, at every window; at reltol 1e-3 the step stays at its ceiling and converges. A 5 ps step at reltol 1e-4 read the same as at 1e-3 on the core before (19.507 against 19.507 dB). The settling comes from the bbamp's input coupling (about 20 ns), which carries the IF tone's own start and the LO's self-mixing step. With the RF tone started at six phases from 0 to 270 degrees, the window after 6 ns of settling read 20.62 to 20.87 dB, after 10 ns 20.65 to 20.86 dB and after 20 ns 20.73 to 20.85 dB, against 20.76 dB at the end of the 60 ns record. Settling longer than 6 ns buys little, so the bench now runs a 15 ps step at reltol 1e-3 over 26 ns and reads within 0.15 dB of the steady state (0.145 dB low at the worst of the six phases), for 16.6 s a run in place of 33 s. Its operating points and the held-state .ac keep reltol 1e-4. These runs were made by hand on copies of the bench's run folder; the records are not kept.

## Convergence of the two-tone transient

The whole chain's two-tone transient ran at a fixed 4 ps step and reltol 1e-4 over 360 ns, in each of the model bench's 12 runs with an LO frequency. It took about 500 CPU seconds of the 773 of one such run (`signoff sim signoff/hoop.toml model --corner tt --at flo=4.5e9 -j 1` at commit eacf34d, extracted core, on the shared machine). Copies of the deck that the runs at tt and ss_hot with LO 4.5 GHz and at ss_cold with LO 3.5 GHz wrote were run by hand with other steps and tolerances (`ngspice -b`, one core each, other jobs sharing the machine), and read by the post script's two-tone code. The records are not kept.

| step, reltol | tt, 4.5 GHz | ss_hot, 4.5 GHz | ss_cold, 3.5 GHz | CPU s (tt, ss_hot, ss_cold) |
|---|---|---|---|---|
| 4 ps, 1e-4 (before) | -11.493 (0.000) | -11.005 (+0.037) | -14.906 (-0.002) | 500; about 510 each inside the bench's runs, sampled every 5 s |
| 4 ps, 1e-3 | -11.493 (0.000) | | | 489 |
| 6 ps, 1e-4 | -11.984 (-0.036) | | | 335 |
| 6 ps, 1e-3 | -11.488 (-0.001) | -11.004 (+0.037) | -14.909 (-0.002) | 333, 322, 313 |
| 8 ps, 1e-3 | -11.480 (-0.001) | -11.005 (+0.037) | -14.913 (-0.002) | 250, 249, 254 |
| 10 ps, 1e-3 | -11.461 (-0.002) | -11.023 (+0.043) | -14.918 (-0.002) | 207, 180, 179 |
| 12 ps, 1e-3 | -11.625 (+0.027) | -11.016 (+0.002) | -14.929 (-0.005) | 185, 173, 178 |

Each cell is the intercept in dBm from the window from 260 ns. In brackets is that reading less the one from 210 ns, which the post script holds within 0.5 dB. The rerun at 4 ps and 1e-4 at tt wrote the same record as the bench's run.

At reltol 1e-4 the step control takes uneven steps below the ceiling (60,210 points at 6 ps against 60,008 at 1e-3), and the 6 ps record read the intercept 0.49 dB low, as uneven steps upset the supply bench's fit. At 4 ps the two tolerances read the same and cost about the same, since both hold the step at 4 ps nearly throughout. At reltol 1e-3 the intercept moves smoothly with the step up to 10 ps, by 0.005, 0.013 and 0.032 dB at tt. Part of that comes from the reading. The post script interpolates the record linearly onto its grid, which reads the pin's tones near 4.5 GHz low by about the square of the step (0.015, 0.036 and 0.063 dB below the 4 ps reading at tt), and the products' reading moves the other way. At 12 ps the intercept at tt fell by 0.13 dB, off that trend, so 12 ps lies outside the converged range.

The deck now runs a 10 ps step at reltol 1e-3, which reads within 0.04 dB of the reference at the three runs above in two fifths of its CPU time. The same setting at the other nine LO frequencies and corners (tt, ss_hot, ss_cold and ff_cold at 3.5, 4 and 4.5 GHz, the deck moved to each corner's header) took 178 to 208 CPU s, 195 s on average. Its lowest intercepts are -12.908, -11.816, -14.918 and -13.413 dBm at tt, ss_hot, ss_cold and ff_cold, all at 3.5 GHz, against -12.91, -11.8, -14.91 and -13.45 dBm at 4 ps in the CI run of commit b4584b0. The windows differ by at most 0.043 dB.

A shorter record was tried too. Read 50 ns earlier, as from a 310 ns record, the 10 ps records move by at most 0.061 dB from the reference at the three runs above, and over all twelve the windows differ by up to 0.158 dB, at ss_hot with LO 4.5 GHz. Runs stopped at 310 ns wrote the same points up to their end. From a 285 ns record the windows differ by 0.63 dB at ss_hot with LO 4 and 4.5 GHz, which fails. The record stays at 360 ns, for two reasons. The 310 ns runs at tt and ss_hot took 190 and 184 CPU s against 207 and 180 s at 360 ns, so the saving of a seventh is lost in the spread of the timing on the shared machine. And the margin of the windows' check at ss_hot would fall from 0.46 to 0.34 dB, with the failing edge only 25 ns away, on a tail that already made the record longer once.

## M3's running margin at ss_cold after the narrower column

With the DC devices in fewer fingers, the headroom bench on the extracted core read M3's running margin at 48.9 mV at ss_cold, under its 50 mV budget (58.5 mV at ss_hot, X's response to VDD 0.098 V/V there), because the shorter wiring moved node X. X follows VBLO, which sits one ROFF drop above the M3 copy. On copies of the project with ROFF at 490 and 500 ohm (`signoff sim signoff/hoop.toml headroom --corner ss_hot` and `--corner ss_cold`, extracted core), M3's margin read 50.7 and 52.5 mV at ss_cold and 60.6 and 62.6 mV at ss_hot, the held margin 43.5 and 41.6 mV at ss_hot, and X's response 0.0986 and 0.0991 V/V at ss_hot. ROFF is now 500 ohm; VBLO is 0.885 V at tt.

## CI over its count

The CI run of commit b4584b0 (`.ci/run` on a clean clone with an empty HOME) was green, and took 77.7 minutes against an aim of 30 and a count held to 60. Its runs summed to 28,373 CPU seconds: the supply row 11,186 s over 600 runs and the model bench 13,836 s over 16 runs, whose two-tone transient at a 4 ps step over 360 ns and, in two runs, 50 offset draws made its runs up to 23 minutes long. The offset draws now run outside CI (`make offset`), the two-tone transient, the model's sweeps and the chain's gain run at reltol 1e-3, the two-tone at 10 ps, and the start-up bench at 200 ps, each from the checks in the sections on them. The CI run of commit 5f96022 took 44.3 minutes, and its runs sum to 17,458 CPU seconds (README, bench times).

## Conversion gain spread over the supply range

With the constant-gm bias in place, conversion gain at LO 4.5 GHz still spread 6.81 dB over the four corners and the three crossings (15.31 dB at ss_hot_bcs to 22.12 dB at ff_cold, CI run of commit b4584b0, extracted core), against a budget of 6 dB. Convgain runs at tt with only the supply or the temperature moved (`signoff sim signoff/hoop.toml convgain --corner tt --at flo=4.5e9 --at vdd=V`, and `--at temp=T`, extracted core, commit eacf34d) showed where it comes from:

| tt, LO 4.5 GHz | 1.08 V | 1.2 V | 1.32 V | -40 C | 105 C |
|---|---|---|---|---|---|
| conversion gain (dB) | 18.44 | 20.55 | 22.20 | 20.44 | 19.51 |
| LNA stage 1 current (mA) | 4.86 | 5.56 | 6.23 | 5.42 | 5.73 |
| M3 current (mA) | 1.64 | 1.88 | 2.10 | 1.70 | 2.19 |

The supply moves the gain four times as far as the temperature, and the extremes of the spread sit at the two ends of the supply range. Each LNA stage is self-biased, so its load resistor passes (VDD - VD)/RD, which rises by 4.8 mA/V in stage 1, while the assists copy a fixed current from IREF. The constant-gm reference also follows the supply, by ±9.5 % over the range, because its PMOS side carries the whole supply change across MGP1 and MGN2 (a trial with MGP1 and MGP2 on a fixed 1.2 V rail held its current flat).

Two attempts were made, both on trial netlists of the bias block in a scratch copy (operating points swept over VDD, then convgain runs as above):

| attempt | what it did | result |
|---|---|---|
| 1 | MGN1 and MGN2 at 1.3 um, W/L kept, and MGP1 and MGP2 at 1 um | the reference's rise over the supply range fell only from 20 % to 16 %, worth about 0.3 dB of spread. Not kept. |
| 2 | supply compensation of the LNA assists: RSC (18.2 kohm rppd) passes (VDD - VGS)/RSC through the diode MSC1, and MSC2 takes that current from the IREF diode MREF, so VBL and the assists fall with VDD at about the rate at which RD1's current rises; MNL is widened from 4 to 9 um to keep the stage currents at tt | stage 1 holds within ±2.7 % and stage 2 within ±2 % over 1.08 to 1.32 V (from ±12 %), and gain at tt reads 18.89, 20.50 and 21.61 dB at 1.08, 1.2 and 1.32 V. Kept. |

With attempt 2, the seven corners read 20.50 dB at tt, 17.97 at ss_hot, 18.45 at ss_cold, 20.80 at ff_cold, 15.72 at ss_hot_bcs, 16.23 at ss_cold_bcs and 17.40 dB at ff_hot_1v08 (LO 4.5 GHz, extracted core), a spread of 5.08 dB. The LNA now carries more current at 1.08 V than before and less at 1.32 V, which moves three thin rows in opposite directions. The noise figure at ss_hot improves from 5.05 to 4.81 dB and S11 there from -11.11 to -11.76 dB, while the model's intercept at ss_cold falls from -14.8 to -15.39 dBm (limit -16 dBm), because the LNA has 0.9 dB more gain there. We kept the full compensation, which leaves 0.6 to 0.9 dB on each of the three, and any later gain that the core's wiring gives back must not go into the LNA.

The assist is now the difference of two currents. MREF keeps about 16 uA of the 50 uA, so with the bias block of that commit the LNA's stage current moved ±10 % for ±10 % of IREF at tt, against ±4 % before. The bias block has changed since, and the pin table no longer quotes a ratio. Power at tt is 15.19 mW, start-up at ss_cold 794 ns and the EN-low supply current 18.4 nA at ss_cold, as before, and the planted VBL diode fault still fails the power row (27.49 mW at tt).

The compensation's own devices also draw mismatch. Operating points over seeds 1 to 20 of the kit's mismatch sections (extracted core, commit 5f96022, hand-written decks, not kept) give stage 1's current a sigma of 2.5 % at tt and 2.7 % at ss_cold, against 1.6 % and 2.1 % with the bias of commit eacf34d, because MSC1 and MSC2 are small (2 by 0.5 um) and MREF now runs at 16 uA. M3's current varies far more in both, by 8 to 14 % (sigma over the same draws at tt), through the constant-gm reference. That sets the conversion gain's spread over the supply row's draws (sigma 0.91 dB at tt and 1.83 dB at ss_cold at LO 4.5 GHz in the CI run of commit 5f96022), so the compensation devices are to be sized for matching together with the reference, before the bias block is drawn.

## Convergence of the supply bench on the narrower core

The supply bench's 15 ps step was chosen on the first cut of the core with fewer fingers, where 20 ps had read within 0.013 dB of 5 ps. We repeated the check on the narrower core (commit eacf34d), because a longer step would shorten the row's 600 runs. The records are 60 ns long, start from the bench's operating point at LO 4.5 GHz and run at reltol 1e-3. Each is read as the post reads it, over the bench's window (the record cut at 26 ns, so 6 to 26 ns) and over the last IF period (40 to 60 ns):

| step | tt, 6 to 26 ns (dB) | tt, 40 to 60 ns (dB) | tt, CPU s | ss_hot, 6 to 26 ns (dB) | ss_hot, 40 to 60 ns (dB) | ss_hot, CPU s |
|---|---|---|---|---|---|---|
| 5 ps | 20.672 | 20.571 | 63.7 | 17.385 | 17.244 | 64.2 |
| 10 ps | 20.683 | 20.578 | 34.2 | 17.409 | 17.263 | 42.8 |
| 15 ps | 20.708 | 20.602 | 28.2 | 17.457 | 17.300 | 27.7 |
| 20 ps | 20.699 | 20.593 | 23.3 | 17.527 | 17.363 | 20.9 |
| 25 ps | 21.077 | 21.042 | 24.9 | 17.687 | 17.492 | 20.8 |
| 30 ps | 22.650 | 22.453 | 23.1 | 19.534 | 19.464 | 22.2 |

The CPU seconds cover the whole 60 ns copy (netlist, operating point and transient) on cores shared with other jobs, so they scatter by about a fifth. At ss_hot, 20 ps reads 0.12 dB above 10 ps in the bench's window and 0.10 dB in the late one. At 25 and 30 ps the step control rejects steps and the reading runs away. So the bench stays at 15 ps, which reads 0.025 dB (tt) and 0.048 dB (ss_hot) above 10 ps, and 0.07 dB above 5 ps at ss_hot.

The settling was checked at 15 ps with the RF tone started at eight phases:

| RF phase | tt, 6 to 26 ns (dB) | tt, 40 to 60 ns (dB) | ss_hot, 6 to 26 ns (dB) | ss_hot, 40 to 60 ns (dB) |
|---|---|---|---|---|
| 0 | 20.708 | 20.602 | 17.457 | 17.300 |
| 45 | 20.632 | 20.611 | 17.236 | 17.317 |
| 90 | 20.508 | 20.617 | 16.954 | 17.328 |
| 135 | 20.452 | 20.628 | 16.914 | 17.345 |
| 180 | 20.480 | 20.623 | 17.167 | 17.345 |
| 225 | 20.557 | 20.606 | 17.426 | 17.324 |
| 270 | 20.644 | 20.599 | 17.529 | 17.312 |
| 315 | 20.705 | 20.599 | 17.530 | 17.300 |

The 6 ns of settling no longer hold 0.15 dB on this core. Against the late window of its own record, the bench's window reads 0.18 dB low to 0.11 dB high at tt and 0.43 dB low to 0.23 dB high at ss_hot, worst at 135 degrees as before. The bench starts its tone at 0 degrees and reads 0.11 dB (tt) and 0.16 dB (ss_hot) high, which raises the rejection by as much. After 10 ns of settling (a 30 ns record, about 15 % more transient) the same records read within 0.14 dB at every phase at both corners. The window is left at 6 ns here. The rejection row's worst reading, 34.79 dB against 30 dB in the CI run of commit b4584b0, holds far more margin than the error, but the limit of 0.15 dB quoted before does not hold. Note that the late windows still spread by 0.03 dB (tt) and 0.05 dB (ss_hot) over the phases.

Outside the transient, a copy of the tt run that printed the analysis time after each step took 13.3 CPU s: about 1.1 s to read the netlist and the kit's models, 0.38 s for the running operating point, 10.9 s for the transient with its own operating point, and 0.22 to 0.24 s for each held-state operating point and each .ac. An .ac solves its own operating point, so each held state was solved twice. With keepopinfo each .ac keeps that point as a plot, and the held-state figures are now read from it. Every printed value and the three record files came out identical at tt and ss_hot at LO 4.5 GHz and at ff_cold at LO 3.5 GHz (`signoff sim signoff/hoop.toml supply --corner C --samples 0 --at flo=F` against a copy with the earlier held states). That drops the two held-state operating points, 0.46 s (3.5 %) of the profiled run, which is less than the scatter of timed runs on the shared cores. The running operating point must stay, because the transient solves its own at reltol 1e-3 and the hold levels take VBLO at reltol 1e-4. The KLU solver (`.options klu`) took 38.6 s on the same copy, so the bench keeps ngspice's default solver.

These figures come from the extracted core with the bbamp and bias schematics. The runs were made by hand on copies of the bench's run folder, and the records are not kept.

A step that holds the same fraction of the LO period (67.5 ps over flo in GHz, so 16.9 ps at 4 GHz and 19.3 ps at 3.5 GHz) was tried as well, with the same 60 ns copies (commit dea24b0). Against 10 ps, 19.3 ps read 0.073 dB (tt) and 0.076 dB (ss_hot) high at 3.5 GHz, where 15 ps reads 0.032 and 0.035 dB high, and 16.9 ps read 0.055 and 0.059 dB high at 4 GHz. That is past the 0.05 dB held at 4.5 GHz for about a tenth of the row's time, so every LO frequency keeps 15 ps.

## Step of the start-up bench

The start-up bench runs two records of 1820 ns, after the enable edge and after the supply ramp, and at a 50 ps step it took about 300 CPU s a corner, the longest run of the row. On the narrower core (commit eacf34d), copies at tt and at ss_cold (the slowest corner) read as follows, through the bench's post:

| corner | step | settle_ns | ramp_settle_ns | pp_d1_mv | pp_out_mv | CPU s |
|---|---|---|---|---|---|---|
| tt | 50 ps | 598 | 440 | 0 | 0 | 292.0 |
| tt | 100 ps | 598 | 440 | 5e-8 | 2.2e-7 | 144.8 |
| tt | 200 ps | 598 | 440 | 6.0e-7 | 9.3e-7 | 73.8 |
| ss_cold | 50 ps | 794 | 632 | 0 | 1e-8 | 310.1 |
| ss_cold | 100 ps | 794 | 632 | 3e-8 | 1.5e-7 | 160.0 |
| ss_cold | 200 ps | 792 | 632 | 5.9e-7 | 8.5e-7 | 83.3 |

The settling moves by one 2 ns window at most, the residual swing stays far below the 1 mV floor, and the state after the ramp still matches the state after the edge. The step stays at its ceiling through both records (9,237 points over the first 1820 ns at 200 ps), so the time goes with the step, and the bench now runs at 200 ps. At that step a ringing near the LO band is no longer resolved at the ceiling, but the trapezoidal rule keeps a growing mode growing at any step, and the truncation-error control then shortens the step. The record stays at 1820 ns. After the ramp's end it holds 1300 ns, and the post needs twice the ramp's settling at ss_cold (632 ns).

These figures come from the extracted core with the bbamp and bias schematics. The 100 and 200 ps runs were made by hand on copies of the bench's run folder (`signoff sim signoff/hoop.toml startup --corner C`), and the 50 ps copies read the same as the signoff runs they came from. `signoff sim` of the bench at 200 ps reads the same figures at both corners.

Three cuts to the model bench followed, without dropping a row, a corner, an LO frequency or a draw. The offset draws left the bench for `make offset`, outside CI. The runs without an LO frequency sweep the bbamp once, in place of once at each LO frequency, at the IF common mode of the first. That level is the mixer's operating point, with the LO sources at zero, so it is the same at each LO frequency; the run prints the three and fails where they spread over 1 mV. At ss_cold it printed 1.020721 V at all three, and its intercept, -14.799 dBm at 3.5 GHz, equals that of the run at LO 3.5 GHz (`signoff sim signoff/hoop.toml model --corner ss_cold -j 1` at commit 5039c28, extracted core). The bbamp's sweep takes about 3 s, so this cut saves little. The two-tone transient runs at a 10 ps step and reltol 1e-3 (section "Convergence of the two-tone transient"). A start from a steady state on a coarse step was not tried, since ngspice can't change its maximum step within one run and a restart from saved node voltages is not practical with the kit's compact models. One run at tt with LO 4.5 GHz took 773 CPU s before and 454 s after (`signoff sim signoff/hoop.toml model --corner tt --at flo=4.5e9 -j 1` at commits eacf34d and 4dd9c30, extracted core, on the shared machine). From these parts, the model bench's 16 runs should sum to about 9,200 s against the 13,836 s of the CI run of commit b4584b0. That is an estimate: about 320 s less in each of the 12 runs with an LO frequency, and about 420 s less in each of the two that held the draws, whose runs of their own took 416 and 412 s of wall time at tt and ss_hot (`make offset` at commit 07610ba, on a lightly loaded machine). CI has not been run since.

## Tolerance of the model's sweeps

The model bench's LNA and mixer sweeps and the chain's conversion-gain transient ran at a 10 ps step and reltol 1e-4, as the supply and two-tone transients did before their checks. On the extracted core at ss_cold (`signoff sim signoff/hoop.toml model --corner ss_cold`, commit 083425f and copies of the project with only the decks changed), the three decks read as follows:

| deck setting | mixer intercept at OUT, LO 3.5 / 4 / 4.5 GHz (mV) | model intercept (dBm) | chain gain, transistors, LO 3.5 / 4.5 GHz (dB) |
|---|---|---|---|
| 10 ps, reltol 1e-4 (before) | 468.7 / 536.4 / 615.2 | -15.390 | 20.424 / 18.829 |
| 10 ps, reltol 1e-3 | 453.4 / 501.1 / 566.6 | -15.476 | 20.409 / 18.553 |
| 5 ps, reltol 1e-3 (reference; the LNA deck at 10 ps) | 453.9 / 501.3 / - | -15.464 | 20.395 / 18.549 |

The LNA's sweep read -10.24, -9.59 and -8.43 dBm at the pin in every case. At reltol 1e-4 the step control takes uneven steps below the 10 ps ceiling, as in the supply bench, and the mixer's fitted intercept read 3 to 7 % high and the chain's gain 0.28 dB high at 4.5 GHz. At reltol 1e-3 the step stays at its ceiling, and the readings lie within 0.5 mV, 0.012 dB and 0.004 dB of the 5 ps reference. The three decks now run at reltol 1e-3. The model's intercept at ss_cold moves down by 0.09 dB to -15.48 dBm, and it now lies within 0.15 dB of the two-tone transient at every LO frequency there, against 0.31 dB before. At tt the same decks give -12.41 dBm (row iip3), at most 0.11 dB of gain error and at most 0.48 dB of intercept error. The sweeps take about a tenth less time (the run without an LO frequency at ss_cold, 420 s against 370 s on the shared machine). The records are not kept.

## The constant-gm reference matched

Over 50 draws at tt the drop across RGM, which sets the reference's current, had a sigma of 9.9 % (111.99 mV, sigma 11.13 mV), because the pair MGN1 and MGN2 sat at the minimum length and the kit draws each device's length at 2 nm whatever its area. The figures below come from the headroom bench on the schematic, 50 fixed-seed draws (`build/w/hm.sh`-style runs of `signoff sim signoff/hoop.toml headroom --schematic --samples 50`, on the working tree between commits fe6b343 and 019b739). S3 is M3's source, which stands for M3's current.

| step | reference sigma at tt | S3 at tt | what went wrong |
|---|---|---|---|
| landed, pair at 0.13 um | 9.9 % | 75.2 mV | |
| pair and PMOS mirror at 1.4 um, same W/L, RGM 2.1 kohm rppd | 2.35 % | 68 mV | the start-up kick never released: NG fell from 0.66 to 0.38 V, so the 4 um MS2 no longer pulled SU down and MS3 fed 7.8 uA into PG |
| MS2 a copy of MGN1 at 1.4 um (8 um) | 1.39 % | 46 mV | the long pair is nearer the square law, so every current fell by about 40 % |
| RGM 1.5 kohm rppd | 1.28 % | 75.3 mV | the current now rose with temperature, see below |

With the pair at 1.4 um the reference holds the gm of a long device, which needs more current at 105 C than the short M3 does. At ss_hot S3 read 79.6 mV against 65.7 mV before, the bleed's margin fell to 1 mV, the held margin to -20 mV, and node X's response to VDD rose to 0.15 V/V. We put rsil into RGM, whose +3100 ppm/K lowers the current at heat, and swept its share of RGM's 1.5 kohm (S3 in mV, headroom bench on the schematic without mismatch):

| RGM | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| landed (0.13 um pair, rppd) | 75.1 | 49.2 | 65.7 | 87.1 |
| rppd | 75.3 | 43.0 | 79.6 | 65.0 |
| 41 % rsil | 75.6 | 48.1 | 72.9 | 75.9 |
| 55 % rsil | 75.7 | 50.1 | 70.5 | 80.4 |
| 80 % rsil | 75.6 | 54.0 | 66.6 | 89.0 |
| all rsil | 75.8 | 57.4 | 62.6 | 98.5 |

With ROFF at 125 ohm, M3's margin at ss_cold and X's response at ss_hot read 45.6 mV and 0.110 V/V at 55 %, 48.4 mV and 0.104 V/V at 80 %, and 50.9 mV and 0.0996 V/V with RGM all rsil, which we kept (rsil, 1 um by 215 um). The rsil's own mismatch moves the reference by 0.05 % over 30 draws. The gain is no longer a pure ratio of rppd values across the resistor corners, since rsil spreads 14 % where rppd spreads 10 %, and the crossings configuration judges that in CI.

Two other trials were not kept. The PMOS mirror at 0.5 um and 64 um wide gave 1.62 % but shrank every copy's ratio fourfold. Lengthening the copies too (MPM, MPT and the mixer's M6 at 1.4 um) halved the currents and left ss_cold at 0.53 of tt, against 0.65 before, so the copies stay at 0.5 um beside a mirror at 1.4 um, and their ratio is set at tt.

VBM and VBLO now come from one branch (H2): MPM (15 times the reference) feeds VBLO, ROFF drops from VBLO to M3D's drain, and VBM is taken from there through RBF, so that M3D's error moves node X with VBM. M3X's current went into M3D, now 24 um (M3 to its replica 2.5 to 1), with RSD at 2.5 times RS in RS's length. Over 50 draws at ss_cold M3's smallest margin on the schematic is 39.1 mV and on the extraction of all three cells 43.8 mV (`signoff sim signoff/hoop.toml headroom --corner ss_cold`, commit 019b739 with the drawn cells).

## Headroom bench copies without a threshold draw

The headroom bench's copies were biased at their devices' gate voltages and took a mismatch draw of their own, so over draws the margin mixed two random thresholds. Each copy now takes no mismatch (mm_ok=0) and carries its device's current, read from a bench copy of the resistor that current flows through, at the device's gate voltage and vds: the current is drawn from the copy's source, which settles where the copy's own vgs carries it, and the drain follows by the device's vds. Over the same 50 draws at ss_cold on the schematic, the bench read against direct probes of the devices as follows (bench less probe):

| device | smallest margin, probe | smallest margin, bench | mean difference | sigma of difference |
|---|---|---|---|---|
| M3 | 40.05 mV | 39.07 mV | 0.00 mV | 0.48 mV |
| M6 | 66.89 mV | 67.00 mV | 0.03 mV | 0.39 mV |
| M6C | 384.20 mV | 384.15 mV | -0.25 mV | 1.25 mV |
| M7 | 471.11 mV | 471.24 mV | 0.01 mV | 0.06 mV |
| M9 | 126.87 mV | 126.79 mV | -0.01 mV | 0.08 mV |
| M4 | 626.95 mV | 626.73 mV | -0.04 mV | 0.28 mV |

What is left comes from the resistor copies, which carry no mismatch while RS and RL do. A first version closed a loop on each copy's gate, 1 V per uA. Its linear form found a solution with the gate at -9 V, where gate leakage carried the current, and its limited form sent every operating point on the extraction into gmin stepping, so a supply run took 23 s against 14 s. The source-fed copy converges directly. The held states are read from the operating point each .ac keeps, so one headroom run on the extraction takes 6.6 s.

## Supply rejection lost when the bias block was drawn

Drawn, the bias block cost 4.4 dB of supply rejection at tt and LO 4.5 GHz (36.63 dB with the bias schematic, 32.20 dB with its extraction, no mismatch, commit 019b739). The drawn VBP has about 50 fF to nets other than VDD against CBPF's 4 pF, so VBP followed VDD at 20 MHz by 0.970 where it had 0.980, and the bleed M6, whose gm is about 8 mS, put that 3 % of the ripple on the on side of the IF. Turning the bias MIMs so that the plate on VDD faces the substrate gave back 0.4 dB, and CBPF at 8 pF the rest (36.75 dB). CBPF is below the kit's 5,625 um2 limit on one MIM. CBM and CBPCF, at 10 pF, are each two halves in the schematic as in the layout.

## Gain spread over the supply draws

The aim is a conversion-gain sigma under 0.25 dB over the supply row's 50 draws at tt and LO 4.5 GHz. We reran the 50 draws on the extraction with mismatch removed from one group at a time (copies of the run folders of `signoff sim signoff/hoop.toml supply --corner tt --at flo=4.5e9`, each cell's devices given mm_ok=0):

| mismatch removed from | gain sigma |
|---|---|
| nothing | 0.256 dB |
| the bias block | 0.123 dB |
| the LNA's bias mirror (MREF, MSC1, MSC2, MNL, MDL) | 0.220 dB |
| the reference (MGN, MGP, RGM, start-up) | 0.207 dB |
| the replica branch (MPM, ROFF, M3D, RSD) | 0.205 dB |
| MDL alone | 0.237 dB |
| rf_core | 0.202 dB |
| bbamp | 0.222 dB |

The bias block dominates because the switches carry only M3's current less the bleed's (0.46 of 1.90 mA at tt), so a small error in either moves the switch current four times as much. The IREF diode keeps only about a third of IREF after the supply compensation, which multiplies the error of MSC2. Three attempts, each on the extraction at tt and LO 4.5 GHz over the row's 50 draws: the reference matched (0.91 dB in the CI run of commit 5f96022, 0.243 dB after), then MSC1 and MSC2 at 12 um by 3 um, MREF at 12 um, MNL at 27 um and the bbamp-tail copy doubled (0.256 dB, inside the sampling error of a 50-draw sigma, about 10 %), then MDL at 4 um with MNL at 54 um (0.208 dB). Every finger width was kept, because the bbamp's tail and the IREF mirror's ratios move with finger width (one 8 um finger for MTD read 1 dB less gain). The larger NMOS at VBL leaks with EN low, 0.88 uA at ss_hot against 0.57 uA before.

## Start-up kick handed over many times

With CBPF at 8 pF and the long mirror, the start-up bench at ss_cold showed SU, the kick's gate, switching 16 times in the first 150 ns on the schematic. When the kick ends, VBP is still near VDD behind RBP and CBPF, and RBP's current into PG turns the loop off again. MS4 (4 um by 0.5 um, gate SU) now pulls VBP down with PG during the kick. SU then rises once and falls once at every corner on the extraction of all three cells (edges at 32 and 56 ns at ss_cold, 35 and 63 ns at ss_hot), and start-up takes 552 ns at ss_cold and 638 ns at ss_hot (`signoff sim signoff/hoop.toml startup` with SU written out, commit cfd42cb's circuit). RBP at 1.5 kohm without MS4 still switched eight times and was not kept.

## Bench nets made ports before the drawing

NR, the reference's node across RGM, is a port of the bias cell, and the bbamp already had its gate bias and both tail nodes as ports. The supply bench read the bbamp pair through device probes, which an extraction voids, so it now reads them through bench copies as the headroom bench does. On the schematic at ss_hot and LO 4.5 GHz over the row's 50 draws, the bbamp margin's smallest value moved from 140.37 to 140.71 mV and gain and supply rejection stayed within 0.001 dB (`signoff sim signoff/hoop.toml supply --corner ss_hot --schematic --at flo=4.5e9` before and after, working tree of commit 019b739). The headroom bench's margins without mismatch are the same with either kind of copy at all four corners to 0.01 mV. The model bench's decks gained only the NR connection and were not rerun for this change alone.

## Simulation time with the drawn bbamp and bias

With the bbamp and the bias block drawn, the CI run of commit cfd42cb took 74.9 minutes against 44.3 before. A supply run of the same draw (tt, LO 4.5 GHz, draw 1 of that run) was rerun by hand from its run folder with the bbamp and bias subcircuits taken from their extractions and from their schematics, side by side on the loaded machine: 43.2 s against 22.2 s of analysis time, at the same 1,743 time points and 6,125 against 6,083 Newton iterations. The run holds 525 transistor instances against 363, since Magic extracts one device a finger. Leaving out the 50 shorted dummies saved about 7 %, and the direct linear solver KLU did not help (28.9 s against 25.2 s). The time goes with the device count, so the count of fingers in the three cells is what CI time now hangs on.

## Supply bench: LO held as in use, and a settled gain

The supply bench held each LO pin for its .ac with a 1 mohm bypass across the 10 pF coupling capacitor, so at 20 MHz the pin sat on 50 ohm to AC ground. In use the pin sees the SoC's 10 pF and 50 ohm, about 800 ohm at 20 MHz, and VBLO's ripple reaches it through RLO. Each pin is now held by a DC source through a 1 H choke, cut (1 Tohm) for the transient and closed before the .ac. The DC levels are the same, and on the circuit of commit be99744 the supply gain at ss_hot_bcs, LO 4.5 GHz, no draws, read -12.13 dB where the bypass read -13.73 dB.

The bench also read the conversion gain over one IF period after 6 ns, which leaves the LO's start and the bbamp's input coupling unsettled. On 66 ns records at ss_hot_bcs, LO 4.5 GHz, with the RF tone started at 0, 90, 180 and 270 degrees (copies of the run folder, the records not kept), the window from 6 ns read +0.199, -0.077, -0.177 and +0.082 dB against the window from 46 ns (15.02 to 15.05 dB), and the window from 26 ns read +0.049, +0.030, -0.032 and +0.007 dB. The error swings with the window's start at the IF period, so 16 ns of settling is no better than 6 ns at some phases. An exponential fitted beside the tone, an RF amplitude ramp over one IF period and a half-amplitude start were tried on the same records and left errors of 0.1 to 0.3 dB. The transient now runs to 46 ns and reads from 26 ns, which costs about half again the time of a supply run (36.6 CPU s against 23.5 s at ss_hot_bcs, the machine shared). reltol 2e-3 and 4e-3 did not shorten it (37.7 and 47.1 s). On the mended circuit below at tt and ss_hot (LO 4.5 GHz, same four phases, records not kept), the window from 26 ns read within +0.028 and -0.021 dB of the window from 46 ns, where the window from 6 ns read up to +0.14 dB (ss_hot, 0 degrees) and -0.36 dB (ss_hot, 90 degrees).

## Supply rejection short at the crossings: the VBLO source in triode

With the LO held as in use, `signoff run signoff/crossings.toml` on the circuit of commit be99744 read psr_crossings at 27.22 dB at ss_hot_bcs and 29.91 dB at ss_cold_bcs (LO 4.5 GHz), and psr_crossings_draws at ff_hot_1v08 had no value (next section). A copy of the supply deck on the schematic at ss_hot_bcs, with zero-volt probes in the mixer's branches (not kept), split the on switch's current ripple with LOP held high, 0.28 mA per volt of VDD, into four terms of about the same size that partly cancel:

| path | mA/V |
|---|---|
| M3's gate, VBM following VDD at 0.035 V/V | 0.28 |
| M3's drain, node X following VDD at 0.18 V/V | 0.19 |
| the bleed's VSG, VBP following VDD at 0.977 | 0.25 |
| the bleed's VSD, M6 11 mV into triode | 0.13 |

Best-case resistors raise the constant-gm current by about a third, and the PMOS copies on VBP run at a vdsat of 0.26 V at ss_hot_bcs. MPM, the source of the VBLO and VBM branch, has only VDD less VBLO, 0.2 V, and sits 64 mV into triode there (29 mV at ss_cold_bcs), where it keeps 37 mV at ss_hot. In triode it passes VDD's ripple to VBLO at 0.29 V/V (0.07 to 0.10 V/V at the locked corners), which reaches M3's gate through VMD and VBM, and node X through RLO and the LO pins. Half of its gate charge then sits on VBLO, so VBP, which it shared with the bleed, no longer followed VDD. MPM can't be made saturated, because its vdsat is set by VBP's VSG, which the bleed shares.

Three attempts, each on the extraction at ss_hot_bcs with hand-edited copies of the run's netlist and the held-state .ac alone (not kept), against -12.13 dB of supply gain:

1. RBP from 3 to 10 kohm: -12.54 dB. VBP's residual fell only from 3.1 to 2.7 %, since MPM's gate charge on VBLO, not PG, set most of it.
2. An RC filter (2 kohm, 10 pF) between VBLO and the LO pins' resistors: -12.18 dB. The pins' ripple fell from 0.14 to 0.03 V/V, but the terms above cancel in part, and removing one alone moves the sum little. With the changes of the third attempt, the filter cost 3 to 5 dB at every corner, so it was dropped.
3. MPM's gate on a feed of its own from PG (RBPM, 3 kohm, new net VBPM) and RBF from 5 to 10 kohm: -20.2 dB, and -20.6, -21.1, -24.7, -20.0 and -29.2 dB at ss_cold_bcs, ff_hot_1v08, tt, ff_cold and ss_hot, against -12.48, -14.33, -17.03, -13.56 and -20.88 dB before. Kept.

VBP now carries the bleed and MPT alone. A capacitor on VBPM made no difference, so it has none, and RBPM keeps MPM's gate charge off PG. The DC operating point is unchanged. RBF with CBM now has a time constant of 100 ns, so VBM and node X settle later after the enable edge (start-up 558, 734, 696 and 424 ns at tt, ss_hot, ss_cold and ff_cold, `signoff sim signoff/hoop.toml startup` on the drawn bias change before the bbamp's below, against 458, 638, 552 and 382 ns). Drawn, with RBPM in the bank beside RBP, RBF moved to the outer column and VBPM a channel track of its own, the bias block passes DRC and LVS and measures 58,417 um2. `signoff run signoff/crossings.toml` on the working tree of this change then read psr_crossings at 36.01 dB (ss_hot_bcs, LO 4.5 GHz), psr_crossings_draws at 37.03 dB (ff_hot_1v08, draw 25) and gain_crossings at 15.01 dB. The CI run of commit 9678faf read the same three figures, and the psr row's worst draw at 40.80 dB (ff_cold) where the CI run of commit cfd42cb read 33.42 dB with the pins bypassed and an unsettled gain. In that run iip3_agreement rose from 0.81 to 1.20 dB at ss_hot, LO 4.5 GHz, while the model's intercept at ss_hot rose by 0.21 dB (to -11.32 dBm) and the two-tone transient's lowest there moved by 0.06 dB (to -12.30 dBm); which of the changes moved the model's block runs was not run apart. headroom_mismatch read 42.86 mV (draw 23) against 44.41 mV, and the reference's sigma over the psr row's draws at tt 1.02 % against 1.39 % with the reference unchanged, so the fixed seeds now fall on other values, the bias block holding one instance more.

## bbamp pair over mismatch draws at ff_hot_1v08

At ff_hot_1v08 the bbamp's loads drop 0.57 V, because the tails carry 0.33 mA against 0.23 mA at tt and RB1 (rsil) is at its hottest, and the pair kept 10.6 mV past vdsat without mismatch (headroom bench at that crossing). In 9 of the 50 draws of psr_crossings_draws the pair then left saturation with the LO held, down to -12.2 mV, and the supply post refused those runs. M9R, the replica of the tail that VBG stands on, went from 12 to 16 um, so that it runs deeper in triode and VBG and the tails' sources sit about 30 mV lower. The pair's margin at ff_hot_1v08 rose to 43.9 mV and the tails' fell from 96 to 73 mV there, to 67 mV at ss_hot_bcs and to at least 102 mV at the locked corners (headroom bench on hand-edited copies of the extraction). RBR at 7 kohm in place of 5.4 kohm gave the pair 64.6 mV but left the tails 52 mV at ss_hot_bcs, so it was not kept. Over the 50 draws at ff_hot_1v08 the pair now keeps at least 16.9 mV. The bbamp measures 14,968 um2.

