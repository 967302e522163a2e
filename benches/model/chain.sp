* HOOP model: the whole chain's conversion gain, transient at the step of the supply bench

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

* reltol 1e-3 keeps the 10 ps step at its ceiling. At 1e-4 the step control took uneven
* steps, and the mixer's fitted intercept read 3 to 7 % above a 5 ps reference at ss_cold
* (doc/design_notes.md, tolerance of the model's sweeps).
.options reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(bbp) v(bbn) v(xdut.out) v(xdut.ifp) v(xdut.ifn)
tran 10p 30n 9.9n 10p
wrdata chain_tran.txt v(rfin) v(bbp) v(bbn) v(xdut.out) v(xdut.ifp) v(xdut.ifn)
.endc
.end
