* HOOP model: the mixer alone, one RF tone driven at OUT, read at IFP-IFN and at S3

.param flo=4e9 fif=50e6 aout=20m

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

* RF pin idle behind 50 ohm
VRF rfemf 0 0
RRF rfemf rfin 50

* RF at OUT through 50 ohm and a bench DC block, so the LNA keeps its operating point
VOUT outemf 0 dc 0 sin(0 {aout} {flo + fif})
ROUT outemf outc 50
COUT outc out 100p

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

* reltol 1e-3 keeps the 10 ps step at its ceiling. At 1e-4 the step control took uneven
* steps, and the mixer's fitted intercept read 3 to 7 % above a 5 ps reference at ss_cold
* (doc/design_notes.md, tolerance of the model's sweeps).
.options reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
op

* The switch current sets where the mixer clips, read from the load drops as in the
* conversion-gain bench.
let r_rs = -0.1 / i(vrsref)
let r_rl = -0.1 / i(vrlref)
let i_m3 = v(s3) / r_rs
let i_switch = (2 * v(vdd) - v(ifp) - v(ifn)) / r_rl
let v_if_cm = (v(ifp) + v(ifn)) / 2
print r_rs r_rl i_m3 i_switch v_if_cm

* 3 ns of settling and one IF period, at the step of the supply bench. The run without RF
* takes the LO's own settling out of the tones, so the RF alone must settle.
save v(out) v(s3) v(ifp) v(ifn)
tran 10p 23n 2.9n 10p
wrdata mixer_tran.txt v(out) v(s3) v(ifp) v(ifn)
.endc
.end
