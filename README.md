# HOOP

HOOP is the wake-up receiver front end of a UWB asset-tag chip in IHP SG13G2. It takes a 50 ohm antenna signal anywhere in 3.1 to 4.8 GHz and delivers a differential baseband with at least 14 dB of conversion gain, from one 1.2 V supply (1.08 to 1.32 V, -40 to 105 C) that the tag's switching logic shares. It ports a published 0.18 um CMOS UWB front end to the kit's sg13_lv devices. The chain is a two-stage LNA with resistive shunt feedback and inductive source degeneration, a single-balanced active mixer with a cascoded PMOS bleed, a degenerated differential baseband stage and a bias mirror fed by a reference current.

The LNA and the mixer are drawn as one core, `rf_core`, and the bbamp and the bias block as cells of their own, all in Magic. Each cell passes DRC and LVS, and every figure below comes from the extraction of all three (capacitance only), with the 150 fF pads and the lumped inductors around them.

```
          pad      Lg1        +----------------------- lna -----------------------+
 RFIN ---||---+---LLL--- RFI -| CIN  M1 (RF1, RD1 + PMOS assist, Ls1)  Lg2  M2 (RF2, RLD)|-- OUT --+
        150 fF                +------------ PMOS header (ENB), rail decoupling ------+         |
                                                                                             |
        +------------------------------ mixer ------------------------------------+         |
 LOP ---| RLO to VBLO   CC/RB -> M3 (RS) -> node X -> switches M4/M5 -> RL, CIF   |<--------+
 LON ---| RLO to VBLO   cascoded bleed M6/M6C into node X, gates decoupled to VDD |
        +----------------------------- IFP / IFN ---------------------------------+
                                    |
        +--- bbamp: AC coupled, degenerated NMOS pair, rsil loads --+--> BBP, BBN (1 pF each)
        +--- bias: IREF mirrors, EN logic, replicas ------+<-- IREF, EN
```

## Results

<!-- results table: written by tools/results_table.py -->

Figures from the extraction of rf_core, bbamp and bias (capacitance only), the CI run of commit 9678faf (`.ci/run` on a clean clone, 2026-12-25). Each cell is the worst over the LO frequencies and mismatch draws of that corner. A dash is a corner where the row does not apply.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| s11 | at most -8 dB | -13.51 | -11.72 | -13.44 | -13.65 | met |
| s11_stretch | at most -10 dB | -13.51 | -11.72 | -13.44 | -13.65 | stretch, met |
| gain | at least 14 dB | 19.71 | 16.57 | 18.82 | 19.98 | met |
| gain_typical | at least 14 dB | 19.71 | - | - | - | met |
| nf | at most 5.5 dB | 3.957 | 4.831 | 3.245 | 3.375 | met |
| nf_stretch | at most 4 dB | 3.957 | - | - | - | stretch, met |
| psr | at least 30 dB | 44.63 | 44.45 | 42.96 | 40.8 | met |
| iip3 | at least -16 dBm | -12.39 | -11.32 | -14.93 | -12.35 | met |
| power | at most 16 mW | 15.12 | - | - | - | met |
| model_gain | at most 1 dB | 0.0501 | 0.03147 | 0.0588 | 0.1621 | met |
| stability | at least 1 | 5.719 | 5.679 | 5.445 | 6.449 | met |
| startup | at most 1000 ns | 558 | 734 | 696 | 424 | met |
| iip3_twotone | at least -16 dBm | -13.11 | -12.3 | -15.48 | -12.61 | met |
| headroom | at least 0 mV | 63.3 | 53.5 | 50.92 | 74.9 | met |
| headroom_mismatch | at least 0 mV | - | - | 42.86 | - | met |
| iip3_agreement | at most 1.5 dB | 0.8257 | 1.196 | 0.7229 | 0.2651 | met |

<!-- end of results table -->

`signoff run signoff/hoop.toml` ended SIGNOFF PASS in that run, and so did `signoff/rf_core.toml`, which checks the three drawn cells and judges the core's S11 row on their extraction (-11.72 dB at ss_hot), and `signoff/crossings.toml`. Its rows hold conversion gain and supply rejection at the three crossings where they ran shortest, LO 4.5 GHz being the worst of the three LO frequencies in each:

| row | ss_hot_bcs | ss_cold_bcs | ff_hot_1v08 | limit |
|---|---|---|---|---|
| gain_crossings | 15.01 dB | 17.34 dB | 16.78 dB | at least 14 dB |
| psr_crossings, no draws | 36.01 dB | 38.94 dB | - | at least 30 dB |
| psr_crossings_draws, worst of 50 draws | - | - | 37.03 dB (draw 25) | at least 30 dB |

The planted faults were all caught: the VBL diode entered ten times too long failed the power row (27.88 mW at tt), the bbamp's tails entered ten times too long failed the model's intercept row (-16.79 dBm at ss_cold), and M5's gate straps failed LVS.

The iip3, model_gain and iip3_agreement rows come from the model (`python -m hoop.modelbench`), whose block parameters are simulated on the same extraction at the same corner. The model's intercept lies within 1.20 dB of the two-tone transient at every corner (0.81 dB before the bias and bbamp changes of commit ec28ae6, doc/design_notes.md), and its conversion gain within 0.17 dB of the transistors'. The same runs print, from the model bench's log of the CI run of commit 9678faf:

- the layout's gain loss, LNA and mixer on the schematic against the extraction: 2.50 to 3.94 dB over the corners and LO frequencies;
- the front end's noise figure as an estimate, Friis over .noise of each block with the mixer held in each LO state: 9.5 to 16.0 dB.

The baseband offset over 50 draws at LO 4 GHz, untrimmed, comes from doc/offset.md, written by `make offset` outside CI at commit 1d274da on the extraction of all three cells, before the bias and bbamp changes of commit ec28ae6, and not rerun since: mean -0.60 mV and sigma 6.09 mV at tt, mean -0.58 mV and sigma 5.90 mV at ss_hot. At the IF, before the AC-coupled bbamp, the offset without mismatch is -1.00 mV at both corners, beside a sigma over the draws of 1.85 and 1.66 mV. The switching pair, strapped alternately in two rows, no longer adds the 4.3 mV of the earlier drawing.

Supply rejection holds at every corner over its 600 runs (50 draws, three LO frequencies, four corners), worst 40.80 dB at ff_cold (draw 1, LO 4.5 GHz) against 30 dB. The supply bench holds each LO pin at its level through a choke, so that at 20 MHz the pin keeps the SoC's 10 pF and 50 ohm, and subtracts the gain read after 26 ns of settling. The headroom row reads M3's running margin at 63.3, 53.5, 50.9 and 74.9 mV past vdsat at tt, ss_hot, ss_cold and ff_cold, within the 50 mV budget at every corner. Over 50 draws at ss_cold (row headroom_mismatch) the smallest margin of any device is M3's, 42.86 mV (draw 23), against the row's 0 mV and a budget of 40 mV. With the LO held, the smallest margin is 50.9 mV at ss_hot, and node X follows VDD at 0.089 V/V at ss_hot and 0.068 V/V at ss_cold (headroom bench, whose held pins sit on 50 ohm to AC ground, so the ripple that RLO brings to the pins is left out). Power is a row at tt alone, 15.12 mW.

The bias block's constant-gm reference is sized for matching: its pair and PMOS mirror are 1.4 um long, its resistor RGM is rsil, whose temperature coefficient holds M3's current over temperature as the short pair did, and VBM and VBLO come from one replica branch. The branch's PMOS source MPM has a gate feed of its own from the reference (RBPM), because at 1.08 V with best-case resistors it leaves saturation and would otherwise carry VDD's ripple onto the bleed's gate, and RBF, which filters VBM, is 10 kohm (doc/design_notes.md). The three aims for it, from the same run, are met:

| aim | figure | from |
|---|---|---|
| reference current's sigma under 2 % over 50 draws at tt | 1.02 % (104.65 mV across RGM, sigma 1.06 mV) | supply bench, `reference_mv` over the psr row's draws at tt, LO 4.5 GHz |
| conversion gain's sigma under 0.25 dB over the supply row's draws at tt, LO 4.5 GHz | 0.218 dB | supply bench, `gain_db` over the same draws |
| M3's margin at least 40 mV in the worst of 50 draws at ss_cold | 42.86 mV | row headroom_mismatch |

Over the supply row's 50 draws at LO 4.5 GHz, the settled conversion gain spreads from 19.46 to 20.42 dB at tt (sigma 0.218 dB), 16.30 to 17.37 dB at ss_hot (0.242 dB), 18.35 to 19.67 dB at ss_cold (0.309 dB) and 19.79 to 20.68 dB at ff_cold (0.201 dB). These come from the supply bench's `gain_db` of each draw in that run, read from its run folders. The spread over the draws was 0.91 dB of sigma at tt before the reference was matched. Across the four corners and the three crossings, gain at LO 4.5 GHz spreads 4.97 dB, from 15.01 dB at ss_hot_bcs to 19.98 dB at ff_cold (tt 19.71 dB), against a budget of 6 dB. The bias block takes a current that grows with VDD from the IREF diode, so the LNA assists fall as each stage's load resistor passes more with VDD. The stage currents still move with the supply, further at the slow and fast corners than at tt.

The noise figure of the extraction stands beside the schematic's below, worst over the band. The schematic figures come from `signoff sim signoff/hoop.toml noise --schematic` on the circuit of commit cfd42cb.

| corner | schematic | extraction |
|---|---|---|
| tt | 3.74 dB | 3.96 dB |
| ss_hot | 4.55 dB | 4.83 dB |
| ss_cold | 3.07 dB | 3.25 dB |
| ff_cold | 3.16 dB | 3.38 dB |

The level above the three cells, `hoop_rx`, stays hand-written SPICE, and no layout places them together yet.

| cell | size | area | holds |
|---|---|---|---|
| rf_core | 178.2 by 214.0 um | 38,138 um2 | from left to right, the LNA's capacitors, one column of devices with the LNA at the bottom and the mixer above it, the channel of Metal4 tracks (one net each, with the port labels) and the mixer's capacitors |
| bbamp | 117.2 by 127.7 um | 14,968 um2 | the input pair as a cross-quad and the tails in common centroid between dummies, the rsil loads as four units each in series, interleaved in one ringed array, and the input capacitors |
| bias | 265.0 by 220.5 um | 58,417 um2 | the reference's pair and its PMOS mirror in common-centroid rows with dummies, the replica branch's M3D in a row of its own between dummies, the IREF mirror and its compensation between dummies, a bank of long resistors, and the decoupling capacitors, which set most of the area |

The DC devices are drawn in few fingers of at most 10 um, because Magic extracts one device a finger and the simulation time goes with the device count (doc/design_notes.md). `make layout` writes each GDS into build/layout, and `tools/layout_png.py` draws the pictures. The crossings of the supply and temperature ranges, run outside CI on the extraction of all three cells by `make crossings` at commit ec28ae6 (the circuit of the CI run above), are in doc/crossings.md, and all 60 values of binding rows meet their limits there, supply rejection without draws included (at least 36.01 dB, at ss_hot_bcs).

<p>
<img src="doc/plots/rf_core.png" width="32%"> <img src="doc/plots/bbamp.png" width="24%"> <img src="doc/plots/bias.png" width="36%">
</p>

<p>
<img src="doc/plots/s11.png" width="32%"> <img src="doc/plots/nf.png" width="32%"> <img src="doc/plots/startup.png" width="32%">
</p>

The plots are written by `tools/plots.py` from the same run.

The datasheet for the SoC team, with its porting note from the 0.18 um original, is [doc/datasheet.md](doc/datasheet.md), and `make datasheet` rewrites its tables and plots from a sign-off run.

## Pins

| pin | direction | normal operation | EN low |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 12.5 mA at tt (convgain operating point) | leakage only, 145 nA at tt and 0.91 uA at ss_hot |
| RFIN | in | 50 ohm source, DC blocked on chip, 150 fF pad | 0 V, held by the source |
| LOP, LON | in | 0.6 V peak differential sine, self-biased to VBLO (0.848 V at tt) through RLO = 1.5 kohm each, so the LO must be AC coupled, with at most 22 pF per pin | pulled to 0 V through RLO |
| BBP, BBN | out | differential baseband, about 0.80 V common mode at tt (0.64 V at ss_hot), 1 pF load each | at VDD through the loads |
| IREF | in | 50 uA into the pin. It sets the LNA's stage currents, which move by more than IREF does, so an error of the SoC's reference reaches the LNA's current enlarged. The mixer and bbamp run from the bias block's constant-gm reference. | the current is sunk to VSS (about 17 mV) |
| EN | in | CMOS level in the VDD domain, high runs the front end | low powers every block down |

The figures in this table come from the extraction of all three cells, from the operating points that the convgain bench (EN high) and the startup bench (EN low) print, in the CI run of commit 9678faf at tt and ss_hot. The EN-low leakage at ss_hot was 330 nA in the CI run of commit 5f96022 and rose as the bias block's mirrors were widened for matching (doc/design_notes.md). The start-up figure holds with 22 pF of LO coupling per pin. The pins charge through RLO after EN rises, so a larger capacitor lengthens the start-up.

## What is not checked here

- The substrate-tie distance (LU.b) and the wide-line spacing rules (M1.e and the like) are rules of the kit's KLayout deck, which the drc check of `signoff run signoff/rf_core.toml` runs on the drawn core. The project writes no copy of a check that signoff makes, so it has no script of its own for them (`kit_rule_scripts` in `signoff/pending`).
- The kit draws each transistor instance's threshold, length and width apart, and Magic extracts one device a finger, so on the extraction a device of many fingers takes as many draws, while the schematic takes one. The mismatch figures above come from the extraction.
- The inductors are lumped models with a Q of 10 outside the core, and the pads are 150 fF capacitors. There are no ESD devices on the pins.
- ngspice has no periodic noise analysis and its devices are silent in transient, so only the LNA's noise figure is simulated (.noise at OUT). The front end's noise figure is an estimate of the model bench, Friis over .noise of each block with the mixer held in each LO state.
- The baseband offset over 50 mismatch draws at tt and ss_hot (LO 4 GHz) has no limit, and a goal of the sign-off can only bound the figure of a row, so CI does not run it. `make offset` runs it outside CI and writes doc/offset.md, with the offset without mismatch and the model's self-mixing share beside it.
- The specification has no synthesised logic (enable is one inverter inside the bias block), so there is no logic bench, reset test, flow or logic fault.

## Getting started

The project needs the `signoff` command (the project's sign-off, read `signoff help`), ngspice, xschem, Magic, netgen, KLayout with a Python that has its `klayout` module in `PYTHON_EXE`, GNU make, Python 3 with venv, and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything still failing is on the pending list.

The main job, the conversion-gain bench at the typical corner on the extracted core (it makes the venv, the netlists and the layout first):

    make convgain

The tests of the measurement code:

    make test

CI runs `.ci/run`, which checks for the tools, builds everything from source (the layout included), runs the tests, then `signoff run` whole on each configuration in `signoff/` (`hoop.toml` for every row of the specification, `crossings.toml` for conversion gain and supply rejection at the three crossings where they ran shortest, `rf_core.toml` for the three drawn cells' DRC and LVS and the core's own S11 row), and prints `signoff/pending`. `make crossings` and `make offset` run outside CI and write `doc/crossings.md` and `doc/offset.md`.

## Layout of the repository

| path | contents |
|---|---|
| `design/lna.sch`, `mixer.sch`, `bbamp.sch`, `bias.sch` | xschem leaf schematics, drawn by hand, with the reason for each size and the typical operating point beside the devices |
| `design/hoop_rx.spice` | hand-written top level with the pads and the lumped inductors (Q = 10 at 4 GHz) |
| `design/rf_core.spice` | hand-written level of the drawn core, which places `lna` and `mixer` |
| `layout/rf_core.tcl`, `bbamp.tcl`, `bias.tcl` | Magic scripts that draw each cell from the kit's generators (`make layout`) |
| `layout/draw.tcl`, `layout/extblock.py` | the drawing procedures the three scripts share, and the EXTBlock fix of each GDS |
| `benches/*.sp` | ngspice decks, one for each bench of `signoff/hoop.toml` with a deck; `benches/copies.sp` holds the bench copies of devices that the headroom and supply benches read margins from |
| `benches/model/*.sp` | the model bench's decks: each block alone, the whole chain's conversion-gain and two-tone transients, noise and supply paths; and the offset bench's draw |
| `hoop/` | measurement code, the benches' post scripts (`python -m hoop.post BENCH`) |
| `hoop/model.py`, `hoop/modelbench/` | the model's equations, and the model bench that runs the block decks and prints the model beside the transistors (`python -m hoop.modelbench`) |
| `tests/` | pytest cases; `tests/faults/` holds the planted faults (the VBL diode's length and the bbamp's tail length in the circuits and their layout tables, M5's gate straps in the layout) |
| `tools/` | bench times, plots, the results table above, the datasheet's tables and the layout picture |
| `crossings/crossings.toml` | the crossing corners, run outside CI by `make crossings`, which writes `doc/crossings.md` |
| `sweeps/offset.toml` | the offset bench over 50 mismatch draws, run outside CI by `make offset`, which writes `doc/offset.md` |
| `doc/schematics/CELL.svg` | pictures of the four leaf schematics for the datasheet, generated by `make schematics` and committed |
| `doc/design_review.rst`, `doc/design_notes.md` | review of the plan, and each design failure met with its fix |

## Benches

| bench | what it runs | figure |
|---|---|---|
| match | .ac of the whole front end, LO pins at their bias | S11 worst over 3.1 to 4.8 GHz |
| stability | .ac of the drawn core as a two-port from RFIN to OUT, the mixer attached, port 2 through a bench DC block, operating point compared with the whole front end | Rollett K, mu, delta over 0.1 to 20 GHz |
| noise | .noise at the LNA output with the mixer attached, noiseless 50 ohm source, F referred to 290 K | NF worst over the band |
| convgain | transient with RF at flo + 50 MHz, coherent fit of the IF tone over one IF period beside the decaying offset of LO self-mixing; stage currents from resistor drops | conversion gain |
| supply | convgain transient (15 ps step at reltol 1e-3, one IF period after 26 ns of settling), then .ac from VDD at 20 MHz with the LO held in each state, each LO pin held by a DC feed through a 1 H choke so that it keeps its 10 pF and 50 ohm; fails a run where a bbamp input device, read through its bench copy, leaves saturation | supply rejection, and the reference's drop across RGM |
| headroom | operating points of the whole front end with the LO at its bias and held in each state, beside bench copies of M3, the switches, the bleed and its cascode and the bbamp's pair and tails, each without mismatch of its own and carrying its device's current at the device's gate voltage and vds; .ac from VDD at 20 MHz in each held state | margins over vdsat, the reference's drop across RGM, node X's response to VDD; also over 50 draws at ss_cold for `headroom_mismatch` |
| model | command bench (`python3 -m hoop.modelbench`): each block alone (the LNA from the pin to OUT and the mixer from OUT to IFP-IFN on the extracted core, the bbamp on its schematic), small-signal gains and single-tone sweeps with a polynomial fit, then the model; without an LO frequency, the LNA and the mixer at each of the three and one bbamp sweep at the mixer's IF common mode, which is the same at each; at an LO frequency, beside it the chain's conversion-gain transient and the two-tone transient of `benches/model/twotone.sp` (tones at flo + 50 and flo + 70 MHz, -40 dBm each, 360 ns at a 10 ps step and reltol 1e-3, read over 100 ns from 260 ns and checked against the window from 210 ns) | model gain and its error, model intercept (lowest of the three LO frequencies) and its error against the two-tone transient, the two-tone intercept, layout gain loss, noise figure estimate, supply coupling |
| offset | outside CI, in `sweeps/offset.toml` (`make offset`): command bench (`python3 -m hoop.modelbench.offset`) at tt and ss_hot with the LO at 4 GHz, 50 fixed-seed mismatch draws, each an operating point for the baseband and a 5 ns transient with the LO running for the IF, beside the mixer running in the chain without mismatch | baseband and IF offset, mean and sigma, the IF offset without mismatch and the model's self-mixing share, in doc/offset.md; no row |
| power | transient with the LO running, power averaged over whole LO periods | power |
| startup | EN edge of 100 ps from the EN-low operating point, LO and RF undriven with the LO pins discharged through 22 pF, then a 500 ns supply ramp with EN high, its settling counted from the ramp's end | settling time, residual ripple at D1 and OUT |

Run times from the same CI run on 8 cores, printed by `tools/bench_times.py` (wall time of one run, from its deck or command to the end of its log, with the other runs sharing the cores). `.ci/run` took 86.8 minutes (5210 s) on the clean clone with an empty HOME: `signoff run signoff/crossings.toml` 834 s, `signoff/hoop.toml` 4312 s, of which the faults 502 s, and `signoff/rf_core.toml` 13 s. The build and the tests took the rest. That is over the 74.9 minutes of the run before (commit cfd42cb) and over the 30 minutes that CI aims at (`ci_time` in `signoff/pending`).

| bench | runs | median s | longest s | sum s |
|---|---|---|---|---|
| convgain (hoop) | 12 | 79.3 | 81.8 | 954 |
| convgain (crossings) | 9 | 107.6 | 111.6 | 967 |
| headroom | 54 | 9.1 | 11.5 | 489 |
| match (hoop) | 4 | 1.6 | 2.0 | 7 |
| match (rf_core) | 4 | 2.1 | 2.2 | 8 |
| model | 16 | 523.8 | 589.4 | 8278 |
| noise | 4 | 1.5 | 1.9 | 6 |
| power | 1 | 41.6 | 41.6 | 42 |
| stability | 4 | 3.9 | 5.6 | 17 |
| startup | 4 | 136.5 | 138.5 | 538 |
| supply (hoop) | 600 | 33.3 | 64.7 | 20057 |
| supply (crossings) | 156 | 34.3 | 53.8 | 5537 |

The count: the runs sum to 36,900 s, which on 8 cores is 77 minutes before the build, the tests and the faults (29,538 s in the CI run of commit cfd42cb). The supply bench is the largest item, 756 runs of about 33 s (25,594 s, 53 minutes on 8 cores). Its transient runs to 46 ns so that the gain is read settled, which makes each run about two fifths longer than at 26 ns, and the crossings' rows psr_crossings and psr_crossings_draws add 156 runs (6 without draws and 150 at ff_hot_1v08). The model bench is 16 runs of about 9 minutes (8,278 s). Both take their time from the drawn bbamp and bias, extracted one device a finger, which take a supply run from 363 to 525 transistor instances; each transient's time goes with the device count (doc/design_notes.md). The run times differ between CI runs on the shared machine: the model's runs took 669 s a run in the CI run of commit cfd42cb and 524 s in this one, with the same decks. Every step and record length is the one its recorded convergence check chose. The faults rerun the power row (one run) and the model's intercept row (four runs without an LO frequency), 502 s of wall time after the spec runs. A second `.ci/run` on a clean clone of commit 28604e2, which changes only documents and deck comments after commit 9678faf, gave the same figures on the same machine but took 109.4 minutes (6565 s), its supply runs 43.4 s at the median against 33.3 s, so the spread of run times alone brings CI within 11 minutes of the hard limit of 120. On a machine half as fast the run would take about 175 to 220 minutes, so the count is open in `signoff/pending` until the device count falls.

