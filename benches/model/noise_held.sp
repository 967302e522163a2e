* HOOP model: .noise at OUT and at IFP-IFN with the LO held, at the RF frequency of the LO

.param flo=4e9 fif=50e6

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

* RF source, 50 ohm, noiseless so that the source noise is taken at 290 K
VRF rfemf 0 dc 0 ac 1
RRF rfemf rfin 50 noisy=0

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

* The control section can't read .param values, so the RF frequency comes in as a voltage.
VFRF frf 0 {flo + fif}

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
let rf_frequency = v(frf)
set rf = "$&rf_frequency"
set lop_levels = ( $up $down )
set lon_levels = ( $down $up )
alter rlop = 50
alter rlon = 50

set states = ( lo_high lo_low )
foreach pick 1 2
  set state = $states[$pick]
  alter vlop dc = $lop_levels[$pick]
  alter vlon dc = $lon_levels[$pick]
  noise v(out) vrf lin 1 $rf $rf
  wrdata noise_{$state}_out.txt inoise_spectrum onoise_spectrum
  noise v(ifp,ifn) vrf lin 1 $rf $rf
  wrdata noise_{$state}_if.txt inoise_spectrum onoise_spectrum
end
.endc
.end
