* HOOP model: the LNA's small-signal gain from the pin to OUT, LO pins idle at their bias

.param frf=4.05e9
.csparam frf={frf}

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

* RF through 50 ohm
VRF rfemf 0 dc 0 ac 1
RRF rfemf rfin 50

* LO drivers idle behind 50 ohm and the DC blocks
VLOP lopemf 0 0
VLON lonemf 0 0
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
ac lin 1 $&frf $&frf
let lna_gain = mag(v(out) / v(rfin))
print lna_gain
.endc
.end
