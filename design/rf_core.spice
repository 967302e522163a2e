* HOOP drawn core: the LNA, the mixer and the wire between them

.subckt rf_core VDD VSS ENB VBL RFI S1 D1 L2 S2 OUT LOP LON VBM VBP VBPC VBLO IFP IFN
XLNA VDD VSS ENB VBL RFI S1 D1 L2 S2 OUT lna
XMIX VDD VSS OUT LOP LON VBM VBP VBPC VBLO IFP IFN mixer
.ends rf_core
