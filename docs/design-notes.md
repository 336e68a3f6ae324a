# Namquill design notes

Each design failure met while building Namquill is kept here with its cause and its fix, grouped by
block. Figures name the run that showed them.

## 1. Conversion controller and co-simulation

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

## 2. Whole-converter bench

**Codes wrong by hundreds of LSB.** The first convert deck ran its transient from a `.control` block
in batch mode, so ngspice ran the analysis twice. The controller's state carried over into the second
analysis, whose measures replaced the first ones (code 864 for an ideal 608.8 at tt, 0.285 V). The deck
now has no `.control` block, and the bench fails if any measure is printed twice.
