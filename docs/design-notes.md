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

**Top plate lifted 0.37 V above VDD by the first drive.** Every group had one drv, so the 2.56 pF B9
plate had the driver of a 10 fF plate. When SMP fell into the first trial word at +0.95 of full scale,
nine groups of the N array rose while BN9 should stay at 0, BN9 was dragged up through the floating top
plate, and TOPN rose 0.31 to 0.38 V above VDD (plate_swing on the previous core, ss_cold and ss_hot).
The top-plate switch then took 7.9 fC at ss_hot and 40.6 fC at the crossing (ff, 1.62 V, 85 C, high
passives), and the code was 997 at ss_hot. B9, B8 and B7 now have four, two and one drivers, 64 units a
driver, and the top plates stay within 55 mV of their bounds at every corner.

**Scaled drive drags the middle groups below ground.** With 8, 4 and 2 drivers on B9, B8 and B7 the
top plate stayed within 55 mV of its bound at every corner, but the bottom plates went 0.45 to 0.55 V
below ground at the step where B9 falls and B8 rises (plate_swing, four corners, schematic
comparator). Eight pull-downs drop B9 within 0.5 ns while B8's pull-up waits about 1 ns on its slower
NAND pre-drive, so the top plate falls by the MSB's whole share and drags B8 and the held groups with
it. A held group moves by about its driver's on-resistance times the current through its capacitor,
which the driver's overdrive sets and the driver count does not. With 4, 2 and 1 drivers the bottom
plates still went 250 to 510 mV beyond their rails against the 100 mV budget (plate_swing, four
corners and four crossings). A driver pull-down of 0.85 and of 1.2 um (against 1 um) raised the worst
last-decision kickback from 0.33 to 0.71 and 0.52 mV without mending this.

**Bottom plates dragged past their rails at bit changes.** With the fast output pair, the falling
group's pull-down turned on before the rising group's pull-up, so the top plate moved within a
nanosecond and pulled the floating group and the held groups beyond their rails. Slow gate ramps alone
cannot mend this, because the skew between the pull-up and pull-down dead zones grows with the ramp.
drv now moves the plate through a helper pair, a small switch next to OUT in series with a current
limiter to each rail (about 17 uA up and 16 uA down at tt), and the output pair turns on afterwards
through gate ramps of 50 to 100 ns. The two helper currents must be about equal, so that a falling B9
with a rising B8 leaves the top plate still. A low-Vt pull-up limiter with its gate on VSS and a
pull-down limiter with its gate on VREF keep their ratio within 0.9 to 1.3 over the corners. When SMP
falls, the output gates share charge with ramp nodes that followed D during sampling, and MNX pulls
PG to ground, so the output pair is on within a nanosecond. Ten variants were tried on scratch copies
before this one met every budget. The largest excursion is now about 76 mV (plate_swing, ss_hot), and
the converter power at tt rose from 3.8 to 6.0 uW.

**Limiter with no model at ss.** At ss the kit's nfet_01v8 and pfet_01v8 at W = 0.42 um and L = 20 um
give a negative Pclm, and ngspice stops. The limiters are 18 um long.

**Ramp node jumped at the first instant.** With the D switch next to the ramp node, the limiter's
channel charge was shared into the node at each edge, and KN reached 0.7 V within 2 ns (plate_swing,
ff, 1.98 V, -20 C). The limiter now sits next to the node and the switch next to the rail.

**Small plates pulled by a helper's channel charge.** A 2.5/1 pull-up helper with its gate next to OUT
drew its channel charge from the plate and pulled the 10 fF groups 0.25 V below ground (plate_swing,
tt). Only the small switches sit next to OUT.

**Input-switch charge at the end of sampling.** When SMP falls, the 8/1 p input switches release their
channel charge into the bottom plates. With slowly rising output gates the small N plates went 0.36 V
above VREF (plate_swing, tt). The charge-sharing passes and MNX keep it to 72 mV at ff_hot.

**Ramps from VREF charged the reference.** Ramp nodes charged from VREF put 303 fC into the reference
during a fall (unit_drv q_cross_fc at ss_cold, budget 40 fC), and a limiter gate on VREF about 60 fC
through its channel charge. The ramps are charged from VDD and their limiters' gates sit on VDD.

**Three-state leakage of the p helper switch.** A 0.84/0.15 p helper switch, whose gate sits only
0.12 V above VREF in three-state at 1.62 V, let a plate left at ground drift 1.05 mV in 1 us at (ff,
1.62 V, 85 C) (unit_drv in signoff/crossings.toml, budget 0.29 mV). Longer switches (0.84/0.18 to
2/0.35) leak less but were too weak at ss and cold, and let the plates go 110 to 230 mV beyond their
rails (plate_swing at ss_cold and at ss, 1.98 V, -20 C). A 1.5/0.17 switch drifts 0.077 mV and keeps
the excursion under 76 mV.

**Top-plate reset slewed in weak inversion at ss_cold.** The first topsw, with a 16/0.5 high-Vt pMOS,
gave codes 26 and 997 at ss_cold (convert, -1.425 and +1.425 V). When SMP rises, the bottom plates kick
a top plate 0.55 V above VCM. With VCM on its source the low-Vt nMOS is then in weak inversion and
carries about 1 uA, and the 0.5 um high-Vt pMOS is weak between 1.1 and 1.3 V, so TOPP was still
1.6 mV off VCM at the sampling instant. The unit bench missed it, because it uses nominal capacitors
and starts the plate at rest. With the pMOS at 0.18 um, 0.06 mV is left at ss_cold and the codes are
25 and 998. plate_swing prints this error as reset_mv.

**Top-plate leakage at the crossing with L = 0.15.** A 16/0.15 high-Vt pMOS leaks 0.42 nA with the
plate 0.09 V above a 1.62 V supply at ff and 85 C, and the plate drooped 0.49 mV over a conversion
held there (unit_topsw). At L = 0.18 the droop is 0.16 mV and the reset keeps a sixfold margin.

**Drivers that cost more than the charge they move.** The driver above drew 2.57 uW from VDD at tt,
most of it in its 150 fF ramp capacitors, and its 34 devices on 28 drivers made a convert run take
155 to 187 CPU-s. With its leaking devices made high-Vt or 0.35 um long and the ramp capacitors
replaced by a second 0.42 / 18 limiter, it still drew 2.09 uW and took 114 CPU-s (convert at tt,
0.285 V, gear), and without either the ramps ran fast and B8 went 447 mV below ground (plate_swing at
tt). The driver was designed again, and the attempts are listed below.

**One slow gate for both output devices.** A three-state inverter whose output pair shares one gate,
ramped by two limiters, took 0.1 pJ a transition, but the plates went 160 to 590 mV past their rails
(plate_swing at tt on scratch copies, trapezoidal). On a falling ramp the pMOS turns on at 0.9 V and
on a rising one the nMOS at about 0.55 V, so a rising and a falling group start at different times,
and a group in the middle of its own transition is too weak to hold against the other. The driver
now opens the old output device at once, starts a current-limited helper with the edge, and closes
the new output device through its own gate ramp.

**Small plates lifted by the input switches.** When SMP falls, the input switch's 8 / 1 pMOS releases
its channel charge into the bottom plate. With the switch inverter's 1.5 / 0.15 pull-up, SB rose in
about a nanosecond and the 10 and 20 fF plates went 135 mV above VREF before their drivers caught
them (plate_swing at tt). The inverter's pull-up is 0.42 / 1 high-Vt, so SB rises over a few
nanoseconds, and these plates stay within 100 mV.

**Output devices that kick small plates.** With 1 and 1.5 um long output devices, the channel charge
of the device that opens at once pulled the 20 fF plates 100 to 168 mV below ground (plate_swing at
tt). The output devices are 0.35 um long.

**Helpers that stall at 1.62 V.** A regular-Vt nMOS switch in the pull-up helper stops one threshold
below its gate, and a regular-Vt pMOS switch in the pull-down helper one threshold above ground. At
ss_cold the helpers left B9 at 1.0 V and B8 at 0.77 V, the output devices finished both, the pMOS
first, and the top plate rose 277 mV above VDD (plate_swing at ss_cold). Both switches are low-Vt.

**Full-range helpers.** Helpers switched by an inverted D reach the rails, but B9's four pull-down
helpers outran B8's two pull-ups and dragged the held plates 95 to 337 mV beyond their rails at tt and
ss_cold (plate_swing, helper pMOS of 0.84 to 3 um). The low-Vt followers were kept.

**Pull-up weaker than the pull-down.** With 6 / 0.35 devices in the pull-up stack, its resistance was
3.6 kOhm against 1.7 kOhm for the pull-down at tt, the comparator's kickback moved the two top plates
unequally, and vin = -1.425 V converted to 24 for an ideal centre of 25.10 (convert at tt). The
three-state switch MPZ is 16 / 0.35, because SMP's logic buffer drives its gate, and MPO is 10 / 0.35,
so the pull-up is 1.9 kOhm. The code is 25 again, and the plates stay within 54 mV of their rails at
the four corners tried (plate_swing at tt, ss_cold, ff_hot and ff_1v62_hot_high).

**One limiter a ramp.** A single 0.42 / 18 limiter on PG let the top plate rise 122 mV above VDD at
ss_cold, and on NG it let the plates go 108 mV past their rails at ff_hot (plate_swing). Each ramp has
two in series.

**Energy in the limiters' gates.** A transition draws 144 fC from VDD in the unit bench at tt, against
3 to 46 fC with the limiters shorted. As a ramp node moves, the channel under each long limiter moves
with it and the gate, tied to a rail, takes the difference. The drivers draw 1.52 uW from VDD at tt
(convert at -1.425 V, schematic, CI run of 7bd3f97), against the architecture's 0.6 uW, and the item stands in the pending list.

**Three-state droop through the pull-down helper.** With its plate at VREF and the driver
three-state, the plate drooped 4.29 mV in 1 us at ff_1v62_hot_high (unit_drv, limit 0.293 mV). The
helper's low-Vt pMOS switch has its gate only 0.12 V above its source at 1.62 V and charges the
helper's return node from the plate, and the output gate's ramp, still settling, couples through
MPO. The switch next to its limiter starved the helper (plates 380 to 800 mV past their rails), its
body on VDD gave 6.3 mV, a return node of its own 1.8 mV, and an enable next to OUT 0.05 to 0.45 mV
but plates up to 600 mV past their rails (unit_drv and plate_swing at the crossings). The row stands in
the pending list.

**Switch inverters that leaked while sampling.** The 0.84 / 0.15 regular-Vt pMOS of the tgate and
topsw inverters, off while sampling, drew 36.9 nA a cell at ff_hot. A high-Vt pMOS draws 36 to 44 pA,
and the inverters' nMOS are 1 / 0.35 (average supply current over 0.9 us with S held, scratch deck at
ff_hot).

**Driver droop hidden by its load.** unit_drv hung all 256 B9 units on one driver, which spread a
three-state leak over four times the capacitance it sees in the converter. The unit benches load their
cell with the kit's MIM units directly, 64 for a driver, 256 for an input switch and 512 for a
top-plate switch.

**Plates lifted past VREF at the park edge.** When the core parks after a conversion, SMP rises, the
drivers go three-state and the input switches close. With SMP on every driver's Z, one buf_2 drove 28
output-pair gates and 20 input switches, and its edge took about 11 ns at ss_cold. The drivers let go
of the plates before the input switches held them, so the grounded groups, pulled to the input,
lifted a floating high group through the top plate. A copy of plate_swing with the word of code 257
held (B8 high on the P side) and the input moved from -0.74 to +1.425 V after sampling put BP8 at
187 mV above VREF at 12T + 10 ns at ss_cold, and plate_swing's own code-25 case reached 100.0 mV at
ss_cold once its window was carried past the park edge (scratch runs of `signoff sim` at ss_cold).
A larger buffer on SMP was not tried, because it only shortens the window in which the drivers let
go first. The drivers now take SMP through a kit buffer on VDD inside sar_analog, one a side, so
they let go after the input switches close and take hold after the switches open, and SMP itself
loads only the switches. With a buf_2 there, the same scratch case gives 75.0 mV at ss_cold, 92.8 mV
at ss_hot, 85.7 mV at ff_1v62_hot_high and 78.0 mV at ss_1v62_hot_low, and plate_swing's bottom
plates 37 mV at ss_cold, park edges included.

**First drive sharpened by the release buffer.** The first CI run with that buf_2 (commit f528727)
put plate_swing's worst plate at 95.5 mV at ff_1v98_cold_low, against 41.7 mV there before, at 14T + 2.3 ns,
the first drive of the second conversion. The output pair's first drive is not ramped, and SMP's slow
edge on 28 gates had been slowing it. A buf_1 gives the drivers' Z a slower edge, and plate_swing
then reads 81.3 mV there and 72.7 mV at ss_cold, with the scratch park case at 93.6 mV at ss_hot.
The first drive stays sharper than before at the fast cold crossing, inside the 0.1 V budget. A
delay cell (dlygate4sd1_1) gave 82.1 mV at ff_1v98_cold_low and was not kept (scratch runs of
`signoff sim` at those corners).
 For a few nanoseconds the drivers still hold while the switches pull
the plates to the input, which costs about 1.2 pC more from VDD and 1.3 pC more from VREF a park
edge (scratch run at ss_cold, word of code 257), about 0.4 uW at 100 kS/s.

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

**Runt-pulse gate not covered by the cocotb bench.** ckc was gated by one flag from each clock edge
to keep runt pulses off the comparator clock. Removing the falling-edge flag still passed the cocotb
bench, because zero-delay RTL in Icarus makes no runt pulse, and static timing made no clock-gating
check on the combinational gate. CKC now comes from the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp_1) on the inverted gated clock, whose latch holds the enable while the clock
is high. Static timing times the kit gate's enable against its clock, and the flow's final report
holds such a clock-gating check on register_gate.

**Flow stopped on the new start input.** The first flow run after start was added stopped in its slow
timing step, because `check_setup` found start without an input delay. start takes rst_n's input
delay, since the same system logic drives both on clk.

**CKC unconstrained without an output delay.** Dropping every output delay on ckc made it an
unconstrained end point, and `check_setup` failed. The outputs to the analog core now keep their
maximum delay and have no minimum, because the core latches none of them on a clock edge.

**Port buffers taken for hold buffers.** The 34 clkdlybuf4s15 cells of the earlier flow run, which the
review counted as hold buffers, were port buffers: ORFS buffers every port at global placement unless
DONT_BUFFER_PORTS is set, and it chose that cell. The three real hold buffers came from rst_n's zero
minimum input delay against the gated clocks' insertion delay. The ports are left unbuffered and the
clock tree uses clkbuf_1, which brought the controller from 5.3 uW to 2.46 uW (logic_flow, tt
Liberty). Nine hold buffers remain, all on rst_n and start, which are static in both activities.

**Kit cell models in the co-simulation library.** vlnggen names the library after its first .v
argument, so with the kit's cell models added it is no longer a bare `.so`. The build script copies
only the kit cells that the sources name, with the primitives they use, reads them as a Verilator
library, and looks for the library by its new name.

**Start cases on code boundaries.** The first start cases of the cocotb bench drew inputs that sat
exactly on a code boundary (0 V, and 64.5 k LSB for some k), where the Python model's ideal code is
decided by rounding, and its own check failed them. The inputs sit half an LSB from every boundary.

**CKC held through a reset.** An asynchronous reset while CKC is high leaves CKC high
until the next rising clock edge, up to 417 ns, because the clock gate's latch holds its enable
through the clock's high phase (an Icarus run of sar_ctrl with reset at 3433 ns, CKC low at 3750 ns).
The comparator then holds a decision that nothing reads, so the behaviour stays.

## 4. Whole-converter bench

**Codes wrong by hundreds of LSB.** The first convert deck ran its transient from a `.control` block
in batch mode, so ngspice ran the analysis twice. The controller's state carried over into the second
analysis, whose measures replaced the first ones (code 864 for an ideal 608.8 at tt, 0.285 V). The deck
now has no `.control` block, and the bench fails if any measure is printed twice.

**Codes moved by gear, the new driver and the primed threshold.** Between the CI run of 837bc8f
(trapezoidal, previous driver) and that of 7bd3f97, the codes below moved, and every other code of
the 48 runs at the locked corners and the crossings stayed. The earlier codes are read from that
run's code-error plot and crossings record, where each error fixes the code. The model's threshold at
tt moved from -0.060 to +0.018 mV at -1.425 V, from -0.179 to +0.163 mV at 0.285 V and from -0.191 to
-0.705 mV at 1.425 V.

| Corner | vin (V) | Code before | Code after | Ideal centre |
|---|---:|---:|---:|---:|
| tt | 0.855 | 804 | 803 | 803.34 |
| ss_cold | 0.855 | 803 | 804 | 803.34 |
| ss_hot | 0.855 | 804 | 803 | 803.34 |
| ff_1v62_hot_high | 0.855 | 804 | 803 | 803.34 |
| ss_1v62_hot_low | 0.855 | 803 | 804 | 803.34 |
| ss_1v98_cold_high | 0.855 | 803 | 804 | 803.34 |
| ff_1v98_cold_low | 1.425 | 998 | 999 | 997.90 |

Both codes at 0.855 V lie within 0.66 LSB of the ideal centre, so these moves swap which corner
rounds up. The worst code error at tt fell from 0.66 to 0.34 LSB, and at the crossings it rose from
0.66 to 1.1 LSB (ff_1v98_cold_low, +0.95 of full scale), within the 3 LSB limit.

**Idle current read while it still falls.** The idle bench averages the parked core's VDD and VREF
current from 2 to 6 us after the park edge. The second half of that window reads 9 to 28 % below the
first at every corner and crossing (CI run of 8a9fa94), because in each driver whose D fell during the conversion the
node behind the long pre-drive limiters charges in subthreshold (a scratch run at tt fell from 3.0 nA
at 2 us to 0.73 nA at 29 us). The figure therefore reads above the settled current, and both halves
are printed. Loose tolerances (reltol 2e-3, trtol 20 or 50) cut the run by a third but moved the VREF
figure at tt from -35 pA to between -109 and +423 pA, so the deck keeps the default tolerances and
only lets the step grow to 50 ns while parked, where `meas avg` overshoots its window by one step.

**Charge loss read from device currents.** plate_swing took the top plates' charge loss by
integrating topsw's channel, junction and GIDL currents through @m probes, which an extracted
netlist renumbers. The figure now comes from nets: each plate's drift in a held window of each bit
cycle, scaled to the cycle, summed over the conversion and multiplied by the plate's capacitance,
which a 1 V step through 5 fF onto the plate measures after the last decision. Two choices of window
failed first (scratch runs on schematic cells, signoff sim plate_swing). Windows after every decision
read 13 to 15 fC at tt, ss_hot and ff_hot against 0.004 to 0.35 fC from the device currents, because
after a decision the first stage on one side discharges slowly and pulls that side's plate up by
about 167 uV through the input devices, and the charge comes back at reset. Windows before the
decision read 4.5 fC at tt, because the input pair's sources float during reset and charge through
the devices, which pulls both plates in the same way. Each plate is now read only after the
decisions that leave its own side still (CMP low for TOPP, high for TOPN), which gave 0.081, 0.110
and 0.058 fC at tt, ss_hot and ff_hot against 0.004, 0.129 and 0.125 fC from the device currents in
the same runs. The figure resolves about 0.1 fC, against the 1.6 fC budget. ngspice's `vector(2)`
holds 0 and 1, not zeros, which first gave the N plate's loss as its whole capacitance.

## 5. Comparator layout

Figures in this section come from `signoff extract signoff/comparator.toml comparator` and from
`signoff run signoff/comparator.toml` on the drawn core (`make layout`).

**Devices drawn without contacts.** The kit's device generators read the current box in the current
units. With Magic set to microns they skipped every contact ("Mcon width must be at least 0.17um") and
gave devices with no metal. The script switches to internal units and parks the box at the origin
while a generator runs.

**Diffusion off its placed position.** A generator centres the cell's bounding box, which includes
the gate contact on one side only, so the diffusion sits 0.155 um (nMOS) or 0.18 um (pMOS) off the
cell origin. The first draw pushed M19's diffusion into the VSS tap (diff/tap.3) and left gate wires
off their contacts (met1.2, met1.6). The offset is applied when placing. Two-finger devices alternate
their gate contacts top and bottom, which broke licon.14 beside the VDD tap, so M14 is drawn as two
single fingers.

**MIM plate too close to the clock line.** The bottom-plate metal3 of a MIM capacitor must keep
1.2 um from other metal3 (capm.2b_a), and the capacitor 1.34 um (capm.11). The first placement left
the plate 0.48 um from the clkd line. The capacitors are turned 90 degrees, which narrows them to
3.4 um and gives 1.25 um. Magic's orientation 90 is clockwise (r270 in GDS), and the wrong one left
the top plates open in LVS and failed met4.2, so the script uses 270.

**Unbalanced extraction on mirrored nets.** The first clean extraction gave fn 0.30 fF to CLK with
nothing matching it on fp, 1.16 fF from outp to QB against 0.42 fF from outn to Q (track order in
the gate channel), 0.16 fF more from sn to VSS than from sp (the MIM plates off-centre), and 1.55 fF
from fn to INP against 1.29 fF from fp to INN (order of the crossing gate tracks). CLK is now labelled
on its gate link and needs no track, the channel tracks are in mirror order about the middle one, the
plates are centred on the array, and the switch gate tracks run opposite to the load gate tracks.
fn and fp carry 18.52 and 18.46 fF, outp and outn 6.09 and 6.13 fF.

**Delay past its 2 ns design target.** The drawn fn and fp wiring (about 18.5 fF against the 2 fF
estimate) adds about 0.55 ns at tt. comp_delay on the extracted core gives 2.09 ns at tt and 3.07 ns
at ss_hot, inside the 5 ns limit of the specification but past the architecture's 2 ns target.

## 6. Error model

Figures in this section come from `signoff sim signoff/namquill.toml model_sndr` and `convert` at the
corner named.

**Offset run too slow for the convert budget.** The first threshold run of the comparator with both
arrays and their drivers at its pins stepped the transient at 2 ns and took 82 CPU-s at tt, which
would have put a convert run at ss_hot near 270 CPU-s against 240. It now steps at 10 ns like the
convert deck, and ngspice still refines around every clock edge, so twelve decisions take about 30 s.

**No clean flip in the threshold sweep.** With the top plates floating, decisions within about 1 mV of
the threshold came out in a mixed order (at tt, high at -1.55 mV, low at -1.25 mV, high at -0.64 mV and
low again at +0.12 mV). The pin voltage also stepped unevenly between decisions, 0.30 to 0.61 mV
where the sweep alone moves it by 0.45 mV, which shows charge left on the top plates by earlier
decisions. The threshold is
taken as the midpoint between the lowest pin voltage decided high and the highest decided low, so the
whole band counts. It moved from -0.54 mV (16 decisions over 8 mV) to -0.23 mV (12 over 6 mV) at tt.

**Planted unit-count fault caught only by a crash.** With 65 units on B7, the first trial of the
fault (`signoff run signoff/namquill.toml --only faults`) stopped model_sndr at ss_cold with 'the
sweep 0.09 to 5.17 mV never moved the decision', and signoff counts a crash as no catch. The threshold
run sampled the nominal level of its words, VREF (kP - kN) / 512, which the heavier B7 moves out of the
sweep. The sampled level is now computed from the simulated groups, sum C_i (D_Pi - D_Ni) / sum C_i,
and a sweep that never moves the decision is run once more over four times the range. The fault then
gives 50.34 to 50.40 dB at the four corners.

**Model runs without the kit's compatibility mode.** The first model runs wrote a .spiceinit into
each run folder to hold ngspice to one thread. ngspice reads that file instead of the sign-off's own
start-up file, which also sets `ngbehavior=hsa` for the kit and ten printed digits, so convert and the
model's block runs simulated the kit in another mode. At ss_hot, -0.95 of full scale, convert then gave
code 26 (0.90 LSB) where the sign-off's start-up file gives 25 (0.10 LSB). The runs now write no
start-up file and fail when SPICE_USERINIT_DIR names none, and `make model-spread` points it at the
folder of its own `signoff sim`. The figures of the notes above in this section were met in that
mode.

**Differential measure refused.** `.meas tran find v(xadc.topn,xadc.topp)` failed with 'no such
vector' in batch mode. Each top plate is measured on its own and the difference is taken in Python.

**Comparator noise costs less than the same noise at the input.** In the model, 1 LSB rms of noise at
the comparator costs 10.4 dB of SNDR, 1.3 dB less than 1 LSB added to the input. A wrong decision in
a binary search without redundancy leaves an error no larger than the residue it was made on, so the
code error is smaller than the noise sample. The budget of the architecture adds the comparator noise
to the input, so it errs on the safe side.

**Gear alone misdecides in the threshold sweep.** Each setting of the threshold deck was compared
with a 20 ps trapezoidal sweep of the same deck (convert at tt, old driver). At the words of code 25,
gear decided high at -0.85 mV and low at -0.40 and +0.05 mV, a mixed band, where the reference flipped
once between +0.19 and +0.38 mV. With two decisions a period gear was still 0.1 to 1 mV off the
reference, and with trtol = 3 it strayed once at mid-scale. The deck integrates with gear at
trtol = 1, which agreed with the reference at codes 609, 25 and 512 and at the six levels. The
search now fails on any sweep whose decisions are not monotonic.

**Threshold sweep failing at the crossings.** In the first clean-clone CI run of the new driver
(commit 3cead43), 3 of the 24 convert runs of signoff/crossings.toml stopped on a sweep that was not
monotonic, for example high at -0.76 mV and low at -0.33 mV at ss_1v62_hot_low, -0.285 V. The same
deck at a 1 ns step, at trtol = 0.2 and with backward Euler gave the same band. A priming decision
before each measured one, forced by a 20 mV pulse on both references, removed it at two of the three
runs, and at the third the band stayed (high at -0.62 mV, low at -0.17 mV), as it did in a 20 ps
trapezoidal run of that primed deck (high at -0.57 mV, low at -0.15 mV). So the band is the
circuit's: the comparator with the DAC at its pins repeats to about 0.45 mV there. The sweep keeps the
priming decision, of the ninth decision's sign, and its first sweep steps at about 0.9 mV. The three
runs then gave agreement of 0 LSB (signoff sim convert at those crossings), and the next CI run
passed.

**Reference windows too short.** CKC at the comparator rises 2.43 ns after its nominal edge (all 20
edges at tt), so a fine window from 2 ns before to 8 ns after left only 3.6 ns of fine steps. The
windows run from 1 ns before to 10 ns after each edge.

**Figures printed twice by the reference.** A batch deck with a control block runs its .tran line
and every .meas once more. The reference deck runs and measures in its control block alone.

**Convert run over its CPU budget.** With the new driver and gear, a convert run took 59 CPU-s of
transient at tt. The transient's step is set by the circuit's edges, not by truncation error (trtol
3 and 12 gave the same 6610 points), so the sign-off deck steps at up to 20 ns with a relative
tolerance of 2e-3, which took 46 CPU-s with the same codes at 0.285 and -1.425 V and supply currents
within 1 %. The reference keeps ngspice's defaults.

## 7. Switch and driver layout

Figures in this section come from `signoff extract` and `signoff run` on signoff/tgate.toml,
signoff/topsw.toml and signoff/drv.toml (`make layout`), and from `signoff sim` of the unit benches.

**Labels moved off metal1.** A port label placed over a tap's contacts was moved by Magic from
metal1 to the contact layer ("Moving label ... to viali"), and the rail lost its port. The tags sit
beside the contacts.

**Gate contacts on alternate sides.** With more than one finger at a short length, the kit's
generator places the gate contacts alternately above and below the fingers, because both cannot fit
on one side. tgate's nMOS stays one 4 um finger with its contacts on the S strap, and topsw's nMOS
(8 fingers) and pMOS (2 fingers) have a metal1 gate strap at each end, joined at the side.

**Leakage of the fingered top-plate nMOS.** The kit's model shifts the threshold from the instance's
width, so topsw's nMOS as one instance of 100 um with nf = 8 in the schematic and as eight extracted
12.5 um fingers leak differently: 69.1 pA against 82.3 pA at ff and 1.62 V, 85 C, with the plate at
VCM + 0.71 V, where the geometry of both netlists agrees. The sign-off judges the extracted netlist.

**Top-plate reset near its budget.** The first limit for topsw's reset, 400 ns, was set before the
figure was read. The reset of a whole array from 0.75 V off VCM to 0.1 LSB takes 934 ns on the
schematic and 961 ns extracted at ss_cold, where the 100 um nMOS has about 19 kOhm at VCM. The row
holds it to the 1.25 us of tracking less 100 ns for the edges of SMPT.

**Driver rules met while drawing.** The first drv floorplan, with the gate switches under the
limiters' north rail, had no room left to route and was replaced by one with the switches in two
rows at the south, the four 18 um limiters turned vertical above them and the output row with its
VREF well to the north. DRC then found a metal1 notch under a limiter's pad (met1.2), limiters more
than 15 um from a tap (LU.2, LU.3), a tap strip too close to a rail's tap (li.3 and contact spacing),
a via1 on an nMOS gate contact 0.115 um from the device's columns (met1.2), facing gate contacts of
the n and p rows (poly.2) and MPG's diffusion on the VDD rail's tap (diff/tap.3, nsd.5). The jog was
lowered, VSS rails were put at both ends of the n limiters with an n-tap strip in the VDD well, the
strip was ended short of the rail, gate vias moved onto stubs, the rows were moved apart and the rail
was raised. MNO and MNZ could not share one diffusion with their gates on opposite sides, because
the generator gives every finger both contacts once both are asked for, so they are two devices.

**Driver settling extracted.** drv_settle reads 157.6 ns at ss_cold on the drawn driver against
122 ns on its schematic, and 111.7, 166.1 and 85.5 ns at tt, ss_hot and ff_hot (signoff run
signoff/drv.toml), within the 300 ns row.

**A planted driver fault that the row does not see.** MPO drawn at a fifth of its width (2 um in one
finger) moved only the rising edge (100.2 to 122.9 ns at ss_cold), and the falling edge, set by NG's
ramp, gives the figure, so drv_settle did not change (157.1 against 157.6 ns at ss_cold). Even a
0.42 um MPO gave only 236 ns in a schematic run. The fault stays in signoff/drv.toml as a listed
miss, and a second one, the first PG limiter with its gate on its own drain, leaves PG a threshold
above ground and is caught at tt, ss_cold and ss_hot (455, 498 and 380 ns).

**Three-state droop at ground past its crossing row.** The first clean-clone CI run with the three
cells extracted (commit a30cc8d) stopped on signoff/crossings.toml: a driver left three-state with
its plate at ground drifted up 0.433 mV in 1 us at ss_1v62_hot_low, against the row's 0.293 mV and
0.169 mV on the schematic (CI run of 8a9fa94), and the next run, of 0074006, gave the same figure.
The plate starts 3.8 mV below ground after the
three-state edge and relaxes toward it. The drawn driver adds 1.65 fF of wiring between OUT and the
node X between MPZ and MPO, which floats once MPZ is off, and 0.46 fF between OUT and PG, so their
drift reaches the plate. No mend has been tried yet. The row stands in signoff/pending beside the
droop at VREF, and like it guards no operating state, because a driver is three-state only while its
input switch holds the plate.

