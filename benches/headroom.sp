* HOOP headroom, drain-source margins of the mixer and bbamp devices, LO at its bias and held

.include $ROOT/design/hoop_rx.spice
.param flo=4e9

XDUT vdd 0 rfin lop lon bbp bbn iref en hoop_rx

* supply, reference and enable, hung from VDD as in the supply bench
VDD vdd 0 dc {vdd} ac 1
IREF vdd iref 50u
REN vdd en 100

* RF idle behind 50 ohm
VRF rfemf 0 0
RRF rfemf rfin 50

* LO through 50 ohm and its coupling capacitors, each bypassed (1 mohm) for the held states.
* The margins are DC and the same with the supply bench's choke feed, but the held pins then sit
* on 50 ohm to AC ground, and X's response to VDD leaves out the ripple that RLO brings to them.
VLOP lopemf 0 dc 0 sin(0 0.3 {flo})
VLON lonemf 0 dc 0 sin(0 -0.3 {flo})
RLOP lopemf lopc 50
RLON lonemf lonc 50
CLOP lopc lop 10p
CLON lonc lon 10p
RHOLDP lopc lop 1e12
RHOLDN lonc lon 1e12

* baseband loads
CBBP bbp 0 1p
CBBN bbn 0 1p

* Bench copies of the devices and of the resistors that sense their currents
.include $ROOT/benches/copies.sp
XIRS i3 xdut.s3 0 sensed_rppd w=8e-06 l=9.6e-07
XIRL1 i5 vdd xdut.ifp sensed_rppd w=2e-06 l=2.199e-06
XIRL2 i4 vdd xdut.ifn sensed_rppd w=2e-06 l=2.199e-06
XIRB1 i7 vdd bbn sensed_rsil w=2e-06 l=4.725e-04
XIRB2 i8 vdd bbp sensed_rsil w=2e-06 l=4.725e-04
XIRDEG ideg xdut.sp xdut.sn sensed_rppd w=2e-06 l=9.6e-07
BI6 i6 0 V = v(i3) - v(i4) - v(i5)
BI9 i9 0 V = v(i7) - v(ideg)
BI10 i10 0 V = v(i8) + v(ideg)

* sizes as in design/mixer.sch and design/bbamp.sch
XM3 i3 xdut.vbm xdut.x xdut.s3 copy_n w=60u l=0.13u ng=20
XM4 i4 lop xdut.ifn xdut.x copy_n w=64u l=0.13u ng=32
XM5 i5 lon xdut.ifp xdut.x copy_n w=64u l=0.13u ng=32
XM6 i6 xdut.vbp xdut.y vdd vdd copy_p w=400u l=0.5u ng=40
XM6C i6 xdut.vbpc xdut.x xdut.y vdd copy_p w=120u l=0.13u ng=20
XM7 i7 xdut.vbg bbn xdut.sp copy_n w=48u l=0.26u ng=8
XM8 i8 xdut.vbg bbp xdut.sn copy_n w=48u l=0.26u ng=8
XM9 i9 xdut.vbt xdut.sp 0 copy_n w=48u l=0.5u ng=24
XM10 i10 xdut.vbt xdut.sn 0 copy_n w=48u l=0.5u ng=24

.options reltol=1e-4 keepopinfo
.control
set wr_singlescale
set wr_vecnames

* LO pins at their bias
op
let hold_high = v(xdut.vblo) + 0.3
let hold_low = v(xdut.vblo) - 0.3
set lo_high = "$&hold_high"
set lo_low = "$&hold_low"
let m3_vds = v(xdut.x) - v(xdut.s3)
let m3_vdss = @n.xm3.xm.nsg13_lv_nmos[vdss]
let m4_vds = v(xdut.ifn) - v(xdut.x)
let m4_vdss = @n.xm4.xm.nsg13_lv_nmos[vdss]
let m5_vds = v(xdut.ifp) - v(xdut.x)
let m5_vdss = @n.xm5.xm.nsg13_lv_nmos[vdss]
let m6_vds = v(vdd) - v(xdut.y)
let m6_vdss = @n.xm6.xm.nsg13_lv_pmos[vdss]
let m6c_vds = v(xdut.y) - v(xdut.x)
let m6c_vdss = @n.xm6c.xm.nsg13_lv_pmos[vdss]
let m7_vds = v(bbn) - v(xdut.sp)
let m7_vdss = @n.xm7.xm.nsg13_lv_nmos[vdss]
let m8_vds = v(bbp) - v(xdut.sn)
let m8_vdss = @n.xm8.xm.nsg13_lv_nmos[vdss]
let m9_vds = v(xdut.sp)
let m9_vdss = @n.xm9.xm.nsg13_lv_nmos[vdss]
let m10_vds = v(xdut.sn)
let m10_vdss = @n.xm10.xm.nsg13_lv_nmos[vdss]
print v(vdd) v(xdut.nr) v(xdut.x) v(xdut.s3) v(xdut.y) v(xdut.ifp) v(xdut.ifn) v(xdut.vblo) v(xdut.vbm) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbg) v(xdut.sp) v(xdut.sn) v(bbp) v(bbn)
let reference = v(xdut.nr)
wrdata headroom_running.txt reference m3_vds m3_vdss m4_vds m4_vdss m5_vds m5_vdss m6_vds m6_vdss m6c_vds m6c_vdss m7_vds m7_vdss m8_vds m8_vdss m9_vds m9_vdss m10_vds m10_vdss

* LO held, LOP high
* Each held state is read from the operating point that its .ac keeps (keepopinfo, the plot
* before the .ac's own), to avoid solving it twice.
* The DC blocks are bypassed and the LO sources drive the pins at VBLO + 0.3 V and VBLO - 0.3 V,
* as in the supply bench.
alter rholdp = 1e-3
alter rholdn = 1e-3
alter vlop dc = $lo_high
alter vlon dc = $lo_low
ac lin 1 20e6 20e6
wrdata headroom_ac_lo_high.txt v(xdut.x)
setplot previous
let m3_vds = v(xdut.x) - v(xdut.s3)
let m3_vdss = @n.xm3.xm.nsg13_lv_nmos[vdss]
let m6_vds = v(vdd) - v(xdut.y)
let m6_vdss = @n.xm6.xm.nsg13_lv_pmos[vdss]
let m6c_vds = v(xdut.y) - v(xdut.x)
let m6c_vdss = @n.xm6c.xm.nsg13_lv_pmos[vdss]
let m4_vds = v(xdut.ifn) - v(xdut.x)
let m4_vdss = @n.xm4.xm.nsg13_lv_nmos[vdss]
let m5_vds = v(xdut.ifp) - v(xdut.x)
let m5_vdss = @n.xm5.xm.nsg13_lv_nmos[vdss]
print v(xdut.x) v(xdut.y) v(xdut.ifp) v(xdut.ifn) v(lop) v(lon)
wrdata headroom_lo_high.txt m3_vds m3_vdss m6_vds m6_vdss m6c_vds m6c_vdss m4_vds m4_vdss m5_vds m5_vdss

* LO held, LOP low
alter vlop dc = $lo_low
alter vlon dc = $lo_high
ac lin 1 20e6 20e6
wrdata headroom_ac_lo_low.txt v(xdut.x)
setplot previous
let m3_vds = v(xdut.x) - v(xdut.s3)
let m3_vdss = @n.xm3.xm.nsg13_lv_nmos[vdss]
let m6_vds = v(vdd) - v(xdut.y)
let m6_vdss = @n.xm6.xm.nsg13_lv_pmos[vdss]
let m6c_vds = v(xdut.y) - v(xdut.x)
let m6c_vdss = @n.xm6c.xm.nsg13_lv_pmos[vdss]
let m4_vds = v(xdut.ifn) - v(xdut.x)
let m4_vdss = @n.xm4.xm.nsg13_lv_nmos[vdss]
let m5_vds = v(xdut.ifp) - v(xdut.x)
let m5_vdss = @n.xm5.xm.nsg13_lv_nmos[vdss]
print v(xdut.x) v(xdut.y) v(xdut.ifp) v(xdut.ifn) v(lop) v(lon)
wrdata headroom_lo_low.txt m3_vds m3_vdss m6_vds m6_vdss m6c_vds m6c_vdss m4_vds m4_vdss m5_vds m5_vdss
.endc
.end
