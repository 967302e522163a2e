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

@@AFTER_TABLE@@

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

## What is not checked here

- The substrate-tie distance (LU.b) and the wide-line spacing rules (M1.e and the like) are rules of the kit's KLayout deck, which the drc check of `signoff run signoff/rf_core.toml` runs on the drawn core. The project writes no copy of a check that signoff makes, so it has no script of its own for them (`kit_rule_scripts` in `signoff/pending`).
- The bbamp and the bias block are not drawn. Their schematics are simulated, with no wiring capacitance.
- The inductors are lumped models with a Q of 10 outside the core, and the pads are 150 fF capacitors. There are no ESD devices on the pins.
- ngspice has no periodic noise analysis and its devices are silent in transient, so only the LNA's noise figure is simulated (.noise at OUT).
- The Python model, its intercept and agreement rows, and the datasheet are not built yet (`signoff/pending`).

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
| `design/cells.py`, `design/schematic.py` | device tables of the four leaf cells with the reason for each size; they write `design/CELL.sch` |
| `design/lna.sch`, `mixer.sch`, `bbamp.sch`, `bias.sch` | xschem leaf schematics, generated by `design/cells.py` and committed with it |
| `design/hoop_rx.spice` | hand-written top level with the pads and the lumped inductors (Q = 10 at 4 GHz) |
| `design/rf_core.spice` | hand-written level of the drawn core, which places `lna` and `mixer` |
| `layout/rf_core.tcl`, `layout/extblock.py` | Magic script that draws `rf_core` from the kit's generators, and the EXTBlock fix of its GDS (`make layout`) |
| `benches/*.sp` | ngspice decks, one for each bench of `signoff/hoop.toml` |
| `hoop/` | measurement code, the benches' post scripts (`python -m hoop.post BENCH`) |
| `tests/` | pytest cases; `tests/faults/` holds the planted faults (MA1's width in the circuit, M5's gate straps in the layout) |
| `tools/` | bench times, plots, the results table above and the layout picture |
| `crossings/crossings.toml` | the crossing corners, run outside CI by `make crossings`, which writes `doc/crossings.md` |
| `doc/design_review.rst`, `doc/design_notes.md` | review of the plan, and each design failure met with its fix |

## Benches

| bench | what it runs | figure |
|---|---|---|
| match | .ac of the whole front end, LO pins at their bias | S11 worst over 3.1 to 4.8 GHz |
| stability | .ac of the drawn core as a two-port from RFIN to OUT, the mixer attached, port 2 through a bench DC block, operating point compared with the whole front end | Rollett K, mu, delta over 0.1 to 20 GHz |
| noise | .noise at the LNA output with the mixer attached, noiseless 50 ohm source, F referred to 290 K | NF worst over the band |
| convgain | transient with RF at flo + 50 MHz, coherent fit of the IF tone over one IF period beside the decaying offset of LO self-mixing; stage currents from resistor drops | conversion gain |
| supply | convgain transient, then .ac from VDD at 20 MHz with the LO held in each state; fails a run where a bbamp input device leaves saturation | supply rejection |
| twotone | transient with tones at flo + 50 MHz and flo + 70 MHz, -40 dBm each, coherent FFT over 100 ns from 260 ns, checked against the window from 210 ns | IIP3 of the chain, the LNA (at OUT) and the mixer output (IFP-IFN), all referred to the pin |
| power | transient with the LO running, power averaged over whole LO periods | power |
| startup | EN edge of 100 ps from the EN-low operating point, LO and RF undriven with the LO pins discharged through 22 pF, then a supply ramp with EN high | settling time, residual ripple at D1 and OUT |

@@TIMES@@
