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

* LO through 50 ohm and its coupling capacitors, with the hold bypasses of the supply bench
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

* Bench copies of the devices, their terminals driven from the chain's nodes
* Extracted devices are renumbered and can't be probed, so each copy sits at its device's
* gate, drain, source and body voltages and gives its saturation voltage. The E sources load
* nothing in the chain.
.subckt copy_n d g s dut_d dut_g dut_s w=1u l=0.13u ng=1
ED d 0 dut_d 0 1
EG g 0 dut_g 0 1
ES s 0 dut_s 0 1
XM d g s 0 sg13_lv_nmos w={w} l={l} ng={ng}
.ends copy_n
.subckt copy_p d g s b dut_d dut_g dut_s dut_b w=1u l=0.13u ng=1
ED d 0 dut_d 0 1
EG g 0 dut_g 0 1
ES s 0 dut_s 0 1
EB b 0 dut_b 0 1
XM d g s b sg13_lv_pmos w={w} l={l} ng={ng}
.ends copy_p

* sizes as in design/mixer.sch and design/bbamp.sch
XM3 m3d m3g m3s xdut.x xdut.vbm xdut.s3 copy_n w=60u l=0.13u ng=20
XM4 m4d m4g m4s xdut.ifn lop xdut.x copy_n w=64u l=0.13u ng=32
XM5 m5d m5g m5s xdut.ifp lon xdut.x copy_n w=64u l=0.13u ng=32
XM6 m6d m6g m6s m6b xdut.y xdut.vbp vdd vdd copy_p w=400u l=0.5u ng=100
XM6C m6cd m6cg m6cs m6cb xdut.x xdut.vbpc xdut.y vdd copy_p w=120u l=0.13u ng=60
XM7 m7d m7g m7s bbn xdut.vbg xdut.sp copy_n w=48u l=0.26u ng=8
XM8 m8d m8g m8s bbp xdut.vbg xdut.sn copy_n w=48u l=0.26u ng=8
XM9 m9d m9g m9s xdut.sp xdut.vbt 0 copy_n w=48u l=0.5u ng=24
XM10 m10d m10g m10s xdut.sn xdut.vbt 0 copy_n w=48u l=0.5u ng=24

.options reltol=1e-4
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
wrdata headroom_running.txt m3_vds m3_vdss m4_vds m4_vdss m5_vds m5_vdss m6_vds m6_vdss m6c_vds m6c_vdss m7_vds m7_vdss m8_vds m8_vdss m9_vds m9_vdss m10_vds m10_vdss

* LO held, LOP high
* The DC blocks are bypassed and the LO sources drive the pins at VBLO + 0.3 V and VBLO - 0.3 V,
* as in the supply bench.
alter rholdp = 1e-3
alter rholdn = 1e-3
alter vlop dc = $lo_high
alter vlon dc = $lo_low
op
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
ac lin 1 20e6 20e6
wrdata headroom_ac_lo_high.txt v(xdut.x)

* LO held, LOP low
alter vlop dc = $lo_low
alter vlon dc = $lo_high
op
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
ac lin 1 20e6 20e6
wrdata headroom_ac_lo_low.txt v(xdut.x)
.endc
.end
