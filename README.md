# HOOP

HOOP is the wake-up receiver front end of a UWB asset-tag chip in IHP SG13G2. It takes a 50 ohm antenna signal anywhere in 3.1 to 4.8 GHz and delivers a differential baseband with at least 14 dB of conversion gain, from one 1.2 V supply (1.08 to 1.32 V, -40 to 105 C) that the tag's switching logic shares. It ports a published 0.18 um CMOS UWB front end to the kit's sg13_lv devices. The chain is a two-stage LNA with resistive shunt feedback and inductive source degeneration, a single-balanced active mixer with a cascoded PMOS bleed, a degenerated differential baseband stage and a bias mirror fed by a reference current.

The LNA and the mixer are drawn as one core, `rf_core`, in Magic. It passes DRC and LVS, and every figure below comes from its extraction (capacitance only) with the bbamp and bias schematics, the 150 fF pads and the lumped inductors around it.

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

Figures from the extracted rf_core (capacitance only) with the bbamp and bias schematics, `.ci/run` on a clean clone of commit db26fe5, 2026-12-24 (SIGNOFF OPEN). Each cell is the worst over the LO frequencies and mismatch draws of that corner. A dash is a corner where the row does not apply.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| s11 | at most -8 dB | -13.83 | -11.16 | -12.71 | -16.89 | met |
| s11_stretch | at most -10 dB | -13.83 | -11.16 | -12.71 | -16.89 | stretch, met |
| gain | at least 14 dB | 17.23 | 16 | 17.63 | 16.52 | met |
| gain_typical | at least 14 dB | 17.23 | - | - | - | met |
| nf | at most 5.5 dB | 3.897 | 5.047 | 3.405 | 3.054 | met |
| nf_stretch | at most 4 dB | 3.897 | - | - | - | stretch, met |
| psr | at least 30 dB | 34.85 | **28.86** (unmet) | 35.67 | 41.28 | open, in signoff/pending |
| iip3 | at least -16 dBm | -12.44 | -11.23 | -13.74 | -12.95 | met |
| power | at most 16 mW | 15.46 | - | - | - | met |
| model_gain | at most 1 dB | 0.08187 | 0.07808 | 0.06229 | 0.1495 | met |
| stability | at least 1 | 5.688 | 5.853 | 5.618 | 5.675 | met |
| startup | at most 1000 ns | 610 | 742 | 752 | 586 | met |
| iip3_twotone | at least -16 dBm | -12.46 | -11.63 | -13.86 | -12.9 | met |
| iip3_agreement | at most 1.5 dB | 0.801 | 0.92 | 0.8636 | 0.6275 | met |

<!-- end of results table -->

The iip3, model_gain and iip3_agreement rows come from the model (`python -m hoop.modelbench`), whose block parameters are simulated on the same extraction at the same corner. The model's intercept is the lowest of the three LO frequencies, always 3.5 GHz in this run. It lies within 0.42 dB of the two-tone transient at 3.5 and 4 GHz and reads 0.63 to 0.92 dB high at 4.5 GHz, where the mixer is not a cubic near its clipping level (doc/design_notes.md). The model's conversion gain lies within 0.15 dB of the transistors' at every corner and LO frequency. The same runs print the layout's gain loss (3.2 to 3.8 dB, LNA and mixer on the schematic against the extraction), the front end's noise figure as an estimate (7.7 to 13.2 dB by Friis over .noise of each block, the mixer held in each LO state) and the baseband offset over 50 draws at tt (mean 0.20 mV, sigma 3.64 mV) and ss_hot, untrimmed. Supply rejection misses its row at ss_hot: 14 of the 600 runs (50 draws, three LO frequencies, four corners) read below 30 dB, the worst 28.86 dB. It stays in `signoff/pending` with its three recorded attempts (doc/design_notes.md). Power is a row at tt alone.

The noise figure of the extracted core stands beside the schematic's below, worst over the band. The schematic figures come from `signoff sim signoff/hoop.toml noise --corner C --schematic` at commit 291f8ab, whose circuit is the one of the CI run.

| corner | schematic | extracted core |
|---|---|---|
| tt | 3.69 dB | 3.90 dB |
| ss_hot | 4.72 dB | 5.05 dB |
| ss_cold | 3.20 dB | 3.41 dB |
| ff_cold | 2.93 dB | 3.05 dB |

The drawn core is 178.2 by 197.1 um (35,100 um2). From left to right it holds the LNA's capacitors, one column of devices with the LNA at the bottom and the mixer above it, the channel of Metal4 tracks (one net each, with the port labels) and the mixer's capacitors. `make layout` writes its GDS into build/layout, and `tools/layout_png.py` draws the picture. The crossings of the supply and temperature ranges, run outside CI on the extracted core, are in doc/crossings.md. They meet every row except conversion gain with best-case resistors (down to 11.5 dB at ss_hot_bcs), which is listed in `signoff/pending`.

<p>
<img src="doc/plots/rf_core.png" width="40%">
</p>

<p>
<img src="doc/plots/s11.png" width="32%"> <img src="doc/plots/nf.png" width="32%"> <img src="doc/plots/startup.png" width="32%">
</p>

The plots are written by `tools/plots.py` from the same run.

The datasheet for the SoC team, with its porting note from the 0.18 um original, is [doc/datasheet.md](doc/datasheet.md), and `make datasheet` rewrites its tables and plots from a sign-off run.

## Pins

| pin | direction | normal operation | EN low |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 12.8 mA at tt (convgain operating point) | leakage only, 34 nA at tt and 222 nA at ss_hot |
| RFIN | in | 50 ohm source, DC blocked on chip, 150 fF pad | 0 V, held by the source |
| LOP, LON | in | 0.6 V peak differential sine, self-biased to VBLO (1.10 V at tt) through RLO = 2 kohm each, so the LO must be AC coupled, with at most 22 pF per pin | pulled to 0 V through RLO |
| BBP, BBN | out | differential baseband, about 0.95 V common mode at tt, 1 pF load each | at VDD through the loads |
| IREF | in | 50 uA into the pin | the current is sunk to VSS (about 17 mV) |
| EN | in | CMOS level in the VDD domain, high runs the front end | low powers every block down |

The figures in this table come from the extracted core, from the operating points that the convgain bench (EN high) and the startup bench (EN low) print, in `signoff sim` runs at tt and ss_hot of the design of the CI run above. The start-up figure holds with 22 pF of LO coupling per pin. The pins charge through RLO after EN rises, so a larger capacitor lengthens the start-up.

## What is not checked here

- The substrate-tie distance (LU.b) and the wide-line spacing rules (M1.e and the like) are rules of the kit's KLayout deck, which the drc check of `signoff run signoff/rf_core.toml` runs on the drawn core. The project writes no copy of a check that signoff makes, so it has no script of its own for them (`kit_rule_scripts` in `signoff/pending`).
- The bbamp and the bias block are not drawn. Their schematics are simulated, with no wiring capacitance.
- The inductors are lumped models with a Q of 10 outside the core, and the pads are 150 fF capacitors. There are no ESD devices on the pins.
- ngspice has no periodic noise analysis and its devices are silent in transient, so only the LNA's noise figure is simulated (.noise at OUT). The front end's noise figure is an estimate of the model bench, Friis over .noise of each block with the mixer held in each LO state.
- The baseband offset over 50 mismatch draws at tt and ss_hot (LO 4 GHz) has no limit. The model bench prints it with the model's self-mixing share, but it is not a recorded goal of the sign-off, because a goal can only bound the figure of a row (`offset_goal` in `signoff/pending`).
- The specification has no synthesised logic (enable is one inverter inside the bias block), so there is no logic bench, reset test, flow or logic fault.

## Getting started

The project needs the `signoff` command (the project's sign-off, read `signoff help`), ngspice, xschem, Magic, netgen, KLayout with a Python that has its `klayout` module in `PYTHON_EXE`, GNU make, Python 3 with venv, and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything still failing is on the pending list.

The main job, the conversion-gain bench at the typical corner on the extracted core (it makes the venv, the netlists and the layout first):

    make convgain

The tests of the measurement code:

    make test

CI runs `.ci/run`, which checks for the tools, builds everything from source (the layout included), runs the tests, then `signoff run` whole on each configuration in `signoff/` (`hoop.toml` for every row of the specification, `rf_core.toml` for the drawn core's DRC, LVS and its own S11 row), and prints `signoff/pending`. `make crossings` runs outside CI and writes `doc/crossings.md`.

## Layout of the repository

| path | contents |
|---|---|
| `design/lna.sch`, `mixer.sch`, `bbamp.sch`, `bias.sch` | xschem leaf schematics, drawn by hand, with the reason for each size and the typical operating point beside the devices |
| `design/hoop_rx.spice` | hand-written top level with the pads and the lumped inductors (Q = 10 at 4 GHz) |
| `design/rf_core.spice` | hand-written level of the drawn core, which places `lna` and `mixer` |
| `layout/rf_core.tcl`, `layout/extblock.py` | Magic script that draws `rf_core` from the kit's generators, and the EXTBlock fix of its GDS (`make layout`) |
| `benches/*.sp` | ngspice decks, one for each bench of `signoff/hoop.toml` with a deck |
| `benches/model/*.sp` | the model bench's decks: each block alone, the whole chain's conversion-gain and two-tone transients, noise, supply paths and the offset draw |
| `hoop/` | measurement code, the benches' post scripts (`python -m hoop.post BENCH`) |
| `hoop/model.py`, `hoop/modelbench/` | the model's equations, and the model bench that runs the block decks and prints the model beside the transistors (`python -m hoop.modelbench`) |
| `tests/` | pytest cases; `tests/faults/` holds the planted faults (MA1's width and the bbamp's tail width in the circuits, M5's gate straps in the layout) |
| `tools/` | bench times, plots, the results table above, the datasheet's tables and the layout picture |
| `crossings/crossings.toml` | the crossing corners, run outside CI by `make crossings`, which writes `doc/crossings.md` |
| `doc/schematics/CELL.svg` | pictures of the four leaf schematics for the datasheet, generated by `make schematics` and committed |
| `doc/design_review.rst`, `doc/design_notes.md` | review of the plan, and each design failure met with its fix |

## Benches

| bench | what it runs | figure |
|---|---|---|
| match | .ac of the whole front end, LO pins at their bias | S11 worst over 3.1 to 4.8 GHz |
| stability | .ac of the drawn core as a two-port from RFIN to OUT, the mixer attached, port 2 through a bench DC block, operating point compared with the whole front end | Rollett K, mu, delta over 0.1 to 20 GHz |
| noise | .noise at the LNA output with the mixer attached, noiseless 50 ohm source, F referred to 290 K | NF worst over the band |
| convgain | transient with RF at flo + 50 MHz, coherent fit of the IF tone over one IF period beside the decaying offset of LO self-mixing; stage currents from resistor drops | conversion gain |
| supply | convgain transient, then .ac from VDD at 20 MHz with the LO held in each state; fails a run where a bbamp input device leaves saturation | supply rejection |
| model | command bench (`python3 -m hoop.modelbench`): each block alone (the LNA from the pin to OUT and the mixer from OUT to IFP-IFN on the extracted core, the bbamp on its schematic), small-signal gains and single-tone sweeps with a polynomial fit, then the model; beside it the chain's conversion-gain transient and the two-tone transient of `benches/model/twotone.sp` (tones at flo + 50 and flo + 70 MHz, -40 dBm each, 100 ns from 260 ns, checked against the window from 210 ns) | model gain and its error, model intercept (lowest of the three LO frequencies) and its error against the two-tone transient, the two-tone intercept, layout gain loss, noise figure estimate, offset, supply coupling |
| power | transient with the LO running, power averaged over whole LO periods | power |
| startup | EN edge of 100 ps from the EN-low operating point, LO and RF undriven with the LO pins discharged through 22 pF, then a supply ramp with EN high | settling time, residual ripple at D1 and OUT |

Run times from the same CI run on 8 cores, printed by `tools/bench_times.py` (wall time of one run, from its deck or command to the end of its log, with the other runs sharing the cores). The whole `signoff run signoff/hoop.toml` took 4576 s and `.ci/run` 77 minutes, over the 30 minutes that CI aims at, because the extracted core simulates finger by finger, the supply row is 600 runs and the model bench runs the two-tone transient of the whole chain at every corner and LO frequency. The faults took 502 s of it, and both circuit faults and the layout fault were caught.

| bench | runs | median s | longest s | sum s |
|---|---|---|---|---|
| convgain | 12 | 76.3 | 95.1 | 951 |
| match | 4 | 1.9 | 2.4 | 8 |
| model | 16 | 663.8 | 1087.1 | 10650 |
| noise | 4 | 1.6 | 1.9 | 6 |
| power | 1 | 32.4 | 32.4 | 32 |
| stability | 4 | 3.6 | 6.6 | 16 |
| startup | 4 | 285.7 | 295.2 | 1146 |
| supply | 600 | 27.8 | 55.2 | 17272 |

The supply deck runs at a 10 ps step and the start-up deck at 50 ps to keep that time down (doc/design_notes.md). The planted power fault reruns the single-run power row, the planted bbamp fault reruns the model's intercept row (the model bench's runs without an LO frequency, which hold no transient of the whole chain), and the planted layout fault is caught by LVS.

