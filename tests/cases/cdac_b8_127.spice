** ==============================================================================
** cdac_b8_127.spice   cdac subcircuit with 127 units on B8
** ==============================================================================
.subckt cdac TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 BX
XCB9 TOP B9 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=256 mult=256
XCB8 TOP B8 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=127 mult=127
XCB7 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=64 mult=64
XCB6 TOP B6 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=32 mult=32
XCB5 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=16 mult=16
XCB4 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=8 mult=8
XCB3 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=4 mult=4
XCB2 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=2 mult=2
XCB1 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=1 mult=1
XCBX TOP BX sky130_fd_pr__cap_mim_m3_1 W=2.086 L=2.086 m=1 mult=1
CWTOP TOP 0 250f m=1
CWB9 B9 0 128f m=1
CWB8 B8 0 64f m=1
CWB7 B7 0 32f m=1
CWB6 B6 0 16f m=1
CWB5 B5 0 8f m=1
CWB4 B4 0 4f m=1
CWB3 B3 0 2f m=1
CWB2 B2 0 1f m=1
CWB1 B1 0 0.5f m=1
CWBX BX 0 0.5f m=1
.ends
