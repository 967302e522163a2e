* HOOP model: DC offset of one mismatch draw, baseband from .op, IF from a short transient with the LO running

.param flo=4e9 tstop=5n tstart=2.9n

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

* RF pin idle behind 50 ohm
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

* The control section can't read .param values, so the times come in as voltages.
VTSTOP tstopnode 0 {tstop}
VTSTART tstartnode 0 {tstart}

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* steady state
* The bbamp is AC coupled, so its operating point stands for the baseband's settled level
* with the LO running, within about 0.1 mV (see doc/design_notes.md).
op
let bb_offset = v(bbp) - v(bbn)
let stop_time = v(tstopnode)
let start_time = v(tstartnode)
set stop = "$&stop_time"
set start = "$&start_time"
print bb_offset

* LO running
* A 20 ps step reads the IF's DC within 4 uV of a 10 ps step and takes three quarters of
* the time, which keeps a draw under 10 s on the extracted core.
save v(ifp) v(ifn) v(bbp) v(bbn)
tran 20p $stop $start 20p
wrdata offset_tran.txt v(ifp) v(ifn) v(bbp) v(bbn)
.endc
.end
