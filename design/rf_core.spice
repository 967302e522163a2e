* HOOP drawn core: the LNA, the mixer and the wire between them
* X (the switches' common source) and S3 (M3's source) are ports so that benches can
* read the mixer's node voltage and M3's current on the extraction.

.subckt rf_core VDD VSS ENB VBL RFI S1 D1 L2 S2 OUT LOP LON VBM VBP VBPC VBLO IFP IFN X S3 Y
XLNA VDD VSS ENB VBL RFI S1 D1 L2 S2 OUT lna
XMIX VDD VSS OUT LOP LON VBM VBP VBPC VBLO IFP IFN X S3 Y mixer
.ends rf_core
