* HOOP supply rejection, conversion gain then VDD to baseband with the LO held

.include $ROOT/design/hoop_rx.spice
.param flo=4e9 fif=50e6 arf=4m

XDUT vdd 0 rfin lop lon bbp bbn iref en hoop_rx

* supply, reference and enable
* IREF and EN hang from VDD, so that the ripple reaches the bias block as it would on the chip.
VDD vdd 0 dc {vdd} ac 1
IREF vdd iref 50u
REN vdd en 100

* RF through 50 ohm, a few mV at the pin
VRF rfemf 0 dc 0 sin(0 {arf} {flo + fif})
RRF rfemf rfin 50

* LO, 0.6 V peak differential, AC coupled through 50 ohm
VLOP lopemf 0 dc 0 sin(0 0.3 {flo})
VLON lonemf 0 dc 0 sin(0 -0.3 {flo})
RLOP lopemf lopc 50
RLON lonemf lonc 50
CLOP lopc lop 10p
CLON lonc lon 10p

* LO hold
* Each pin is held at its level by a DC feed through a 1 H choke, open at 20 MHz, so that the pin
* still sees its 50 ohm and 10 pF as in use. The feed is cut (1 Tohm) for the transient and
* closed before the .ac, with the source at VBLO + 0.3 V or VBLO - 0.3 V.
VHOLDP holdp 0 dc 0
VHOLDN holdn 0 dc 0
RFEEDP holdp feedp 1e12
RFEEDN holdn feedn 1e12
LFEEDP feedp lop 1
LFEEDN feedn lon 1

* baseband loads
CBBP bbp 0 1p
CBBN bbn 0 1p

* Bench copies of the bbamp's input pair, for their margins with the LO held
.include $ROOT/benches/copies.sp
XIRB1 i7 vdd bbn sensed_rsil w=2e-06 l=4.725e-04
XIRB2 i8 vdd bbp sensed_rsil w=2e-06 l=4.725e-04
XM7 i7 xdut.vbg bbn xdut.sp copy_n w=48u l=0.26u ng=8
XM8 i8 xdut.vbg bbp xdut.sn copy_n w=48u l=0.26u ng=8

.options reltol=1e-4 keepopinfo
.control
set wr_singlescale
set wr_vecnames

* operating point
op
print v(xdut.nr) v(xdut.d1) v(xdut.out) v(xdut.x) v(xdut.vblo) v(xdut.vbm) v(xdut.ifp) v(xdut.ifn) v(bbp) v(bbn) i(vdd)
let hold_high = v(xdut.vblo) + 0.3
let hold_low = v(xdut.vblo) - 0.3
set lo_high = "$&hold_high"
set lo_low = "$&hold_low"

* conversion gain
* A 15 ps step at reltol 1e-3, 26 ns of settling and one IF period. 15 ps reads within 0.05 dB
* of 10 ps at tt and ss_hot (doc/design_notes.md, convergence of the supply bench on the narrower
* core). The LO's start and the bbamp's input coupling take about 25 ns to settle, and a window
* from 6 ns read up to 0.4 dB off, high or low with the phase of the RF tone (doc/design_notes.md,
* supply bench: LO held as in use, and a settled gain). At reltol 1e-4 the uneven steps upset
* the fit, so only the operating points and the .ac keep it.
save v(rfin) v(bbp) v(bbn)
option reltol=1e-3
tran 15p 46n 25.9n 15p
option reltol=1e-4
wrdata supply_tran.txt v(rfin) v(bbp) v(bbn)
delete all

* LO held, LOP high
* The held-state figures are read from the operating point that each .ac keeps
* (keepopinfo, the plot just before the .ac's own), to avoid solving it twice.
alter rfeedp = 1e-3
alter rfeedn = 1e-3
alter vholdp dc = $lo_high
alter vholdn dc = $lo_low
ac lin 1 20e6 20e6
wrdata supply_ac_lo_high.txt v(bbp) v(bbn)
setplot previous
let imbalance_lo_high = v(xdut.ifp) - v(xdut.ifn)
let x_lo_high = v(xdut.x)
let vblo_lo_high = v(xdut.vblo)
let margin_m7_lo_high = v(bbn) - v(xdut.sp) - @n.xm7.xm.nsg13_lv_nmos[vdss]
let margin_m8_lo_high = v(bbp) - v(xdut.sn) - @n.xm8.xm.nsg13_lv_nmos[vdss]
print imbalance_lo_high x_lo_high vblo_lo_high margin_m7_lo_high margin_m8_lo_high

* LO held, LOP low
alter vholdp dc = $lo_low
alter vholdn dc = $lo_high
ac lin 1 20e6 20e6
wrdata supply_ac_lo_low.txt v(bbp) v(bbn)
setplot previous
let imbalance_lo_low = v(xdut.ifp) - v(xdut.ifn)
let x_lo_low = v(xdut.x)
let vblo_lo_low = v(xdut.vblo)
let margin_m7_lo_low = v(bbn) - v(xdut.sp) - @n.xm7.xm.nsg13_lv_nmos[vdss]
let margin_m8_lo_low = v(bbp) - v(xdut.sn) - @n.xm8.xm.nsg13_lv_nmos[vdss]
print imbalance_lo_low x_lo_low vblo_lo_low margin_m7_lo_low margin_m8_lo_low
.endc
.end
