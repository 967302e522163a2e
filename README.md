# HOOP

HOOP is the wake-up receiver front end of a UWB asset-tag chip in IHP SG13G2. It takes a 50 ohm antenna signal anywhere in 3.1 to 4.8 GHz and delivers a differential baseband with at least 14 dB of conversion gain, from one 1.2 V supply (1.08 to 1.32 V, -40 to 105 C) that the tag's switching logic shares. It ports a published 0.18 um CMOS UWB front end to the kit's sg13_lv devices. The chain is a two-stage LNA with resistive shunt feedback and inductive source degeneration, a single-balanced active mixer with a cascoded PMOS bleed, a degenerated differential baseband stage and a bias mirror fed by a reference current.

The LNA and the mixer are drawn as one core, `rf_core` (below), which passes DRC and LVS. The figures below still come from the schematic, from the CI run named under the table.

```
          pad      Lg1        +----------------------- lna -----------------------+
 RFIN ---||---+---LLL--- RFI -| CIN  M1 (RF1, RD1 + PMOS assist, Ls1)  Lg2  M2 (RF2)|-- OUT --+
        150 fF                +------------ PMOS header (ENB), rail decoupling ------+         |
                                                                                             |
        +------------------------------ mixer ------------------------------------+         |
 LOP ---| RLO to VBLO   CC/RB -> M3 (RS) -> node X -> switches M4/M5 -> RL, CIF   |<--------+
 LON ---| RLO to VBLO   cascoded bleed M6/M6C into node X, gates decoupled to VDD |
        +----------------------------- IFP / IFN ---------------------------------+
                                    |
        +--- bbamp: degenerated NMOS pair, rppd loads ----+--> BBP, BBN (1 pF each)
        +--- bias: IREF mirrors, EN logic, replicas ------+<-- IREF, EN
```

## Results

<!-- results table: written by tools/results_table.py -->

Figures from the schematic, from `signoff run signoff/hoop.toml` in `.ci/run` on a clean clone of commit 0999bac, 2026-12-23 (SIGNOFF OPEN). Each cell is the worst over the LO frequencies and mismatch draws of that corner. A dash is a corner where the row does not apply.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| s11 | at most -8 dB | -13.12 | -11.04 | -12.62 | -15.4 | met |
| s11_stretch | at most -10 dB | -13.12 | -11.04 | -12.62 | -15.4 | stretch, met |
| gain | at least 14 dB | 22.52 | 18.76 | 23.89 | 25.01 | met |
| gain_typical | at least 14 dB | 22.52 | - | - | - | met |
| nf | at most 5.5 dB | 3.87 | 5.064 | 3.423 | 3.003 | met |
| nf_stretch | at most 4 dB | 3.87 | - | - | - | stretch, met |
| psr | at least 30 dB | 39.07 | 43.34 | 45.47 | 41.35 | met |
| iip3 | at least -16 dBm | - | - | - | - | open, in signoff/pending |
| power | at most 16 mW | 13.82 | - | - | - | met |
| model_gain | at most 1 dB | - | - | - | - | open, in signoff/pending |
| stability | at least 1 | 3.412 | 3.461 | 3.473 | 3.449 | met |
| startup | at most 1000 ns | 350 | 384 | 380 | 330 | met |

<!-- end of results table -->

The iip3 and model_gain rows belong to the Python model, which is not built yet. Power is a row at tt alone. At ff_cold (1.32 V) the same bench reads 18.2 mW on the schematic (`signoff sim signoff/hoop.toml power --corner ff_cold`), above the 16 mW that holds at tt. Everything the specification asks for that is not built yet is listed in `signoff/pending`, which CI prints.

The drawn core is 176.6 by 189.2 um (33,400 um2). From left to right it holds the LNA's capacitors, one column of devices with the LNA at the bottom and the mixer above it, the channel of Metal4 tracks (one net each, with the port labels) and the mixer's capacitors. `make layout` writes its GDS into build/layout, and `tools/layout_png.py` draws the picture.

<p>
<img src="doc/plots/rf_core.png" width="40%">
</p>

<p>
<img src="doc/plots/s11.png" width="32%"> <img src="doc/plots/nf.png" width="32%"> <img src="doc/plots/startup.png" width="32%">
</p>

The plots are written by `tools/plots.py` from the same run.

## Pins

| pin | direction | normal operation | EN low |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 11.5 mA at tt (convgain operating point) | leakage only, 29 nA at tt and 186 nA at ss_hot |
| RFIN | in | 50 ohm source, DC blocked on chip, 150 fF pad | 0 V, held by the source |
| LOP, LON | in | 0.6 V peak differential sine, self-biased to VBLO (1.09 V at tt) through RLO = 2 kohm each, so the LO must be AC coupled, with at most 22 pF per pin | pulled to 0 V through RLO |
| BBP, BBN | out | differential baseband, about 0.9 V common mode at tt, 1 pF load each | at VDD through the loads |
| IREF | in | 50 uA into the pin | the current is sunk to VSS (about 17 mV) |
| EN | in | CMOS level in the VDD domain, high runs the front end | low powers every block down |

The figures in this table come from the schematic, from the operating points that the convgain bench (EN high) and the startup bench (EN low) print, in `signoff sim` runs at tt and ss_hot of the design of the CI run above. The start-up figure holds with 22 pF of LO coupling per pin. The pins charge through RLO after EN rises, so a larger capacitor lengthens the start-up.

## Getting started

The project needs the `signoff` command (the project's sign-off, read `signoff help`), ngspice, xschem, GNU make, Python 3 with venv, and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything still failing is on the pending list.

The main job, the conversion-gain bench at the typical corner (it makes the venv and the netlists first):

    make convgain

The tests of the measurement code:

    make test

CI runs `.ci/run`, which builds everything from source, runs the tests, then `signoff run signoff/hoop.toml` whole, and prints `signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| `design/cells.py`, `design/schematic.py` | device tables of the four leaf cells with the reason for each size; they write `design/CELL.sch` |
| `design/lna.sch`, `mixer.sch`, `bbamp.sch`, `bias.sch` | xschem leaf schematics, generated by `design/cells.py` and committed with it |
| `design/hoop_rx.spice` | hand-written top level with the pads and the lumped inductors (Q = 10 at 4 GHz) |
| `design/rf_core.spice` | hand-written level of the drawn core, which places `lna` and `mixer` |
| `layout/rf_core.tcl`, `layout/extblock.py` | Magic script that draws `rf_core` from the kit's generators, and the EXTBlock fix of its GDS (`make layout`) |
| `benches/*.sp` | ngspice decks, one for each bench of `signoff/hoop.toml` |
| `hoop/` | measurement code, the benches' post scripts (`python -m hoop.post BENCH`) |
| `tests/` | pytest cases; `tests/faults/` holds the planted fault |
| `tools/` | bench times, plots, the results table above and the layout picture |
| `crossings/crossings.toml` | the crossing corners, run outside CI by `make crossings`, which writes `doc/crossings.md` |
| `doc/design_review.rst`, `doc/design_notes.md` | review of the plan, and each design failure met with its fix |

## Benches

| bench | what it runs | figure |
|---|---|---|
| match | .ac of the whole front end, LO pins at their bias | S11 worst over 3.1 to 4.8 GHz |
| stability | .ac of the LNA alone as a two-port, port 2 through a bench DC block, operating point compared with the whole front end | Rollett K, mu, delta over 0.1 to 20 GHz |
| noise | .noise at the LNA output with the mixer attached, noiseless 50 ohm source, F referred to 290 K | NF worst over the band |
| convgain | transient with RF at flo + 50 MHz, coherent FFT over one IF period | conversion gain |
| supply | convgain transient, then .ac from VDD at 20 MHz with the LO held in each state | supply rejection |
| twotone | transient with tones at flo + 50 MHz and flo + 70 MHz, -40 dBm each, coherent FFT over 100 ns from 110 ns, checked against the window from 60 ns | IIP3 of the chain, the LNA (at OUT) and the mixer output (IFP-IFN), all referred to the pin |
| power | transient with the LO running, power averaged over whole LO periods | power |
| startup | EN edge of 100 ps from the EN-low operating point, LO and RF undriven with the LO pins discharged through 22 pF, then a supply ramp with EN high | settling time, residual ripple at D1 and OUT |

Run times from the same CI run on 8 cores, printed by `tools/bench_times.py` (wall time of one run, from its deck to the end of its post script, with the other runs sharing the cores). The whole `signoff run` took 418 s and `.ci/run` 7.5 minutes.

| bench | runs | median s | longest s | sum s |
|---|---|---|---|---|
| convgain | 12 | 6.5 | 10.7 | 84 |
| match | 4 | 0.5 | 0.6 | 2 |
| noise | 4 | 0.5 | 0.7 | 2 |
| power | 1 | 3.3 | 3.3 | 3 |
| stability | 4 | 0.5 | 0.6 | 2 |
| startup | 4 | 86.4 | 88.1 | 345 |
| supply | 600 | 3.9 | 7.5 | 2473 |

The supply row is 600 runs (50 mismatch draws, three LO frequencies, four corners), so its deck is kept under 8 s a run. The planted fault reruns the single-run power row.
