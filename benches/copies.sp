* HOOP bench copies of devices, biased at a device's current and voltages
* Extracted devices are renumbered and can't be probed, so each copy carries its device's
* current at its device's gate voltage and vds, and gives its saturation voltage. The current
* is drawn from the copy's source, which settles where the copy's own vgs carries it, and the
* drain follows the source by the device's vds. The copy's overdrive is then the device's own
* whatever its threshold draw, and copies take no mismatch of their own. RS ties the source
* near the device's (its nA are no error) to keep Newton off a solution with the copy cut off.
* Nothing here loads the chain.
.subckt copy_n current dut_g dut_d dut_s w=1u l=0.13u ng=1
EG g 0 dut_g 0 1
BD d 0 V = v(s) + v(dut_d) - v(dut_s)
GI s 0 current 0 1
ES home 0 dut_s 0 1
RS s home 1e6
XM d g s 0 sg13_lv_nmos w={w} l={l} ng={ng} mm_ok=0
.ends copy_n
.subckt copy_p current dut_g dut_d dut_s dut_b w=1u l=0.13u ng=1
EG g 0 dut_g 0 1
BD d 0 V = v(s) + v(dut_d) - v(dut_s)
BB b 0 V = v(s) + v(dut_b) - v(dut_s)
GI 0 s current 0 1
ES home 0 dut_s 0 1
RS s home 1e6
XM d g s b sg13_lv_pmos w={w} l={l} ng={ng} mm_ok=0
.ends copy_p

* Device currents from the drops across bench copies of the resistors they flow through
.subckt sensed_rppd current a b w=1u l=1u
EV top 0 a b 1
VSENSE top bottom 0
XR bottom 0 0 rppd w={w} l={l} mm_ok=0
HSENSE current 0 VSENSE 1
.ends sensed_rppd
.subckt sensed_rsil current a b w=1u l=1u
EV top 0 a b 1
VSENSE top bottom 0
XR bottom 0 0 rsil w={w} l={l} mm_ok=0
HSENSE current 0 VSENSE 1
.ends sensed_rsil
