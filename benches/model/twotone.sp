* HOOP two-tone intercept, tones at LO + 50 MHz and LO + 70 MHz

.include $ROOT/design/hoop_rx.spice
.param flo=4e9 f1=50e6 f2=70e6

* EMF for -40 dBm available from 50 ohm, 2 * sqrt(2 * 50 ohm * 0.1 uW)
.param arf=6.325m

XDUT vdd 0 rfin lop lon bbp bbn iref en hoop_rx

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

* two RF tones in series behind one 50 ohm
VRF1 rfemf1 0 dc 0 sin(0 {arf} {flo + f1})
VRF2 rfemf rfemf1 dc 0 sin(0 {arf} {flo + f2})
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

* At reltol 1e-3 the step stays at its ceiling. At 1e-4 the step control takes uneven steps,
* and a 6 ps step read the intercept 0.49 dB low.
.options reltol=1e-3
.control
set wr_singlescale
set wr_vecnames

* The post script reads 100 ns windows from 210 ns and from 260 ns, which must agree. The
* bias filters and the bbamp's AC coupling leave a tail after the LO starts. On the extracted
* core at ss_hot and 4.5 GHz the windows from 110 ns and 160 ns still differ by 1.6 dB.
* A 10 ps step reads the intercept within 0.04 dB of a 4 ps step at reltol 1e-4, in two
* fifths of the time; at 12 ps it moved by 0.13 dB at tt (doc/design_notes.md).
save v(rfin) v(bbp) v(bbn) v(xdut.out) v(xdut.ifp) v(xdut.ifn)
tran 10p 360n 0 10p
wrdata twotone_tran.txt v(rfin) v(bbp) v(bbn) v(xdut.out) v(xdut.ifp) v(xdut.ifn)
.endc
.end
