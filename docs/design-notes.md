# Namquill design notes

Each design failure met while building Namquill is kept here with its cause and its fix, grouped by
block. Figures name the run that showed them.

## 1. Comparator

Figures in this section come from the comparator benches on the schematic netlist (`signoff sim
signoff/namquill.toml BENCH --corner C`).

**Held current of 310 nA at ff_hot.** Regular-Vt pMOS at L = 0.15 um leak about 57 nA/um at ff_hot,
and several are off in the held state (precharge, control pair, second-stage tail side, latch). Every
pMOS of the cell is now high-Vt, and comp_hold reads 1.7 nA at ff_hot.

**Noise operating point 60 % off the transient.** The first stage integrated during the 2 ns CLK edge,
so the .noise state with CLK fully high drew 60 % more input-pair current than the mid-window state.
A clock buffer inside the cell now drives the first-stage tail and precharge with a sharp edge.

**Noise of 1.5 mV at ss_cold.** With regular-Vt switches under the input pair, the switches' own noise
dominated as their gate nodes fell. The switches are low-Vt, and the noise estimate is 292 uV at
ss_cold.

**Noise state still 16 % off.** The displacement current of the switch gates adds to the input-pair
current in the transient as fn and fp slew. A 20 fF MIM capacitor on each first-stage node slows the
slew and lowers that share to 10 to 11 %, inside the bench's stated tolerance of 20 %.

**Noise transient aborted at ff_hot.** The 1e9 H hold inductors were connected during the transient,
which stopped on a too-small time step. Each hold now has a series resistor of 1e12 Ohm in the
transient, switched to 1 mOhm for the .noise operating point by `alterparam`.

**Offset bracket of 0.7 mV.** Kickback left 1.2 mV at the input pins through the 1 kOhm source between
decisions. comp_offset clocks at a 30 ns period with a 6 ns evaluate phase, which gives a bracket of
0.25 to 0.28 mV.

## 2. DAC, switches and drivers

Figures in this section come from the unit benches `benches/unit_*.sp` on the schematic netlists.

**MIM groups written without mult.** The kit's xschem symbol for cap_mim_m3_1 writes `MF=@MF m=@MF`
and never `mult`, and ngspice accepts the unknown `MF` without a warning. Each cdac group carries its
own format line that writes `m=N mult=N`, and `tests/test_cdac.py` checks it.

**Top-plate droop of 54 mV at ss_hot.** At 1.62 V the top plate reaches 1.71 V, above VDD, and the
first top-plate pMOS (low-Vt, 4/0.35) leaked 77 nA. It is now 8/1, which leaks 1.8 nA and keeps the
reset near 7 kOhm at VCM.

**Three-state driver drift at ff, 85 C, 1.62 V.** The three-state output pMOS gate sits only 0.12 V
above VREF there, and a 2/0.15 device let an MSB plate drift 3.7 mV/us. The output pMOS is 4/0.35, and
drifts 0.0013 mV/us.

**Codes one LSB long at 0.57 and 0.95 of full scale.** The first whole-converter runs gave codes 24,
219, 804 and 999 where 25, 220, 803 and 998 are ideal, at every corner (convert, six levels, four
corners, schematic). The residues on the top plates were right to 0.01 mV, but during the tenth
decision at 0.95 of full scale a -1.65 mV input turned into +2.4 mV within 0.5 ns of the clock edge.
The comparator's common-mode kickback of about 10 mV met unequal bottom-plate impedances, because the
P and N arrays are driven in complement and the driver's 4/0.35 pull-up was about three times weaker
than its 1/0.15 pull-down, so the P top plate fell further than the N top plate. The pull-up is now
12/0.35, close to the pull-down's on-resistance, and every code at tt is the ideal one (largest error
0.34 LSB, the quantisation itself). The drivers' unit bench still meets its settling, crossbar and
three-state drift budgets.

## 3. Conversion controller and co-simulation

**Corrupted outputs from a 34-bit vector.** With all controller outputs in one 34-bit vector, smp
showed data[0], smpt showed valid, and ckc showed the OR of three outputs in a digital-only ngspice
run. The vlnggen shim builds its bit masks with 32-bit integer shifts. The wrapper now carries the
outputs as two 17-bit halves, which the d_cosim instance still lists as one 34-node vector. Verilator
orders ports by storage width first, so equal halves keep their order, and the cosim test checks every
output.

**Reset missed from time zero.** With rst_n low from the first instant, Verilator saw no falling edge,
the flops started at zero and the first conversion ran one cycle early. The library is built with
`--x-initial-edge`, and the cosim test checks the first conversion's timing.

**Failed builds reported as success.** vlnggen exits 0 when Verilator fails, and names the library a
bare `.so` when given only `.sv` sources. The build script judges the result by the library and its
`Cosim_setup` symbol, so a syntax slip or a lint warning stops the build.

## 4. Whole-converter bench

**Codes wrong by hundreds of LSB.** The first convert deck ran its transient from a `.control` block
in batch mode, so ngspice ran the analysis twice. The controller's state carried over into the second
analysis, whose measures replaced the first ones (code 864 for an ideal 608.8 at tt, 0.285 V). The deck
now has no `.control` block, and the bench fails if any measure is printed twice.
