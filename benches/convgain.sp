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

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op

* operating point, LO pins at their bias
let i_stage1_ma = 1e3 * l.xdut.xls1.l1#branch
let i_stage2_ma = 1e3 * l.xdut.xls2.l1#branch
let i_m3_ma = 1e3 * abs(@n.xdut.xcore.xmix.xm3.nsg13_lv_nmos[ids])
let i_bleed_ma = 1e3 * abs(@n.xdut.xcore.xmix.xm6.nsg13_lv_pmos[ids])
let i_switch_ma = i_m3_ma - i_bleed_ma
let v_d1 = v(xdut.d1)
let v_out = v(xdut.out)
let v_x = v(xdut.xcore.xmix.x)
let v_blo = v(xdut.vblo)
let v_bm = v(xdut.vbm)
let v_if_cm = (v(xdut.ifp) + v(xdut.ifn)) / 2
let v_bb_cm = (v(bbp) + v(bbn)) / 2
let i_vdd_ma = -1e3 * i(vdd)
print i_stage1_ma i_stage2_ma i_m3_ma i_bleed_ma i_switch_ma v_d1 v_out v_x v_blo v_bm v_if_cm v_bb_cm i_vdd_ma
tran 4p 40n 0 4p
wrdata convgain_tran.txt v(rfin) v(bbp) v(bbn)
.endc
.end
