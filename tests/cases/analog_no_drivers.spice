* ==============================================================================
* analog_no_drivers.spice   sar_analog whose drivers are all gone
* ==============================================================================

.subckt sar_analog VDD VSS VREF VCM VINP VINN SMP SMPT CKC DP9 DN9 CMP CMPB
XCP TOPP BP9 cdac_small
XSP9 VDD VSS VINP BP9 SMP tgate
XTP VDD VSS VCM TOPP SMPT topsw
.ends
