* HOOP model: .noise of the bbamp alone at the IF, from a differential source of the mixer's loads

.param fif=50e6 vcm=0.9 rsource=500

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

XBIAS vdd 0 iref en enb vbl vbm vbn vbp vbpc vblo vbt nr bias
XBB vdd 0 inp inn vbt bbp bbn sp sn vbg bbamp

* source, rsource on each side and noiseless
* VIN drives INP alone, so its EMF is the differential input across 2 x rsource.
VIN inpemf 0 dc {vcm} ac 1
VINN innemf 0 dc {vcm}
RINP inpemf inp {rsource} noisy=0
RINN innemf inn {rsource} noisy=0

* baseband loads
CBBP bbp 0 1p
CBBN bbn 0 1p

* The control section can't read .param values, so the IF comes in as a voltage.
VFIF fifnode 0 {fif}

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
let if_frequency = v(fifnode)
set frequency = "$&if_frequency"
noise v(bbp,bbn) vin lin 1 $frequency $frequency
wrdata noise_bbamp.txt inoise_spectrum onoise_spectrum
.endc
.end
