* HOOP model: supply paths at 20 MHz with the LO held, each path excited on its own

* supplies
* The cells come with the mixer's loads on vdd_loads and its bleed on vdd_bleed, so that
* each can carry the ripple alone. All three sit at the same DC level.
VDD vdd 0 dc {vdd} ac 0
VDDL vdd_loads 0 dc {vdd} ac 0
VDDB vdd_bleed 0 dc {vdd} ac 0
IREF vdd iref 50u
REN vdd en 100

* RF pin idle behind 50 ohm
VRF rfemf 0 0
RRF rfemf rfin 50

* LO hold
* The drivers stay open (1 Tohm) for the first operating point, which gives VBLO, and
* then drive the pins through 50 ohm at VBLO + 0.3 V and VBLO - 0.3 V.
VLOP lopemf 0 dc 0
VLON lonemf 0 dc 0
RLOP lopemf lop 1e12
RLON lonemf lon 1e12

* node holds
* Each hold is a capacitor to a source. At 1 F it forces the node to the source's AC
* value at 20 MHz and leaves the operating point alone. At 1e-21 F it is open.
CHOUT out hout 1e-21
VHOUT hout 0 dc 0 ac 0
CHVBP vbp hvbp 1e-21
VHVBP hvbp 0 dc 0 ac 0
CHVBPC vbpc hvbpc 1e-21
VHVBPC hvbpc 0 dc 0 ac 0
CHVBM vbm hvbm 1e-21
VHVBM hvbm 0 dc 0 ac 0
CHVBLO vblo hvblo 1e-21
VHVBLO hvblo 0 dc 0 ac 0
CHIFP ifp hifp 1e-21
VHIFP hifp 0 dc 0 ac 0
CHIFN ifn hifn 1e-21
VHIFN hifn 0 dc 0 ac 0

* baseband loads
CBBP bbp 0 1p
CBBN bbn 0 1p

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* operating point, LO pins at their bias
op
let lo_up = v(vblo) + 0.3
let lo_down = v(vblo) - 0.3
set up = "$&lo_up"
set down = "$&lo_down"
set lop_levels = ( $up $down )
set lon_levels = ( $down $up )
alter rlop = 50
alter rlon = 50

set states = ( lo_high lo_low )
foreach pick 1 2
  set state = $states[$pick]
  alter vlop dc = $lop_levels[$pick]
  alter vlon dc = $lon_levels[$pick]

  * whole circuit, every supply rippled
  alter @vdd[acmag] = 1
  alter @vddl[acmag] = 1
  alter @vddb[acmag] = 1
  ac lin 1 20e6 20e6
  wrdata supply_{$state}_all.txt v(bbp) v(bbn) v(out) v(vbp) v(vbpc) v(vbm) v(vblo) v(ifp) v(ifn)
  alter @vdd[acmag] = 0
  alter @vddl[acmag] = 0
  alter @vddb[acmag] = 0

  * transfers from OUT and the bias nodes, the others held
  alter chout = 1
  alter chvbp = 1
  alter chvbpc = 1
  alter chvbm = 1
  alter chvblo = 1
  alter @vhout[acmag] = 1
  ac lin 1 20e6 20e6
  wrdata supply_{$state}_from_out.txt v(bbp) v(bbn)
  alter @vhout[acmag] = 0
  alter @vhvbp[acmag] = 1
  ac lin 1 20e6 20e6
  wrdata supply_{$state}_from_vbp.txt v(bbp) v(bbn)
  alter @vhvbp[acmag] = 0
  alter @vhvbpc[acmag] = 1
  ac lin 1 20e6 20e6
  wrdata supply_{$state}_from_vbpc.txt v(bbp) v(bbn)
  alter @vhvbpc[acmag] = 0
  alter @vhvbm[acmag] = 1
  ac lin 1 20e6 20e6
  wrdata supply_{$state}_from_vbm.txt v(bbp) v(bbn)
  alter @vhvbm[acmag] = 0
  alter @vhvblo[acmag] = 1
  ac lin 1 20e6 20e6
  wrdata supply_{$state}_from_vblo.txt v(bbp) v(bbn)
  alter @vhvblo[acmag] = 0

  * bleed, its gates following its own supply
  alter @vddb[acmag] = 1
  alter @vhvbp[acmag] = 1
  alter @vhvbpc[acmag] = 1
  ac lin 1 20e6 20e6
  wrdata supply_{$state}_bleed.txt v(bbp) v(bbn)
  alter @vddb[acmag] = 0
  alter @vhvbp[acmag] = 0
  alter @vhvbpc[acmag] = 0

  * loads
  alter @vddl[acmag] = 1
  ac lin 1 20e6 20e6
  wrdata supply_{$state}_loads.txt v(bbp) v(bbn)
  alter @vddl[acmag] = 0

  * bbamp, its inputs held
  alter chifp = 1
  alter chifn = 1
  alter @vdd[acmag] = 1
  ac lin 1 20e6 20e6
  wrdata supply_{$state}_bbamp.txt v(bbp) v(bbn)
  alter @vdd[acmag] = 0
  alter chifp = 1e-21
  alter chifn = 1e-21

  alter chout = 1e-21
  alter chvbp = 1e-21
  alter chvbpc = 1e-21
  alter chvbm = 1e-21
  alter chvblo = 1e-21
end
.endc
.end
