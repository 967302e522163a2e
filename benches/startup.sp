* HOOP start-up after the enable edge, LO and RF undriven

.include $ROOT/design/hoop_rx.spice
.param clo=22p

XDUT vdd 0 rfin lop lon bbp bbn iref en hoop_rx

* supply, reference and enable, as PWL sources that the ramp run alters
VDD vdd 0 pwl(0 {vdd} 1 {vdd})
IREF vdd iref pwl(0 50u 1 50u)
VEN enemf 0 pwl(0 0 20n 0 20.1n {vdd})
REN enemf en 100

* RF and LO sources at zero EMF behind their 50 ohm, LO coupling at
* the largest value that the datasheet allows
VRF rfemf 0 0
RRF rfemf rfin 50
VLOP lopemf 0 0
VLON lonemf 0 0
RLOP lopemf lopc 50
RLON lonemf lonc 50
CLOP lopc lop {clo}
CLON lonc lon {clo}

* baseband loads
CBBP bbp 0 1p
CBBN bbn 0 1p

.save i(vdd) v(vdd) v(rfin) v(lop) v(lon) v(bbp) v(bbn) v(iref) v(en)
+ v(xdut.d1) v(xdut.out) v(xdut.x) v(xdut.vblo) v(xdut.vbm) v(xdut.vbl)
+ v(xdut.vbn) v(xdut.vbt) v(xdut.vbp) v(xdut.vbpc) v(xdut.ifp) v(xdut.ifn)
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* power-down state, EN low
op
let off_rfin_v = v(rfin)
let off_lop_v = v(lop)
let off_lon_v = v(lon)
let off_bbp_v = v(bbp)
let off_bbn_v = v(bbn)
let off_iref_v = v(iref)
let off_en_v = v(en)
let off_vdd_na = (-i(vdd) - @iref[pwl][1]) * 1e9
print off_rfin_v off_lop_v off_lon_v off_bbp_v off_bbn_v off_iref_v off_en_v off_vdd_na

* enable edge
* Keep the default trapezoidal integration, since gear damps ringing and
* could hide an oscillation in the LNA. The step is at most 200 ps, and the
* truncation-error control shortens it wherever a node rings. At 50 ps the
* narrower core read the same settling within one 2 ns window at tt and ss_cold,
* in four times the time (doc/design_notes.md, step of the start-up bench).
tran 200p 1820n 0 200p
wrdata startup_tran.txt i(vdd) v(lop) v(lon) v(xdut.d1) v(xdut.out) v(xdut.x) v(xdut.vblo) v(xdut.vbm)
+ v(xdut.vbl) v(xdut.vbn) v(xdut.vbt) v(xdut.vbp) v(xdut.vbpc) v(xdut.ifp) v(xdut.ifn) v(bbp) v(bbn)
let t_enable = @ven[pwl][2]
print t_enable

* supply ramp, EN and the reference following the supply
* The record must hold twice the slowest settling after the ramp's end, 610 ns
* at ss_hot in the CI run of commit 9678faf, against the 1300 ns recorded, so it stays at 1820 ns.
let supply = @vdd[pwl][1]
alter @vdd[pwl] = [ 0 0 20n 0 520n $&supply ]
alter @ven[pwl] = [ 0 0 20n 0 520n $&supply ]
alter @iref[pwl] = [ 0 0 20n 0 520n 50u ]
tran 200p 1820n 0 200p
wrdata startup_ramp.txt i(vdd) v(lop) v(lon) v(xdut.d1) v(xdut.out) v(xdut.x) v(xdut.vblo) v(xdut.vbm)
+ v(xdut.vbl) v(xdut.vbn) v(xdut.vbt) v(xdut.vbp) v(xdut.vbpc) v(xdut.ifp) v(xdut.ifn) v(bbp) v(bbn)
let t_ramp_end = @vdd[pwl][4]
print t_ramp_end
.endc
.end
