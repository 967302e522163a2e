* HOOP conversion gain, coherent FFT of the baseband at LO + 50 MHz

.include $ROOT/design/hoop_rx.spice
.param flo=4e9 fif=50e6 arf=4m

XDUT vdd 0 rfin lop lon bbp bbn iref en hoop_rx

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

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

* baseband loads
CBBP bbp 0 1p
CBBN bbn 0 1p

* copies of RS and RL
XRSREF rsref 0 0 rppd w=8e-06 l=9.6e-07
XRLREF rlref 0 0 rppd w=2e-06 l=2.199e-06
VRSREF rsref 0 0.1
VRLREF rlref 0 0.1

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op

* operating point, LO pins at their bias
* The mixer's currents come from the drops across RS and the loads, because extracted devices
* are renumbered and a device probe voids the run. RS and RL at this corner are read from bench
* copies of the same size.
let r_rs = -0.1 / i(vrsref)
let r_rl = -0.1 / i(vrlref)
let i_stage1_ma = 1e3 * l.xdut.xls1.l1#branch
let i_stage2_ma = 1e3 * l.xdut.xls2.l1#branch
let i_m3_ma = 1e3 * v(xdut.s3) / r_rs
let i_switch_ma = 1e3 * (2 * v(vdd) - v(xdut.ifp) - v(xdut.ifn)) / r_rl
let i_bleed_ma = i_m3_ma - i_switch_ma
let v_d1 = v(xdut.d1)
let v_out = v(xdut.out)
let v_x = v(xdut.x)
let v_blo = v(xdut.vblo)
let v_bm = v(xdut.vbm)
let v_if_cm = (v(xdut.ifp) + v(xdut.ifn)) / 2
let v_bb_cm = (v(bbp) + v(bbn)) / 2
let i_vdd_ma = -1e3 * i(vdd)
print r_rs r_rl i_stage1_ma i_stage2_ma i_m3_ma i_bleed_ma i_switch_ma v_d1 v_out v_x v_blo v_bm v_if_cm v_bb_cm i_vdd_ma
tran 4p 40n 0 4p
wrdata convgain_tran.txt v(rfin) v(bbp) v(bbn)
.endc
.end
