** ==============================================================================
** tgate_unknown_model.spice   A tgate whose device names no kit model
** ==============================================================================
**.subckt tgate VDD VSS A B S
*.iopin VDD
*.iopin VSS
*.iopin A
*.iopin B
*.ipin S
XMN A S B VSS sky130_fd_pr__nfet_no_such_model L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
**.ends
.end
