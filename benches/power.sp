* HOOP supply power with the LO running

.include $ROOT/design/hoop_rx.spice
.param flo=4e9

XDUT vdd 0 rfin lop lon bbp bbn iref en hoop_rx

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

* RF source at zero EMF behind its 50 ohm
VRF rfemf 0 0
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

.save v(vdd) i(vdd)
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 5p 25n 5n 5p
wrdata power_tran.txt v(vdd) i(vdd)
.endc
.end
