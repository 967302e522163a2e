* HOOP model: the LNA alone, one RF tone from the pin to OUT, LO pins idle at their bias

.param flo=4e9 fif=50e6 arf=10m

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

* RF through 50 ohm
VRF rfemf 0 dc 0 sin(0 {arf} {flo + fif})
RRF rfemf rfin 50

* LO drivers idle behind 50 ohm and the DC blocks
* Without the LO the record needs whole periods of the RF tone alone, about 7 ns.
VLOP lopemf 0 0
VLON lonemf 0 0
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
save v(rfin) v(out)
tran 10p 12.1n 4.9n 10p
wrdata lna_tran.txt v(rfin) v(out)
.endc
.end
