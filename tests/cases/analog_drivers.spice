* ==============================================================================
* analog_drivers.spice   Small sar_analog with three drivers, one split
* ==============================================================================

.subckt sar_analog VDD VSS VREF VCM VINP VINN SMP SMPT CKC
+ DP9 DN9 CMP CMPB
XCP TOPP BP9 cdac_small
XSP9 VDD VSS VINP BP9 SMP tgate
XDP9A VDD VSS VREF DP9 SMP BP9 drv
XDP9B VDD VSS VREF DP9 SMP
+ BP9 drv
XDN9 VDD VSS VREF DN9 SMP BN9 drv
XTP VDD VSS VCM TOPP SMPT topsw
XCOMP VDD VSS CKC TOPN TOPP CMP CMPB comparator
.ends

* a driver outside sar_analog stays on VDD
.subckt spare VDD VSS VREF D Z OUT
XDS VDD VSS VREF D Z OUT drv
.ends
