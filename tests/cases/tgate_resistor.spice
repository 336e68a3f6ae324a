** ==============================================================================
** tgate_resistor.spice   A 10 kOhm resistor in place of the tgate
** ==============================================================================
**.subckt tgate VDD VSS A B S
*.iopin VDD
*.iopin VSS
*.iopin A
*.iopin B
*.ipin S
R1 A B 10k
**.ends
.end
