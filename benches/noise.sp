* HOOP LNA noise figure, .noise at OUT with the mixer attached, referred to the RF source

.include $ROOT/design/hoop_rx.spice

XDUT vdd 0 rfin lop lon bbp bbn iref en hoop_rx

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

* RF source, 50 ohm
* The source resistor is noiseless so that the post script can put the source
* at 290 K at every corner. inoise is then the added noise at the source EMF.
VRF rfemf 0 dc 0 ac 1
RRF rfemf rfin 50 noisy=0

* LO pins at their bias, drivers idle behind 50 ohm and the DC blocks
VLOP lopemf 0 dc 0
VLON lonemf 0 dc 0
RLOP lopemf lopc 50
RLON lonemf lonc 50
CLOP lopc lop 10p
CLON lonc lon 10p

* baseband loads
CBBP bbp 0 1p
CBBN bbn 0 1p

* keep the default solver, KLU breaks .noise
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
let i_stage1 = i(l.xdut.xls1.l1)
let i_stage2 = i(l.xdut.xls2.l1)
let i_supply = -i(vdd)
let v_d1 = v(xdut.d1)
let v_out = v(xdut.out)
let v_x = v(xdut.x)
let v_vblo = v(xdut.vblo)
print i_stage1 i_stage2 i_supply v_d1 v_out v_x v_vblo

noise v(xdut.out) vrf lin 35 3.1e9 4.8e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
