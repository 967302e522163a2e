HOOP design review
==================

The plan of the HOOP front end was reviewed before any circuit was drawn, by
working concrete cases through it at the worst corner with real loads. Each
finding below was fixed in the plan, and no limit of the specification was
eased. The last column names what in this repository covers the finding
today, or the part of the plan that will once it is built. Figures quoted
here come from the schematic and name their run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A bleed carrying three quarters of M3's current starves the switches.
       The pole at node X (about 210 fF, mostly the long bleed device) then
       costs over 2 dB at 4.5 GHz and the switches cut off for part of each
       LO period.
     - blocks gain
     - Bleed at most half of M3, cascoded so that the device touching node X
       is small. The thesis's peaking inductor between M3 and the switches
       is the fallback.
     - gain row at ss_hot and flo 4.5 GHz (15.3 dB, schematic). The node-X
       loss alone has no bench yet. It belongs to the model's block runs.
   * - R2
     - A switch current made as the small difference of two mirrors at
       different drain voltages moves by a third with 5 % mirror error.
     - costs margin
     - Half split between bleed and switches, with VBM and VBLO taken from
       one replica of M3, RS and a switch.
     - convgain prints M3, bleed and switch currents at every corner
       (``i_m3_ma``, ``i_bleed_ma``, ``i_switch_ma``).
   * - R3
     - A fixed LO common mode at ss_cold pushes M3 out of saturation for
       part of each LO period and costs 2 dB.
     - blocks gain
     - LO pins self-biased to the replica VBLO through RLO. Benches couple
       their LO source through a capacitor and hold the LO at VBLO plus and
       minus 0.3 V.
     - gain row at ss_cold. The crossings run of the specification's ranges
       is not done yet. Note that VBLO's source MPX has little drain voltage
       left at ss_cold (1.08 V), so VBLO sits close to VDD there and no
       longer follows the replica alone. Gain at ss_cold still meets its row.
   * - R4
     - With the LO held, the on switch ties node X to a ground-referred
       level, so VDD ripple lands across the bleed. A plain bleed gives 24
       to 27 dB of rejection.
     - blocks psr
     - Cascoded bleed, both gates referred and decoupled to VDD.
     - psr row, both held LO states, 50 draws at every corner.
   * - R5
     - A self-biased stage draws (VDD - VGS)/RD, which falls by a quarter at
       ss_hot and 1.08 V and takes 4 dB from the LNA.
     - blocks gain
     - PMOS current assist from VBL beside each RD.
     - gain row at every corner. convgain prints both LNA stage currents
       (``i_stage1_ma``, ``i_stage2_ma``).
   * - R6
     - A first stage sized for 4 dB at typical reaches 5.6 to 6 dB at ss_hot.
     - blocks nf
     - gm1 times 50 ohm at least 3, with the current held by the assist.
     - nf row at every corner.
   * - R7
     - The mixer clips where the RF current swings below the switch current.
       With 0.5 mA of switch current its IIP3 alone is -18 dBm.
     - blocks iip3
     - Switch current near 1 mA, bbamp linear for the held-LO imbalance,
       and the clipping term in the model.
     - iip3 row, once the model bench is built (listed in
       ``signoff/pending``). The supply bench prints the held-LO imbalance.
   * - R8
     - A noise bench whose 50 ohm source sits at the corner temperature
       reads a true 5.5 dB LNA as 4.7 dB at 105 C.
     - blocks nf (false pass)
     - Noiseless source resistor. F is referred to 290 K from the same run.
     - ``tests/test_pad_noise.py``: a matched 3.01 dB pad at 290 K reads
       3.01 dB with the simulator at -40, 27 and 105 C, and a pad at 105 C
       reads 3.62 dB.
   * - R9
     - A 50 ohm port on OUT has a DC path, so OUT falls, M2 leaves strong
       inversion and K passes whatever the LNA does.
     - blocks stability (false pass)
     - Port 2 through a bench DC block. The post script compares OUT and
       M2's current with the top level's operating point.
     - stability bench. ``hoop.post stability`` fails a run whose OUT moves
       by more than 20 mV or whose M2 current moves by more than 3 %
       (``tests/test_post.py``).
   * - R10
     - With the LO running, node X and the supply current move by about 6 %
       at 2 fLO, so nothing settles within 2 %.
     - blocks startup
     - No LO drive during start-up and values averaged over 2 ns windows.
       A supply ramp with EN high is run as well.
     - startup row. See also cases S1 and S3 below.
   * - R11
     - The supply row is 600 runs. At 6 to 30 s a run it would take 8 to 80
       minutes.
     - costs margin
     - One supply run takes 8 s or less. Faults aim at short benches.
     - ``tools/bench_times.py`` prints each bench's run times after every CI
       run. The README keeps the figures.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With EN low, VBLO is at VSS, so RLO discharges the AC-coupled LO
       pins. After EN rises, each pin and the user's coupling capacitor
       charge back through RLO. A start-up bench that begins with the pins
       at their bias never sees this.
     - blocks startup (false pass)
     - The start-up run begins from the EN-low operating point with the LO
       sources undriven behind 50 ohm and the largest coupling capacitor
       allowed. Both LO pins are among the settled nodes. RLO and that
       capacitor are stated in the README's pin table.
     - startup row.
   * - S2
     - Every row can pass on schematics while the drawn LNA and mixer miss
       S11 or fail LVS, and the wire from the LNA output to the mixer would
       lie in neither of two separately extracted cells.
     - blocks s11, gain, nf, psr (false pass later)
     - One drawn core cell holding the LNA, the mixer and the wire between
       them, with a configuration of kind analog, whose extracted netlist
       the benches use.
     - ``signoff/rf_core.toml`` (kind analog: DRC, LVS, extraction, the
       locked S11 row) and ``signoff/hoop.toml``, whose ``rf_core`` cell
       has its layout, so every bench simulates the extraction.
   * - S3
     - An .ac run linearises about the DC point, so K can exceed 1 while a
       loop inside the LNA oscillates. A 5 GHz oscillation also vanishes in
       a 2 ns average.
     - blocks stability (false pass)
     - The start-up run, with RF and LO undriven, takes the raw peak to peak
       at D1 and OUT over its last windows and fails above the numerical
       floor.
     - startup bench (``pp_d1_mv``, ``pp_out_mv``). ``tests/test_post.py``
       has a ringing case that must fail.

Cases of the review of the first whole circuit
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The LNA gave 18.5 dB from the pin to OUT against 13 dB in the plan,
       and a two-tone transient read -17.0 dBm at tt and -18.1 dBm at
       ff_cold against the -16 dBm of the specification. A window that
       starts early reads low, because the settling tail leaks into the
       30 MHz bin.
     - blocks iip3
     - Stage 2 loses its excess gain to an AC load (RLD, CLD) at OUT, M3 is
       degenerated harder, and the bbamp is AC coupled with more gain. See
       the design notes.
     - ``twotone`` bench and the project's own row ``iip3_twotone`` at
       every corner and LO frequency. It prints the LNA's and the mixer
       output's intercepts beside the chain's, and fails a record whose
       windows from 210 ns and 260 ns differ by more than 0.5 dB.
       ``tests/test_intercept.py`` holds the known answers.
   * - C2
     - With the LO held, the switch current steered the DC-coupled bbamp
       pair to the edge of triode, so the supply row read better than the
       circuit is.
     - blocks psr (false pass)
     - The bbamp input is AC coupled (CAP, CAN with RGP, RGN, 8 MHz) and
       its gates sit at VBG, from a replica of one twelfth of a half
       circuit.
     - ``supply`` bench: prints ``bbamp_margin_min_mv`` (vds less vdsat of
       M7 and M8 in both held states) and fails a run where it is
       negative. ``tests/test_post.py`` has both orders of a failing case.
   * - C3
     - Taking gain out of the LNA moves the worst supply rejection down by
       the same amount, because no 20 MHz path goes through the LNA's RF
       gain.
     - costs margin
     - VBM, VBP and VBN are filtered, the cascode gate is held to VDD with
       10 pF, the mirror sinks take the filtered VBN, and the cascode is
       wider. See the design notes for each path.
     - ``psr`` row, 50 draws at every corner on the extraction.
   * - C4
     - The conversion-gain bench read M3's and the bleed's currents through
       device probes, which void every run on an extraction.
     - blocks gain
     - M3's current is the drop across RS (S3 is a port of the drawn
       core), the switch current the drop across the loads, and the bleed
       their difference. RS and RL at the corner come from bench copies of
       the same size.
     - ``convgain`` on the extraction. ``tests/test_benches.py`` checks
       that the bench's copies follow the mixer's sizes.
   * - C5
     - OUT was no port of the drawn core, so the stability bench could not
       reach the LNA on the extraction, and a layout fault would have been
       caught by a probe error.
     - blocks stability (false pass)
     - OUT, X and S3 are ports of ``rf_core``. The stability bench places
       ``rf_core`` with port 2 on OUT through its DC block.
     - ``stability`` row on the extraction. The layout fault
       ``lo_gate_swap`` is caught by LVS, not by a probe.
   * - C6
     - The model's block runs would see only schematics of the LNA and the
       mixer, so a layout loss would show as a model error.
     - blocks model_gain
     - OUT is a port, so the model bench can drive the LNA and the mixer
       apart on the extraction and print the layout's loss.
     - ``model_gain`` row. The model bench simulates the LNA from the pin
       to OUT and the mixer from OUT to IFP-IFN on the extraction, and the
       same two on the schematic, and prints the difference as
       ``model.layout_loss_db``.
   * - C7
     - The noise figure at ss_hot had 0.44 dB left on the schematic, and
       the drawn M1 and its wiring add capacitance and resistance.
     - costs margin
     - A wider second stage with a larger assist, a longer Lg2, M1's gate
       fed from both ends and its source on a wide strap.
     - ``nf`` row on the extraction. The design notes give the schematic
       figure beside the extracted one.

Findings of the review of the drawn core
----------------------------------------

The drawn core, the model and the datasheet were run from a clean clone and
read at review. D1 to D7 hold for that design. A first revision of the plan's
margin table was then read by a second reviewer, who showed that it could not
hold at 1.08 V (E1 to E5). Figures of the fixes below come from the CI run
of commit b4584b0 (``.ci/run`` on a clean clone), on the extracted core with
the bbamp and bias schematics, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - VBLO's PMOS source MPX ran in triode at every corner, the held on
       switch was in triode, node X followed the IF output at 0.374 V/V and
       the supply row read 28.86 dB at ss_hot. M3's replica was one 3 um
       finger at 1:20.
     - blocks psr
     - VBLO from a copy of M3 and RS with an rppd shift, fed by a saturated
       PMOS source from the constant-gm reference (0.2 V below VDD at
       ss_hot). Switches 64 um wide. M3D at 1:5 in four 3 um fingers.
     - ``headroom`` bench: X's response 0.099 V/V held at ss_hot and
       0.070 V/V at ss_cold. ``psr`` row over 50 draws, three LO
       frequencies and four corners: worst 34.79 dB at ss_hot.
   * - D2
     - The bleed, the bbamp tails and MNC were in triode at ss_hot, and
       VBPC was a divider.
     - costs margin
     - VBPC from a long PMOS diode referred to VDD (MBC). A wide, low
       overdrive bleed and cascode. The bbamp tails from VBT.
     - ``headroom`` row at every corner: 62.6, 52.5, 79.6 and 89.7 mV
       smallest running margin at ss_hot, ss_cold, tt and ff_cold.
   * - D3
     - Each stage's gain was a transconductance times an absolute
       resistance, so gain fell 4.5 dB with best-case resistors.
     - blocks gain at the crossings
     - Constant-gm reference with an rppd resistor for M3, the bleed, VBLO
       and the bbamp tails. The bbamp's rsil loads over the reference's rppd
       keep their tempco against the chain's.
     - ``gain_crossings`` row of ``signoff/crossings.toml``: 15.72, 16.23
       and 17.40 dB at ss_hot_bcs, ss_cold_bcs and ff_hot_1v08, LO 4.5 GHz.
       With the LNA's assists compensated for the supply, the spread over
       the seven corners is 5.08 dB against 6 dB (CI run of commit
       5f96022).
   * - D4
     - LOP's gate strap ran above the switching pair and LON's below, which
       coupled LOP and LON unevenly into IFN, IFP and X.
     - costs margin (offset)
     - The pair is drawn in two rows. Each switch has its gate strapped
       above in one row and below in the other, and IFP and IFN take the
       upper level in one row each.
     - DRC and LVS of ``rf_core``. The model bench's IF offset without
       mismatch: -1.07 mV at tt and -1.12 mV at ss_hot, beside a sigma of
       2.09 and 1.98 mV over 50 draws (LO 4 GHz).
   * - D5
     - The rf_core S11 row was listed as a fault of signoff.
     - misleading
     - Plain reason in ``signoff/pending``. The row closes when the bbamp
       and the bias block are drawn.
     - ``signoff/pending``
   * - D6
     - ``offset_goal`` waited on a goal that takes only a row's figure.
     - misleading
     - Dropped. The offset is reported from the model bench's log.
     - datasheet
   * - D7
     - CI took 77 minutes against 30.
     - blocks landing later
     - Runs counted and shortened, coverage kept: the DC devices in few
       wide fingers (588 extracted transistors to 349) and the supply
       transient from a convergence check (51 s a run to 18 s).
     - The README's bench times: 44.3 minutes in the CI run of commit
       5f96022, inside the count of 45, after the two-tone transient at
       10 ps and reltol 1e-3, the offset draws in ``make offset`` and the
       start-up bench at 200 ps. The aim of 30 stays open (``ci_time``).
   * - E1
     - A fixed ceiling on VBLO at VDD - 0.3 V left M3 without margin.
     - blocks gain
     - No ceiling. VBLO is 0.86 V at ss_hot, and its source saturates.
     - ``headroom`` row
   * - E2
     - The held stack summed to 1.254 V at ss_hot against 1.08 V.
     - blocks gain or psr
     - RL of 320 ohm with the bleed at about 80 % of M3's current, so RL
       times the switch current is near 0.3 V. The bbamp's rsil loads of
       1.65 kohm give the gain back.
     - ``headroom`` bench, held margins (41.6 mV smallest at ss_hot)
   * - E3
     - Heavier degeneration of M3 would cost 6 dB.
     - blocks gain
     - Constant-gm bias instead, RS unchanged.
     - ``gain_crossings`` row
   * - E4
     - Device probes into the bbamp and the bleed's mid node break once
       they are drawn.
     - blocks psr
     - Y, the bbamp's gate bias and tail nodes are ports. The headroom
       bench reads node voltages and bench copies.
     - ``headroom`` and ``supply`` benches, both through bench copies
       (``benches/copies.sp``) now that the bbamp and the bias block are
       drawn; NR is a port of the bias cell.
   * - E5
     - The CI count did not add up.
     - blocks the CI aim
     - Counted runs, shortened runs, crossings in their own configuration.
     - ``signoff/crossings.toml`` (SIGNOFF PASS) and the README's count,
       17,458 CPU seconds of runs in the CI run of commit 5f96022.

Findings of the review of the headroom landing
----------------------------------------------

A later review ran the headroom landing over mismatch draws and worked the
kit's mismatch library by hand. The covers below hold for the CI run of
commit cfd42cb, on the extraction of the core, the bbamp and the bias block.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The headroom bench's copies of M6 and M6C had other finger counts
       than the schematic.
     - misleading
     - The copies take the schematic's sizes.
     - pytest on the headroom and supply decks against the schematics
   * - G6
     - The constant-gm reference's current had a sigma of 8.9 % over 50
       draws at tt, so gain spread with a sigma of 0.69 dB over the supply
       draws and M3's margin at ss_cold fell to 25.8 mV in one draw.
     - costs margin
     - The reference sized for matching and drawn in common centroid, one
       replica branch for VBM and VBLO, the IREF mirror and the bbamp-tail
       copy widened.
     - ``headroom_mismatch`` row (44.41 mV at ss_cold); the README's aims
       (reference sigma 1.39 % and gain sigma 0.229 dB at tt)
   * - H1
     - Width alone can't reach 2 %, since each device draws its length at
       2 nm.
     - blocks the aim
     - The pair and the PMOS mirror at 1.4 um at their W/L, the copies at
       0.5 um with their ratio set at tt, RGM in rsil to hold M3's current
       over temperature.
     - the reference sigma printed by the supply bench; ``gain_crossings``
       row (14.96 dB at ss_hot_bcs)
   * - H2
     - M3 against its replica and VBLO's own replica left 7 to 9 mV of
       margin sigma.
     - blocks the aim
     - VBM and VBLO from one branch through ROFF, M3X's current in a
       24 um M3D.
     - ``headroom_mismatch`` row; power row (15.12 mW)
   * - H3
     - Longer mirror devices slow VBP and the start-up kick.
     - blocks startup
     - The copies stay at 0.5 um. CBPF went to 8 pF for the drawn VBP's
       supply path, and MS4 kicks VBP with PG, so the kick hands over once
       at every corner.
     - ``startup`` row (638 ns at ss_hot); design notes
   * - H4
     - The bench copies took their own mismatch draw.
     - misleading
     - Copies without mismatch, each carrying its device's current at its
       gate voltage and vds, compared once with direct probes over 50
       draws at ss_cold (0.48 mV of sigma at M3).
     - design notes; pytest on the decks' copies
   * - H5
     - The plan made 40 mV a row, where the locked row holds 0 mV.
     - misleading
     - The row holds 0 mV in every draw and the headroom post prints the
       40 mV budget beside it.
     - ``headroom_mismatch`` row and its printed budget

Findings of the review of the crossings
---------------------------------------

A later review ran the supply bench at the crossings with the LO pins held as
in use, and read the documents against the project's runs. The covers below
hold for the CI run of commit 9678faf.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - I1
     - Held as in use and read settled, supply rejection fell to 27.2 dB at
       ss_hot_bcs (MPM in triode).
     - blocks psr
     - MPM's gate fed apart from VBP, RBF 10 kohm, M9R 16 um.
     - ``psr_crossings``, ``psr_crossings_draws`` rows
   * - I2
     - The documents had the LNA's currents follow IREF one for one and hold
       within 3 % over the supply, and named no supply ramp.
     - misleading
     - Both statements withdrawn, the ramp named.
     - README pin table; datasheet operation and tables
