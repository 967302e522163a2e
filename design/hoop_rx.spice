* HOOP receiver front end, top level

.include rf_core.spice

* lumped inductor, Q = 10 at 4 GHz
.subckt hoop_inductor a b l=1n
L1 a mid {l}
R1 mid b {2 * 3.14159265 * 4e9 * l / 10}
.ends hoop_inductor

* bond pad, 150 fF that follows the capacitor corner
.subckt hoop_pad pad vss
XC1 pad vss cparasitic C=150f
.ends hoop_pad

.subckt hoop_rx VDD VSS RFIN LOP LON BBP BBN IREF EN

* pads
XPRF RFIN VSS hoop_pad
XPLOP LOP VSS hoop_pad
XPLON LON VSS hoop_pad

* inductors
* Lg1 of 1.4 nH moves the match down to the lower band edge, where it was weakest.
* Lg2 of 2.2 nH lifts the top of the band for the wide M2 and lowers the noise figure.
XLG1 RFIN RFI hoop_inductor l=1.4n
XLS1 S1 VSS hoop_inductor l=0.4n
XLG2 D1 L2 hoop_inductor l=2.2n
XLS2 S2 VSS hoop_inductor l=0.3n

* blocks
XCORE VDD VSS ENB VBL RFI S1 D1 L2 S2 OUT LOP LON VBM VBP VBPC VBLO IFP IFN X S3 Y rf_core
XBB VDD VSS IFP IFN VBT BBP BBN SP SN VBG bbamp
XBIAS VDD VSS IREF EN ENB VBL VBM VBN VBP VBPC VBLO VBT NR bias
.ends hoop_rx
