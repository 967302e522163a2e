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
* A DC block can't hold a pin at a level, so each one has a bypass that is open (1 Tohm) for
* the transient and altered to 1 mohm before the .ac. The LO sources then drive the pins
* through their 50 ohm at DC, and their DC values are altered to VBLO + 0.3 V and VBLO - 0.3 V.
RHOLDP lopc lop 1e12
RHOLDN lonc lon 1e12

* baseband loads
CBBP bbp 0 1p
CBBN bbn 0 1p

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* operating point
op
print v(xdut.d1) v(xdut.out) v(xdut.x) v(xdut.vblo) v(xdut.vbm) v(xdut.ifp) v(xdut.ifn) v(bbp) v(bbn) i(vdd)
let hold_high = v(xdut.vblo) + 0.3
let hold_low = v(xdut.vblo) - 0.3
set lo_high = "$&hold_high"
set lo_low = "$&hold_low"

* conversion gain
* A 15 ps step at reltol 1e-3, 6 ns of settling and one IF period: on the extracted core
* at tt, LO 4.5 GHz, this reads 0.03 dB above a 5 ps step, and within 0.15 dB of the
* steady state at every phase of the RF tone, against 0.24 dB above for the 10 ps step
* at reltol 1e-4, whose uneven steps upset the fit (doc/design_notes.md, convergence of
* the supply bench). The operating points and the .ac keep reltol 1e-4.
save v(rfin) v(bbp) v(bbn)
option reltol=1e-3
tran 15p 26n 5.9n 15p
option reltol=1e-4
wrdata supply_tran.txt v(rfin) v(bbp) v(bbn)
delete all

* LO held, LOP high
alter rholdp = 1e-3
alter rholdn = 1e-3
alter vlop dc = $lo_high
alter vlon dc = $lo_low
op
let imbalance_lo_high = v(xdut.ifp) - v(xdut.ifn)
let x_lo_high = v(xdut.x)
let vblo_lo_high = v(xdut.vblo)
let margin_m7_lo_high = @n.xdut.xbb.xm7.nsg13_lv_nmos[vds] - @n.xdut.xbb.xm7.nsg13_lv_nmos[vdss]
let margin_m8_lo_high = @n.xdut.xbb.xm8.nsg13_lv_nmos[vds] - @n.xdut.xbb.xm8.nsg13_lv_nmos[vdss]
print imbalance_lo_high x_lo_high vblo_lo_high margin_m7_lo_high margin_m8_lo_high
ac lin 1 20e6 20e6
wrdata supply_ac_lo_high.txt v(bbp) v(bbn)

* LO held, LOP low
alter vlop dc = $lo_low
alter vlon dc = $lo_high
op
let imbalance_lo_low = v(xdut.ifp) - v(xdut.ifn)
let x_lo_low = v(xdut.x)
let vblo_lo_low = v(xdut.vblo)
let margin_m7_lo_low = @n.xdut.xbb.xm7.nsg13_lv_nmos[vds] - @n.xdut.xbb.xm7.nsg13_lv_nmos[vdss]
let margin_m8_lo_low = @n.xdut.xbb.xm8.nsg13_lv_nmos[vds] - @n.xdut.xbb.xm8.nsg13_lv_nmos[vdss]
print imbalance_lo_low x_lo_low vblo_lo_low margin_m7_lo_low margin_m8_lo_low
ac lin 1 20e6 20e6
wrdata supply_ac_lo_low.txt v(bbp) v(bbn)
.endc
.end
