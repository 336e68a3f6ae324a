** ==============================================================================
** tgate_regular_boundary.spice   Regular-Vt devices at 0.35 and 0.34 um, short hvt
** ==============================================================================
**.subckt tgate VDD VSS A B S
*.iopin VDD
*.iopin VSS
*.iopin A
*.iopin B
*.ipin S
XMN A S B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
+ mult=1 m=1
XMP B SB A VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
+ mult=1 m=1
XMNI SB S VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0
+ sd=0 mult=1 m=1
XMPI SB S VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0
+ sd=0 mult=1 m=1
XMPK SB S VDD VDD sky130_fd_pr__pfet_01v8 L=0.34 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0
+ sd=0 mult=1 m=1
**.ends
.end
