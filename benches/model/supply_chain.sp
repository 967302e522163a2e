* HOOP model: the whole chain's supply gain, VDD to BBP-BBN at 20 MHz with the LO held

XDUT vdd 0 rfin lop lon bbp bbn iref en hoop_rx

* supply, reference and enable
* IREF and EN hang from VDD, as in the supply bench.
VDD vdd 0 dc {vdd} ac 1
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

* baseband loads
CBBP bbp 0 1p
CBBN bbn 0 1p

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* operating point, LO pins at their bias
op
let lo_up = v(xdut.vblo) + 0.3
let lo_down = v(xdut.vblo) - 0.3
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
  ac lin 1 20e6 20e6
  wrdata supply_{$state}_chain.txt v(bbp) v(bbn)
end
.endc
.end
