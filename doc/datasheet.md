# HOOP wake-up receiver front end

HOOP is the wake-up receiver front end of a UWB asset-tag chip in IHP SG13G2. It takes a single-ended 50 ohm antenna signal anywhere in 3.1 to 4.8 GHz, converts it to a differential baseband with a differential LO, and drives 1 pF on each baseband output. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 105 C), which the tag's switching logic shares. Every device of its four cells is an sg13_lv transistor, an rppd or rsil resistor or a cap_cmim capacitor. The four inductors are lumped models with a Q of 10 at 4 GHz and stay outside the drawn cell.

The chain is a two-stage LNA with resistive shunt feedback and inductive source degeneration, a single-balanced active mixer whose switches are relieved by a cascoded PMOS bleed, an AC-coupled degenerated baseband stage (bbamp) and a bias block fed by a reference current. The LNA and the mixer are drawn together as one cell, `rf_core`, and the bbamp and the bias block are drawn as cells of their own.

## Block diagram

```
                          +----------------------- rf_core (drawn) -----------------------+
 RFIN --+-- Lg1 1.4 nH -->| RFI  LNA stage 1: CIN, M1, RF1, RD1 and assist MA1         S1 |-- Ls1 0.4 nH -- VSS
        |                 |                                                            D1 |--+
     pad 150 fF           |                                                            L2 |<-+ Lg2 2.2 nH
                          |      LNA stage 2: CDC2, M2, RF2, RD2, assist MA2, RLD/CLD  S2 |-- Ls2 0.3 nH -- VSS
                          |      PMOS header MH on the LNA rail, gate ENB                 |
                          |      OUT --> CC, RB --> M3 with RS --> node X                 |
 LOP ---+---------------->| LOP  RLO to VBLO    switches M4, M5 on X, bleed M6/M6C into X |
 LON ---+---------------->| LON  RLO to VBLO    loads RL1, RL2 and CIF --> IFP, IFN       |
     pads 150 fF          +-------------------------------------------|-------------------+
                                                                      v
                        bbamp (drawn): CAP, CAN (8 MHz), M7, M8, RDEG, rsil loads RB1, RB2 --> BBP, BBN
 IREF, EN --> bias (drawn): enable inverter, IREF diode with its supply compensation, constant-gm reference, VBM and VBLO replica branch --> ENB VBL VBM VBN VBP VBPC VBLO VBT
```

The leaf schematics are drawn in [LNA](schematics/lna.svg), [mixer](schematics/mixer.svg), [bbamp](schematics/bbamp.svg) and [bias](schematics/bias.svg). Each schematic gives the reason for each size beside its device and the typical operating point beside its nodes. The top level with the pads and inductors is `design/hoop_rx.spice`.

## Operation

The RF signal enters through the pad and Lg1 and is blocked for DC by CIN, so the antenna side may sit at 0 V. M1 is self-biased through its feedback resistor RF1, and RF1 together with Ls1 holds the input resistance near 50 ohm across the band. Each LNA stage carries about half of its current in a PMOS assist (MA1, MA2) from VBL beside its load resistor. The load resistor passes more current as VDD rises, so the bias block takes a current that grows with VDD (through RSC) from the IREF diode, and the assists fall as the load passes more. The stage currents still move with the supply, further at the slow and fast corners than at tt. The assists copy what the IREF diode keeps after that compensation, so the stage currents move by more than IREF does, and an error of the SoC's reference reaches the LNA's current enlarged. Lg2 lifts the gain at the top of the band. The second stage has an AC load (RLD with CLD) at OUT that takes its excess gain away without a DC drop, because the mixer sets the chain's intercept and must not see more signal than it can take.

The mixer takes OUT through CC onto M3's gate, which is biased at VBM through RB. RS degenerates M3. The switching pair M4 and M5 steers M3's current, less the part (about 70 % at tt) that the bleed M6 with its cascode M6C supplies into node X, into the loads RL1 and RL2 of 320 ohm. CIF across the loads removes the LO feedthrough of the single-balanced mixer. The LO pins are self-biased to VBLO through RLO (1.5 kohm each). The bias block's constant-gm reference sets the currents of M3 (through a 1:2.5 copy M3D), the bleed, the VBLO source and the bbamp tails. Its resistor RGM is rsil, whose temperature coefficient holds M3's current over temperature. VBLO is one rppd drop (ROFF) above the diode copy of M3 and RS, so it tracks the switch and M3 (0.848 V at tt), and VBM is that diode's gate voltage through the filter RBF. The branch's PMOS source MPM has only VDD less VBLO across it and leaves saturation at 1.08 V with best-case resistors, so its gate has a feed of its own from the reference (RBPM), apart from the bleed's VBP, and RBF is 10 kohm against the ripple that MPM then passes to VBM. The bbamp is AC coupled to the mixer with an 8 MHz corner, its gates are biased from a replica, its tails from the reference (VBT), and its rsil loads give back gain after the IF filter. Conversion gain is the differential baseband amplitude over the RF amplitude at the pin, with RF at LO plus 50 MHz.

### Enable and power-down

EN high runs the front end. EN drives the enable inverter in the bias block and the gates of the PMOS pull-ups on VBP, VBL and VBPC directly, so it must swing from VSS to VDD. With EN low:

- the PMOS header MH cuts the LNA rail, and VBL is pulled to VDD, so both LNA stages draw nothing;
- IREF is sunk to VSS by MSH, MSE opens the supply compensation, the constant-gm reference is held off, and VBN, VBM, VBLO and VBT go to VSS, so M3, the bbamp tails and every copy are off;
- VBP and VBPC go to VDD, which turns the bleed off;
- the LO pins and the SoC's coupling capacitors discharge to VSS through RLO, and BBP and BBN rise to VDD through the bbamp loads.

The power-down state of every pin is in the pin table and, as simulated, in the table by corner. Note that the SoC's 50 uA keeps flowing into IREF while EN is low unless the SoC switches it off. The EN-low supply current in the tables leaves it out.

### Start-up

After EN rises, the bias filters settle (the slowest, RBF with CBM on VBM, has a time constant of 100 ns), and the LO pins and the SoC's coupling capacitors charge from VSS to VBLO through RLO. The VBLO source MPM, 15 times the reference's PMOS, is sized to slew them, and node X, one switch gate-source voltage below the pins, settles last. The start-up time is measured from the EN edge until the supply current and every bias node are within 2 % of their final values, with the LO source idle behind 50 ohm and 22 pF of coupling on each LO pin. The charging time grows with RLO times the coupling capacitor, and 22 pF is the largest value simulated, so it is the largest that the SoC may use. A supply ramp with EN tied high is simulated as well and must end in the same state. The LNA is checked for ringing over the last windows of the start-up record.

### What the SoC must provide

| signal | requirement |
|---|---|
| VDD, VSS | 1.08 to 1.32 V. Ripple at 20 MHz reaches the baseband as the supply-rejection row says. |
| IREF | 50 uA into the pin, sourced from VDD. It sets the LNA's stage currents, which move by more than IREF does, so its error reaches the LNA's current enlarged, while the mixer and the bbamp run from the bias block's own constant-gm reference. |
| EN | CMOS level in the VDD domain, full swing |
| LOP, LON | a 0.6 V peak differential sine (0.3 V peak on each pin, in antiphase) from 50 ohm, AC coupled with at most 22 pF per pin. The figures use 10 pF for the gain, two-tone and supply runs and 22 pF for the start-up. |
| RFIN | 50 ohm source, DC level free (blocked on chip) |
| BBP, BBN | 1 pF load each and no DC load. The common mode moves widely with the corner (table by corner), so the next stage should be AC coupled. |

## Pins

| pin | direction | EN high | EN low |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, supply current in the table by corner | leakage only |
| RFIN | in | 50 ohm, 150 fF pad, DC blocked on chip | held by the source |
| LOP, LON | in | self-biased to VBLO through RLO = 1.5 kohm, 150 fF pads | pulled to VSS through RLO |
| BBP, BBN | out | differential baseband, common mode as in the table by corner | at VDD through the bbamp loads |
| IREF | in | 50 uA into the pin | current sunk to VSS, the pin near 20 mV |
| EN | in | high runs the front end | low powers every block down |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| RF band | 3.1 to 4.8 GHz |
| LO frequency simulated | 3.5, 4.0 and 4.5 GHz, RF at LO plus 50 MHz |
| reference current | 50 uA |
| LO drive | 0.6 V peak differential |
| baseband load | 1 pF on each output |

The sign-off holds every row at four corners. The crossings of the supply and temperature ranges that these corners leave out are run outside CI, once each and without mismatch draws, and their results are in doc/crossings.md (`make crossings` at commit ec28ae6). There every row that their benches judge holds, and supply rejection reads at least 36.01 dB (ss_hot_bcs, LO 4.5 GHz). Conversion gain and supply rejection at the three crossings where they ran shortest (ss_hot_bcs, ss_cold_bcs and ff_hot_1v08) are also locked rows of their own configuration, `signoff/crossings.toml`, which CI signs off. In the CI run of commit 9678faf, conversion gain there reads at least 15.01 dB (ss_hot_bcs, LO 4.5 GHz), supply rejection without draws 36.01 dB at ss_hot_bcs and 38.94 dB at ss_cold_bcs, and over 50 draws at ff_hot_1v08 at least 37.03 dB.

| corner | process | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 105 C | wcs |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |

## Electrical characteristics

The tables below and the plots are written by `make datasheet` (tools/datasheet.py and tools/plots.py) from one sign-off run, which the first line of each table names. Every row of the specification's limits is listed, with the project's own two-tone row, the drawn core's own S11 row and the figures that have no limit. A figure that the run did not make reads "not measured in this run".

Unit to unit, the settled conversion gain at LO 4.5 GHz spreads over the supply row's 50 mismatch draws from 19.46 to 20.42 dB at tt (sigma 0.218 dB), 16.30 to 17.37 dB at ss_hot (0.242 dB), 18.35 to 19.67 dB at ss_cold (0.309 dB) and 19.79 to 20.68 dB at ff_cold (0.201 dB), from the supply bench's gain of each draw in the CI run of commit 9678faf on the extraction of all three cells. The constant-gm reference's current has a sigma of 1.02 % over the same draws at tt.

Some definitions hold for every row. S11 is taken at the RF pin with the pad. The LNA noise figure comes from .noise at OUT with a noiseless 50 ohm source, referred to 290 K at every corner. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure of the whole chain is an estimate by the model from .noise of each block, with the mixer's taken in both held LO states, and it is printed as such. Supply rejection is the settled conversion gain less the gain from VDD to the differential baseband at 20 MHz, with the LO held in each state, worst of 50 mismatch draws. Each LO pin is held at its level by a DC feed through a choke, so at 20 MHz it still sees its 10 pF and 50 ohm, as in use. The two-tone intercept puts -40 dBm per tone at LO plus 50 MHz and LO plus 70 MHz and reads 100 ns of the record from 260 ns, referred to the pin. HOOP has no trim, so the baseband offset is untrimmed, and its share from LO self-mixing is the model's LO leakage at the mixer input times the conversion gain. No row judges the offset, so its 50 mismatch draws at tt and ss_hot (LO 4 GHz) run outside the sign-off, and [the offset record](offset.md) written by `make offset` gives them with the run that made them. The power row is taken at tt with the LO running, and the power at the other corners is the supply current at the operating point (LO pins at their bias) times VDD.

<!-- characteristics: written by make datasheet (tools/datasheet.py) -->

Figures from the CI run of commit 9678faf (`.ci/run` on a clean clone, 2026-12-25) (signoff verdict PASS). In the from column, extracted chain means the extraction of rf_core, bbamp and bias (capacitance only), and model means the model bench. The typical column is the worst over the LO frequencies and draws at tt. The worst column is the worst over every corner, and the next one names its run.

| parameter | row | limit | typical (tt) | worst | worst at | from | bench | status |
|---|---|---|---|---|---|---|---|---|
| S11 at the RF pin, 3.1 to 4.8 GHz | s11 | at most -8 dB | -13.51 dB | -11.72 dB | ss_hot | extracted chain | match | met |
| S11 at the RF pin, stretch | s11_stretch | at most -10 dB | -13.51 dB | -11.72 dB | ss_hot | extracted chain | match | stretch, met |
| conversion gain, LO 3.5, 4 and 4.5 GHz | gain | at least 14 dB | 19.71 dB | 16.57 dB | ss_hot, LO 4.5 GHz | extracted chain | convgain | met |
| conversion gain at tt | gain_typical | at least 14 dB | 19.71 dB | 19.71 dB | tt, LO 4.5 GHz | extracted chain | convgain | met |
| LNA noise figure, 3.1 to 4.8 GHz | nf | at most 5.5 dB | 3.957 dB | 4.831 dB | ss_hot | extracted chain | noise | met |
| LNA noise figure at tt, stretch | nf_stretch | at most 4 dB | 3.957 dB | 3.957 dB | tt | extracted chain | noise | stretch, met |
| supply rejection at 20 MHz, 50 draws | psr | at least 30 dB | 44.63 dB | 40.8 dB | ff_cold, LO 4.5 GHz, draw 1 | extracted chain | supply | met |
| IIP3 of the chain, model | iip3 | at least -16 dBm | -12.39 dBm | -14.93 dBm | ss_cold | model | model | met |
| supply power, LO running | power | at most 16 mW | 15.12 mW | 15.12 mW | tt | extracted chain | power | met |
| model conversion gain less the transistors' | model_gain | at most 1 dB | 0.0501 dB | 0.1621 dB | ff_cold, LO 3.5 GHz | model | model | met |
| Rollett K of the LNA, 0.1 to 20 GHz | stability | at least 1 | 5.719 | 5.445 | ss_cold | extracted chain | stability | met |
| start-up after EN | startup | at most 1000 ns | 558 ns | 734 ns | ss_hot | extracted chain | startup | met |
| IIP3 of the chain, two-tone transient | iip3_twotone | at least -16 dBm | -13.11 dBm | -15.48 dBm | ss_cold, LO 3.5 GHz | extracted chain | model | met |
| smallest vds less vdsat of M3, the switches, the bleed and its cascode, and the bbamp's pair and tails, LO at its bias, from bench copies at the extracted chain's node voltages and device currents | headroom | at least 0 mV | 63.3 mV | 50.92 mV | ss_cold | extracted chain | headroom | met |
| smallest vds less vdsat of the headroom row's devices in each of 50 fixed-seed mismatch draws at ss_cold, from bench copies at the extracted chain's node voltages and device currents | headroom_mismatch | at least 0 mV | - | 42.86 mV | ss_cold, draw 23 | extracted chain | headroom | met |
| magnitude of the model's input intercept less the two-tone transient's, at the same LO frequency | iip3_agreement | at most 1.5 dB | 0.8257 dB | 1.196 dB | ss_hot, LO 4.5 GHz | model | model | met |
| S11 at the RF pin, 3.1 to 4.8 GHz, rf_core sign-off | rf_core: s11 | at most -8 dB | -13.51 dB | -11.72 dB | ss_hot | extracted | match | met |
| conversion gain, model | `model.gain_db` | none | 19.82 dB | 16.67 dB | ss_hot, LO 4.5 GHz | model | model | no limit |
| conversion gain lost in the drawn core, model | `model.layout_loss_db` | none | 3.18 dB | 3.936 dB | ss_hot, LO 4.5 GHz | model | model | no limit |
| IIP3 of the chain, model, at each LO frequency | `model.iip3_lo_dbm` | none | -12.39 dBm | -14.93 dBm | ss_cold, LO 3.5 GHz | model | model | no limit |
| IIP3 of the LNA alone, model from its sweep | `model.lna_iip3_dbm` | none | -9.298 dBm | -10.53 dBm | ff_cold, LO 3.5 GHz | model | model | no limit |
| IIP3 of the LNA at OUT, pin-referred, two-tone transient | `model.twotone_lna_iip3_dbm` | none | -8.948 dBm | -10.22 dBm | ff_cold, LO 3.5 GHz | extracted chain | model | no limit |
| noise figure of the chain, estimate from .noise | `model.nf_estimate_db` | none | 12.69 dB | 15.98 dB | ss_hot, LO 4.5 GHz | model | model | no limit |
| supply coupling to the baseband, model | `model.supply_coupling_db` | none | -20.14 dB | -17.79 dB | ff_cold, LO 3.5 GHz | model | model | no limit |
| supply power at the operating point, LO pins at their bias | `convgain.i_vdd_ma` | none | 15.01 mW | 15.83 mW | ff_cold, LO 3.5 GHz | extracted chain | convgain | no limit |
| supply current with EN low | `startup.off_vdd_na` | none | 144.7 nA | 908.4 nA | ss_hot | extracted chain | startup | no limit |

Rows on the pending list, each with its reason:

- none

<!-- end of characteristics -->

### By corner

<!-- corners: written by make datasheet (tools/datasheet.py) -->

Each cell is the worst over the LO frequencies and draws of that corner, from the CI run of commit 9678faf (`.ci/run` on a clean clone, 2026-12-25). A dash is a corner at which the figure was not run.

| quantity | tt | ss_hot | ss_cold | ff_cold | from | bench |
|---|---|---|---|---|---|---|
| VDD (V) | 1.2 | 1.08 | 1.08 | 1.32 | corner | - |
| conversion gain, worst LO (dB) | 19.71 | 16.57 | 18.82 | 19.98 | extracted chain | convgain |
| conversion gain, model, worst LO (dB) | 19.82 | 16.67 | 18.94 | 20.17 | model | model |
| IIP3, two-tone transient, worst LO (dBm) | -13.11 | -12.3 | -15.48 | -12.61 | extracted chain | model |
| IIP3, model (dBm) | -12.39 | -11.32 | -14.93 | -12.35 | model | model |
| LNA noise figure, worst in band (dB) | 3.957 | 4.831 | 3.245 | 3.375 | extracted chain | noise |
| chain noise figure, estimate (dB) | 12.69 | 15.98 | 11.59 | 11.74 | model | model |
| supply rejection, worst draw (dB) | 44.63 | 44.45 | 42.96 | 40.8 | extracted chain | supply |
| power, LO running (mW) | 15.12 | - | - | - | extracted chain | power |
| power at the operating point (mW) | 15.01 | 12.45 | 11.8 | 15.83 | extracted chain | convgain |
| supply current, EN high (mA) | 12.51 | 11.52 | 10.93 | 11.99 | extracted chain | convgain |
| LO pin bias VBLO (V) | 0.8482 | 0.8133 | 0.8514 | 0.9086 | extracted chain | convgain |
| baseband common mode (V) | 0.8116 | 0.6474 | 0.8624 | 0.9521 | extracted chain | convgain |
| start-up after EN (ns) | 558 | 734 | 696 | 424 | extracted chain | startup |
| settling after a 500 ns supply ramp with EN high, from its end (ns) | 398 | 610 | 570 | 234 | extracted chain | startup |
| supply current, EN low (nA) | 144.7 | 908.4 | 0.4665 | 21.87 | extracted chain | startup |
| IREF pin, EN low (mV) | 16.73 | 24.63 | 20.15 | 13.26 | extracted chain | startup |
| LOP and LON, EN low (uV) | 0.7711 | 16.34 | 0.03055 | 0.5736 | extracted chain | startup |
| BBP and BBN, EN low (V) | 1.2 | 1.08 | 1.08 | 1.32 | extracted chain | startup |

<!-- end of corners -->

## Curves

Each plot names its run at its foot and whether it comes from the extracted core or the schematic.

![S11 at the RF pin at each corner](plots/s11.png) ![LNA noise figure at each corner](plots/nf.png)

![Conversion gain against LO frequency at each corner](plots/gain.png) ![Two-tone baseband spectrum at tt](plots/twotone.png)

![Start-up after EN at tt](plots/startup.png)

The two-tone spectrum is the differential baseband over the same 100 ns window that the intercept is read from. The tones sit at 50 and 70 MHz and the third-order products at 30 and 90 MHz, and the product at 20 MHz is second order. In the start-up plot node X first rises to VDD, because the bleed charges it while the LO pins are still low and the switches are off.

## Layout

![Drawn core rf_core](plots/rf_core.png) ![Drawn bbamp](plots/bbamp.png) ![Drawn bias block](plots/bias.png)

Each of the three cells is drawn by its own Magic script from the kit's device generators, and `signoff run signoff/rf_core.toml` checks each against the kit's DRC deck and its schematic (LVS) and extracts it (capacitance only). Every figure above comes from the extraction of all three, with the pads and the lumped inductors around them. The core (178.2 by 214.0 um, 38,138 um2) holds the LNA's capacitors on the left, one column of devices with the LNA at the bottom and the mixer above it, a channel of Metal4 tracks (one net each, with the port labels) and the mixer's capacitors on the right. The bbamp (117.2 by 125.4 um, 14,699 um2) holds its input pair as a cross-quad and its tails in common centroid between dummies, and its rsil loads interleaved in one ringed array. The bias block (263.8 by 220.5 um, 58,153 um2) holds the reference's pair and PMOS mirror in common-centroid rows with dummies, the M3 replica in a row of its own, a bank of long resistors and the decoupling capacitors, which set most of its area. The pictures are drawn by `tools/layout_png.py` from the GDS that `make layout` writes.

<!-- layout: written by make datasheet (tools/datasheet.py) -->

From the CI run of commit 9678faf (`.ci/run` on a clean clone, 2026-12-25), the sign-off of the drawn core (signoff verdict PASS).

| check | status | signoff reports |
|---|---|---|
| drc bbamp | pass | no violation |
| drc bias | pass | no violation |
| drc rf_core | pass | no violation |
| lvs bbamp | pass | 14 devices and 10 ports match |
| lvs bias | pass | 47 devices and 13 ports match |
| lvs rf_core | pass | 29 devices and 21 ports match |
| pex bbamp | pass | 783.2 fF and 0 resistors of wiring in build/signoff/rf_core/netlists/bbamp.spice |
| pex bias | pass | 1332 fF and 0 resistors of wiring in build/signoff/rf_core/netlists/bias.spice |
| pex rf_core | pass | 1562 fF and 0 resistors of wiring in build/signoff/rf_core/netlists/rf_core.spice |
| faults lo_gate_swap | pass | caught by lvs:rf_core: in the layout, port LOP also has 1 sg13_lv_nmos gate; in the layout, port LON lacks 1 sg13_lv_nmos gate |
| area of bbamp | figure bbamp.area_um2 | 14968 um2 |
| area of bias | figure bias.area_um2 | 58417 um2 |
| area of rf_core | figure rf_core.area_um2 | 38138 um2 |

<!-- end of layout -->

## What is not checked here

- The substrate-tie distance (LU.b) and the wide-line spacing rules (M1.e and the like) are left to the kit's KLayout deck, which the DRC of `signoff run signoff/rf_core.toml` runs on the drawn core. The project has no script of its own for them.
- There are no ESD devices on any pin, and the pads are 150 fF capacitors.
- The inductors are lumped models with a Q of 10 at 4 GHz outside the core. The kit has no inductor model, and none is drawn.
- Noise in transient is not simulated, so no record carries noise, and the chain's noise figure is the model's estimate.
- The specification has no synthesised logic (enable is one inverter inside the bias block), so there is no logic bench, reset test, flow or logic fault.
- The rows open in the run are listed under the electrical characteristics. The other open items of signoff/pending are these:

<!-- open items: written by make datasheet (tools/datasheet.py) -->

- `kit_rule_scripts`: the substrate-tie distance (LU.b) and the wide-line spacing rules are rules of the kit's KLayout deck, which signoff's drc check runs on the drawn core; the project writes no copy of a check that signoff makes, so these scripts are not written
- `ci_time`: .ci/run took 86.8 minutes (5210 s) on 8 cores in the CI run of commit 9678faf, against the aim of 30: the runs sum to 36,900 CPU seconds, of which the supply bench's 756 runs take 25,594 s (hoop's psr row 600 runs of 33.3 s, each with a 46 ns transient for a settled gain, against 24.0 s at 26 ns, and the crossings' two supply rows 156 runs) and the model bench's 16 runs 8,278 s; the drawn bbamp and bias, extracted one device a finger, take a supply run from 363 to 525 transistor instances and each transient's time goes with the device count; a second run, of commit 28604e2 on the same machine with identical figures, took 109.4 minutes (6565 s), its supply runs 43.4 s at the median, so run-time spread alone brings CI within 11 minutes of the hard limit of 120, and a machine half as fast would take about 175 to 220 minutes (README, bench times)
- `hoop_iq`: the quadrature variant hoop_iq and its configuration are not built yet, so the locked rows of signoff/iq.limits.toml (gain_iq, gain_iq_typical, s11_iq, nf_iq, stability_iq, startup_iq) are not run
- `rf_core_iq`: the drawn quadrature core rf_core_iq and its configuration are not built yet, so the S11 row of signoff/rf_core_iq.limits.toml is not run
- `wake_correlator`: the wake-up slicers and correlator and their configuration are not built yet, so the locked rows of signoff/wake.limits.toml (wake_bench, wake_bench_cases, wake_reset, wake_setup, wake_hold, wake_routed) are not run
- `fault_logic`: the planted fault in the logic comes with the correlator, which is not built yet

<!-- end of open items -->

## Porting note

HOOP ports the LNA and the mixer of *Design of Low Noise Amplifier and Mixer for Ultra-Wideband Application* (master's thesis in Chinese, cited by its title in translation, National Chiao Tung University, 2005). There the LNA of chapter 3 and the direct-conversion mixer of chapter 4 are two separate chips in 0.18 um CMOS, the LNA at 1.8 V (16.2 mW, section 3.3.2 and Table 3.1) and the mixer at 1.6 V (11.8 mW, section 4.3.4). The technique that HOOP keeps is the LNA's input match of section 3.2.1, where the shunt feedback resistor sets the input resistance at low frequency and the source inductor at resonance, so that both ends of the band sit near 50 ohm. Each change and its reason:

| change | original | HOOP | reason |
|---|---|---|---|
| supply | 1.8 V for the LNA, 1.6 V for the mixer | one 1.2 V supply, 1.08 to 1.32 V | the tag's own supply, shared with its switching logic, and the rating of the sg13_lv devices. Supply rejection became a row of its own. |
| devices | 0.18 um RF CMOS with on-chip inductors | sg13_lv transistors, rppd and rsil resistors, cap_cmim, lumped inductors with a Q of 10 | the kit of this chip. It has no inductor model. |
| band and inductors | LNA from 0.1 to 10 GHz, Lg1 0.85 nH, Ls1 0.7 nH, Lg2 1.2 nH, Ls2 0.4 nH tuned to 10 GHz (section 3.2.2) | 3.1 to 4.8 GHz, Lg1 1.4 nH, Ls1 0.4 nH, Lg2 2.2 nH, Ls2 0.3 nH | the wake-up band alone. Lg1 moves the match down to the lower band edge, and Lg2 lifts the top of the band for the wider M2. |
| current assist | resistor loads alone | a PMOS assist from VBL beside RD1 and RD2, about half of each stage's current, its reference reduced by a current that grows with VDD, and M1 widened to 400 um | at 1.2 V a self-biased stage draws (VDD - VGS)/RD, which falls by a quarter at ss_hot and 1.08 V and takes about 4 dB of gain with it. The assist's reference falls with VDD as RD's current rises, so the stage current holds over the supply range. The wider M1 (gm1 times 50 ohm near 3) holds the noise figure at ss_hot. |
| header | no enable pin | PMOS header on the LNA rail, driven by ENB, and pull-downs and pull-ups on every bias | the specification makes enable a pin, and a self-biased stage has no current source to turn off |
| second-stage gain cut | stage 2 drives the 50 ohm output (its S22 is matched) | AC load RLD with CLD at OUT, feedback RF2 kept | the wider M1 raised the LNA gain, and the mixer then set an intercept below the specification's limit. A lighter stage 2 also lifts stage 1's gain, which lowers the noise figure. |
| mixer type | double-balanced Gilbert mixer for 3 to 8 GHz with a Chebyshev input match (section 4.2.1) | single-balanced mixer, driven through CC and RB from the on-chip LNA, with CIF across the loads | the LNA output is single-ended and on chip, so there is no 50 ohm input to match, and CIF removes the LO feedthrough that a single-balanced mixer leaves |
| inductive peaking | an inductor between the transconductor and the switches (section 4.2.2) | none | with the bleed cascoded, node X stays small enough for the gain row, and the inductor stays the fallback |
| bleed cascode | PMOS current source into the switching stage, switches at about 500 uA (section 4.2.3) | bleed of about 1.3 mA, 70 % of M3 at tt, from the constant-gm reference, cascoded by M6C, with both gates referred and decoupled to VDD | with the LO held, the on switch ties node X to a ground-referred level and the supply ripple lands across the bleed. The cascode also keeps the device on node X small. |
| M3 degeneration | none described | RS of 40 ohm in rppd | linearity of M3 at the same mixer gain, and rppd holds its value at -40 C |
| LO self-bias | bias voltages from pads (Vb1 and Vb2 in the photograph of section 4.3.1) | LO pins biased to VBLO through RLO, one rppd drop above a diode copy of M3 and RS fed by a saturated PMOS source, LO AC coupled | a fixed LO common mode pushes M3 out of saturation at ss_cold. Every bias is made on chip, the LNA's from IREF and the others from the constant-gm reference. |
| AC-coupled bbamp | an op amp on the test board as the output buffer (section 4.3.2) | on-chip degenerated NMOS pair, AC coupled at 8 MHz and biased from a replica, rsil loads | with the LO held, a DC-coupled pair is steered to the edge of triode and the supply row would read better than the circuit is. The rsil loads rise with temperature against the transistors' loss of gain. |
| pad | bond pads of the measured chips | a 150 fF pad model on RFIN, LOP and LON | the kit's bond pad cell has no capacitance, so the pad is modelled, and every RF figure carries it |
| drawn core | two chips, the LNA and the mixer measured apart | LNA and mixer in one drawn cell, every RF figure on its extraction | the wire from the LNA to the mixer lies in the extraction, and OUT is a port so that the model reaches each block on the drawn core |
