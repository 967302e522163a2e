* HOOP model: the chain with the LO running, RF at the pin, read at OUT and at IFP-IFN

.param flo=4e9 fif=50e6 arf=4m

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

* 10 ns of settling and one IF period, at the step of the supply bench
save v(out) v(ifp) v(ifn)
tran 10p 30n 9.9n 10p
wrdata running_tran.txt v(out) v(ifp) v(ifn)
.endc
.end
