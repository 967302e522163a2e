* HOOP LNA stability, S-parameters of the drawn core from RFIN to OUT, the mixer attached

.include $ROOT/design/hoop_rx.spice

* supply, shared by the LNA alone and the whole front end
VDD vdd 0 {vdd}

* drawn core alone, pad and inductors as in hoop_rx, LO pins on their pads
XPRF p1 0 hoop_pad
XLG1 p1 rfi hoop_inductor l=1.4n
XLS1 s1 0 hoop_inductor l=0.4n
XLG2 d1 l2 hoop_inductor l=2.2n
XLS2 s2 0 hoop_inductor l=0.3n
XCORE vdd 0 enb vbl rfi s1 d1 l2 s2 out lop1 lon1 vbm vbp vbpc vblo ifp ifn x s3 y rf_core
XPLOP lop1 0 hoop_pad
XPLON lon1 0 hoop_pad
XBIAS vdd 0 iref en enb vbl vbm vbn vbp vbpc vblo vbt nr bias
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

* ports, 50 ohm each
* OUT has no DC path in hoop_rx (the mixer's Cc blocks it), so port 2 goes through
* a DC block to keep the LNA at its own operating point. 10 nF is 0.16 ohm at 0.1 GHz.
VE1 e1 0 dc 0 ac 1
R1 e1 p1 50
VE2 e2 0 dc 0 ac 0
R2 e2 p2 50
CDC p2 out 10n

* whole front end for the operating-point comparison
XDUT vdd 0 rfin lop lon bbp bbn irefx enx hoop_rx
IREFX vdd irefx 50u
VENX enxemf 0 {vdd}
RENX enxemf enx 100
RRF rfin 0 50
VLOP lopemf 0 dc 0
VLON lonemf 0 dc 0
RLOP lopemf lopc 50
RLON lonemf lonc 50
CLOP lopc lop 10p
CLON lonc lon 10p
CBBP bbp 0 1p
CBBN bbn 0 1p

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
let i1_alone = i(l.xls1.l1)
let i1_top = i(l.xdut.xls1.l1)
let i2_alone = i(l.xls2.l1)
let i2_top = i(l.xdut.xls2.l1)
let d1_alone = v(d1)
let d1_top = v(xdut.d1)
let out_alone = v(out)
let out_top = v(xdut.out)
let vbl_alone = v(vbl)
let vbl_top = v(xdut.vbl)
let x_top = v(xdut.x)
let vblo_top = v(xdut.vblo)
print i1_alone i1_top i2_alone i2_top d1_alone d1_top out_alone out_top vbl_alone vbl_top x_top vblo_top

* port 1 driven, then port 2
ac lin 399 0.1e9 20e9
wrdata stability_p1.txt v(p1) v(p2) v(e1)
alter ve1 acmag = 0
alter ve2 acmag = 1
ac lin 399 0.1e9 20e9
wrdata stability_p2.txt v(p1) v(p2) v(e2)
.endc
.end
