* HOOP model: the bbamp alone on its schematic, driven differentially through the mixer's loads

.param fif=50e6 ain=20m vcm=0.9 rsource=500

* supply, reference and enable
VDD vdd 0 {vdd}
IREF vdd iref 50u
VEN enemf 0 {vdd}
REN enemf en 100

XBIAS vdd 0 iref en enb vbl vbm vbn vbp vbpc vblo vbt nr bias
XBB vdd 0 inp inn vbt bbp bbn sp sn vbg bbamp

* differential tone about the mixer's output common mode
VINP inpemf 0 dc {vcm} sin({vcm} {ain / 2} {fif})
VINN innemf 0 dc {vcm} sin({vcm} {-ain / 2} {fif})
RINP inpemf inp {rsource}
RINN innemf inn {rsource}

* baseband loads
CBBP bbp 0 1p
CBBN bbn 0 1p

.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(bbp) v(bbn)
tran 50p 60n 39.9n 50p
wrdata bbamp_tran.txt v(inp) v(inn) v(bbp) v(bbn)
.endc
.end
