# Namquill datasheet

Namquill is a 10-bit, 100 kS/s differential charge-redistribution SAR ADC for the biopotential
channel of a wearable ECG and PPG chip, built on SKY130 at 1.8 V. The input is sampled on the bottom
plates of two binary-weighted MIM arrays, the top plates carry the residue to a switched double-tail
comparator, and a SystemVerilog controller runs the binary search. In the comparator, nMOS switches
under the low-Vt input pair are gated from the opposite first-stage node, so the losing branch opens
once the decision is made and a held decision costs only leakage.

Every figure below comes from one run, the CI run of commit 0074006 (`.ci/run` on a clean clone with an
empty HOME, 63 min 53 s on 8 cores, 448.4 CPU-minutes), unless the text names another. Each figure says
whether it comes from the error model, from schematics or from extracted layouts. The comparator core,
the input switch tgate, the top-plate switch topsw and the bottom-plate driver drv are simulated from
their extracted layouts in every bench that holds them. The capacitor arrays and the kit gates are
schematic, with junction areas, and the arrays and the core's wiring carry estimated wire loads.

## 1. Features

- 10 bits at 100 kS/s from a 1.2 MHz clock, twelve cycles a conversion.
- Differential input of ±1.5 V full scale around a 0.75 V common mode, from a 1.5 V reference.
- Bottom-plate sampling on low-Vt transmission gates, a top-plate switch that stays off above a 1.62 V
  supply, and drivers scaled with their groups' weight.
- Switched double-tail comparator whose held decision draws 2.00 nA at most (extracted, ff_hot).
- 60.19 dB SNDR at -1 dBFS at the worst corner (model), 6.22 uW at tt and 7.21 uW at ff_hot
  (transistors), and 8.68 uW at tt with the controller.
- Conversion on request. Between conversions the analog core is parked and the controller's clock is
  gated, so the macro draws 0.92 uW at 10 kS/s, 0.12 uW at 1 kS/s and 36 nW idle at tt.
- Supply 1.62 to 1.98 V, -20 to 85 C, no trim.

## 2. Block diagram

The analog core `sar_analog` holds every block below the controller. Each controller output reaches
it through a kit buffer (sky130_fd_sc_hd__buf_2) on the logic rail VDDD, which is tied to VDD.

```
 VINP -1k-+- tgate x10 -+ bottom plates               TOPP -+
          |             +- cdac P (256 ... 1 + X) ----------+ INN
 VINN -1k-+- tgate x10 -+                                    +-- comparator -- Q, QB --> sar_ctrl
          drv x28 ------+- cdac N (256 ... 1 + X) ---- TOPN -+ INP
 VREF -20R- drv supply            VCM -1k- topsw -- TOPP, TOPN
 CLK 1.2 MHz, START -------------------------------------------------------------------> sar_ctrl
 sar_ctrl -- SMP SMPT CKC DP[9:0] DN[9:0] -- sky130_fd_sc_hd__buf_2 (VDDD) --> sar_analog
```

Each array holds 512 cap_mim_m3_1 units of 10 fF. Its B9, B8 and B7 groups have four, two and one
drivers, 64 units a driver, and the smaller groups one each. When its bit changes, a driver opens
its old output device at once, moves the plate through a current-limited helper of about 18 to 33 uA
from the edge, and closes the new output device through a gate ramp of a few tens of nanoseconds,
so no plate is dragged past its rails by the others through the floating top plate. One driver
settles its 64 units to 0.1 LSB in 61 to 158 ns at the four crossings (unit_drv in the same run),
inside the 417 ns a bit cycle leaves. While SMP is high the output pair is held off by series
switches and its gates follow D, so the first drive after sampling is on as soon as the series
switches close. The drivers take SMP through one kit buffer (sky130_fd_sc_hd__buf_1 on VDD) a side,
so at both edges they follow the input switches by a few nanoseconds. The top-plate switch topsw
pairs a high-Vt pMOS with a wide low-Vt nMOS, and no device of the switches and drivers that is off
in a held state is a short regular-Vt one.

## 3. Pins

The analog core has the ports below. Index 9 to 1 of DP and DN drives the groups of 256 to 1 units,
and index 0 drives the extra unit BX.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V analog supply and ground |
| VREF | supply | 1.5 V reference, supplies the bottom-plate drivers |
| VCM | input | 1.0 V top-plate common mode during sampling |
| VINP, VINN | input | Differential input, 0 to 1.5 V each |
| SMP | input | High: bottom plates track the input, drivers three-state |
| SMPT | input | High: top plates on VCM. Its falling edge is the sampling instant |
| CKC | input | Comparator clock, high evaluates |
| DP[9:0], DN[9:0] | input | Bottom-plate driver data of the P and N arrays |
| CMP, CMPB | output | Comparator decision, CMP high when VINP - VINN exceeds the DAC level |

The controller and the buffers into the core run from VDDD, which must be tied to VDD, because a
control input high below VDD leaves pMOS devices in the core partly on. With VDDD at 1.62 V and VDD
at 1.98 V at ff_hot, the held comparator current and the parked core's current fail their limits
(extracted cells, in runs outside the project's benches, which all tie VDDD to VDD).

The controller `sar_ctrl` has the ports below.

| Pin | Direction | Function |
|---|---|---|
| clk | input | 1.2 MHz bit clock |
| rst_n | input | Asynchronous reset, active low |
| start | input | Conversion request, sampled at the rising clock edge while idle or in the last cycle. Held high, conversions run back to back |
| cmp | input | Decision, read through a kit inverter on CMPB |
| smp, smpt, ckc, dp[9:0], dn[9:0] | output | Controls of the analog core |
| data[9:0], valid | output | Code, valid for one cycle after each conversion |

## 4. Timing of a conversion

A conversion takes twelve cycles of T = 833.3 ns, and cycle k starts at the rising clock edge kT.
The P array holds the trial word B on its groups of 256 to 1 units and the N array its complement,
so the first nine decisions find B and the tenth raises the P array's extra unit alone. The code is
2B + D0, the transfer is mid-rise, floor(512 vin / VREF + 512), and one LSB is VREF / 512 = 2.93 mV
differential. The sequence is given below.

| Time | Event |
|---|---|
| 0 | A rising clock edge with start high, while idle or at the end of cycle 11, starts cycle 0 |
| 0 to 2T | SMP and SMPT high. Top plates on VCM, bottom plates track the input, drivers three-state |
| 1.5T | SMPT falls, the top plates float. This is the sampling instant |
| 2T | SMP falls, the input switches open, and the drivers set B = 256 |
| (k + 0.5)T, k = 2 to 11 | CKC rises and the comparator evaluates, then holds its decision for 412 ns |
| (k + 1)T | The controller takes CMP and updates DP and DN. CKC falls and the DAC settles for 417 ns |
| 12T | data and valid are presented for one cycle. SMP and SMPT rise, and the next sampling phase or the idle state starts |

A conversion starts at a rising clock edge at which start is high while the controller is idle, or
at the edge that ends cycle 11, so start held high gives back-to-back conversions at 100 kS/s. start
is not looked at during cycles 0 to 10. Between conversions the controller parks the analog core in
the sampling state (SMP and SMPT high, CKC low, the drivers three-state and the comparator in reset),
keeps the last word on DP and DN, and stops its registers' clock with the kit's clock gate. The
bottom plates track the input while parked, and every conversion is a full one of twelve cycles, so
tracking lasts at least 1.5T whatever the idle time. data keeps the last code while idle.

The drivers take SMP through a kit buffer inside the analog core, so at 12T they let go of the
plates only after the input switches hold them, and at 2T they take hold only after the switches
open. Letting go first lifted a floating plate through the top plate past VREF, and the plates' excursion at every corner is given in section 5.

The controller's cocotb testbench in Icarus checks every half cycle of this sequence, idle spells
included, against a Python model, and every output change to the exact clock edge (section 10).

## 5. Electrical characteristics

The locked corners are listed below. Resistors and capacitors are high at ss and low at ff, and every
corner has VREF = 1.5 V and VCM = 1.0 V, each through its source impedance (20 Ohm and 1 kOhm).

| Corner | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---:|---:|---|
| tt | tt | 1.80 | 27 | nominal |
| ss_cold | ss | 1.62 | -20 | high |
| ss_hot | ss | 1.62 | 85 | high |
| ff_hot | ff | 1.98 | 85 | low |

The converter's rows are listed below at each corner. Code error is the worst over the six DC levels
of the specification (±0.19, ±0.57 and ±0.95 of full scale), each converted on transistors after the
opposite level. Model agreement is the model's DC-mode code against the transistor code of the same
run.

| Corner | Code error, worst level (LSB) | Model agreement, worst level (LSB) | Levels the model matches exactly | Power, worst level (uW) |
|---|---:|---:|---:|---:|
| tt | 0.34 | 0 | 6 of 6 | 6.22 |
| ss_cold | 0.66 | 0 | 6 of 6 | 5.96 |
| ss_hot | 0.34 | 1 | 5 of 6 | 6.55 |
| ff_hot | 0.66 | 1 | 5 of 6 | 7.21 |
| Limit | 2 at tt, 3 every corner | 1 every corner | | 20 at tt |

The code error and power come from transistors, with the comparator, switches and drivers extracted
and the arrays schematic, and the agreement compares the model with them. Power at ff_hot is not a
row of the specification. It is 1.16 times the tt figure, inside the architecture's factor of 1.5
(section 8).

The plates are held to the architecture's budgets, listed below: no plate more than 0.1 V beyond its
rails while the drivers switch, the park edge included, apart from the settled first-decision top
plate, and at most 1.6 fC lost by a top plate over a conversion. The bench plate_swing runs two
conversions at -0.95 and +0.95 of full scale with the controller's edges from sources, each window
running on to 100 ns past the park edge, and the first conversion parks with its input moved by 0.95
of full scale since sampling. The charge a top plate loses is read from its net. Its drift is taken
after each decision that leaves its own side of the comparator still, scaled to the bit cycle, summed
over the conversion and multiplied by the plate's capacitance, which a 1 V step through 5 fF measures.

| Corner | Plate beyond its rails (mV) | Top-plate charge lost (fC) |
|---|---:|---:|
| tt | 55.0 | 0.031 |
| ss_cold | 65.7 | 0.064 |
| ss_hot | 58.5 | 0.228 |
| ff_hot | 80.1 | 0.110 |
| Budget | 100 | 1.6 |

The six levels convert at the typical corner as listed below. The ideal centre is
512 vin / VREF + 511.5, and the model's code is its DC mode with this corner's block figures.

| vin (V) | Code | Ideal centre | Error (LSB) | Model code | Model threshold (mV, at the pins) |
|---:|---:|---:|---:|---:|---:|
| -1.425 | 25 | 25.10 | 0.10 | 25 | -0.001 |
| -0.855 | 220 | 219.66 | 0.34 | 220 | +0.051 |
| -0.285 | 414 | 414.22 | 0.22 | 414 | +0.046 |
| 0.285 | 609 | 608.78 | 0.22 | 609 | +0.176 |
| 0.855 | 803 | 803.34 | 0.34 | 803 | +0.171 |
| 1.425 | 998 | 997.90 | 0.10 | 998 | -0.683 |

The model's threshold is the comparator's flip point with both arrays and their drivers at its pins,
at the words of each level's tenth decision, so the kickback into the floating top plates is inside
it. The deck integrates with gear at trtol = 1, steps the pins by about 0.9 mV, and puts a priming
decision of the ninth decision's sign before each measured one, so that every measured decision has
the same history. Its decisions must be monotonic in the sweep, or the run fails. The comparator
repeats its decisions to about 0.45 mV at ss_1v62_hot_low, where a 20 ps reference found the same
mixed band, so the threshold is known to about half a step.

The six levels were also converted at tt by `make reference`, with a time point every 20 ps or less
over each evaluation and the trapezoidal method (docs/decision-reference.md, commit 084c6c6), and
each code equals the sign-off settings' code. That run predates the drivers' release buffer and the
drawn switches and drivers, and the sign-off's six codes at tt are the same in both runs. The
reference was not run again.

![DC code error at the six levels over the corners](plots/code-error.png)

## 6. Comparator

The comparator rows are simulated on the extracted netlist of the drawn core, loaded with equal kit
inverters on Q and QB and driven through the top-plate impedance. The noise figure is an estimate
from .noise over the integration window, because ngspice devices are silent in transient. The offset
sigma comes from 30 fixed-seed mismatch samples at tt.

| Corner | Held current (nA) | Delay at 1 mV (ns) | Input noise, estimate (uV rms) |
|---|---:|---:|---:|
| tt | 0.89 | 2.09 | 243 |
| ss_cold | 0.78 | 2.66 | 254 |
| ss_hot | 1.13 | 3.06 | 332 |
| ff_hot | 2.00 | 2.07 | 261 |
| Limit | 100 | 5 | 800 (stretch 500) |

The offset sigma is 3.38 mV at tt against a limit of 8 mV.

The delay misses the architecture's 2 ns design target at every corner, because the drawn
first-stage wiring adds about 18 fF to fn and fp. The 5 ns limit is met.

![Comparator delay and noise over the corners](plots/comparator.png)

## 7. Dynamic performance

SNDR comes from the error model. Its parameters are simulated at each corner by the bench itself:
the array groups and the top plate's other capacitance from an AC point, driver settling from one
driver into 64 units, the comparator's threshold with both arrays and their drivers at its pins, and
the comparator noise from the noise bench's deck. The unit mismatch is the kit's MIM coefficient over
the unit's area (0.2253 % a unit), kT/C is that of the sampled top plate at the corner's temperature,
and the model converts a coherent -1 dBFS sine of 943 cycles in 4096 samples (23.02 kHz) with seeded
noise and mismatch. The figures are listed below.

| Corner | Unit (fF) | Top-plate parasitic (fF) | Attenuation | Threshold at mid-scale (mV) | Noise at the pins (uV rms) | kT/C at the pins (uV rms) | Settling residue | SNDR (dB) | ENOB (bits) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 9.999 | 353.1 | 0.935 | -0.791 | 243 | 27.5 | 1.2e-6 | 60.56 | 9.77 |
| ss_cold | 12.117 | 355.9 | 0.946 | -0.804 | 254 | 23.1 | 2.4e-6 | 60.54 | 9.76 |
| ss_hot | 12.117 | 356.8 | 0.946 | +0.114 | 332 | 27.5 | 4.5e-6 | 60.19 | 9.71 |
| ff_hot | 8.159 | 350.5 | 0.923 | +0.118 | 261 | 33.0 | 6.7e-7 | 60.44 | 9.75 |

The specification asks for at least 56 dB at the worst corner, and its stretch row for 59 dB. Both
are met. The ideal 10-bit figure at -1 dBFS is 60.96 dB. The planted fault of 65 units on the B7
group lowers the model's SNDR to 50.38 to 50.44 dB at the four corners.

![Model output spectrum at the worst corner](plots/spectrum.png)

The Walden figure of merit is given in section 8. In the model, noise at the comparator
costs less than the same noise at the input, because a wrong decision leaves an error no larger than
the residue it was made on.

The model was also compared at the six levels with the transistor mismatch run on the same seeds,
1 to 20 (docs/mismatch-codes.md, `make mismatch` at commit 4cb164e, and docs/model-spread.md,
`make model-spread` at commit 7bd3f97). The two draws are unrelated, so only their spreads compare,
each as a sample sigma with its 90 % chi-square interval. The model's sigma is 1.16 to 1.35 LSB and
the transistors' 0.94 to 1.12 LSB, and every pair of intervals overlaps. The model's nominal codes
match the transistors' within 1 LSB. Its spread comes from the comparator offset it draws (3.38 mV
sigma at the pins, from 30 samples of the offset bench), because capacitor mismatch moves few codes
at these levels.

## 8. Power

Average power over the judged conversion is listed below by supply at each corner, from the level
with the largest total (vin = -1.425 V at every corner). The drivers' share is the VDD power of the
28 bottom-plate drivers alone, which convert feeds from a supply of their own, and VDD also feeds
the comparator, the switch inverters and the two release buffers. Logic power on VDDD is excluded.

| Corner | VDD (uW) | of which drivers (uW) | VREF (uW) | Total (uW) |
|---|---:|---:|---:|---:|
| tt | 3.34 | 1.73 | 2.88 | 6.22 |
| ss_cold | 2.42 | 1.28 | 3.53 | 5.96 |
| ss_hot | 2.73 | 1.35 | 3.81 | 6.55 |
| ff_hot | 4.58 | 2.38 | 2.63 | 7.21 |
| ff_1v62_hot_high | 2.84 | 1.41 | 4.48 | 7.31 |
| ss_1v62_hot_low | 2.69 | 1.35 | 3.09 | 5.78 |
| ff_1v98_cold_low | 4.09 | 2.19 | 2.33 | 6.42 |
| ss_1v98_cold_high | 4.06 | 2.15 | 3.11 | 7.17 |

The specification's limit is 20 uW at tt. The power at ff_hot is 1.16 times that at tt, inside the
architecture's factor of 1.5, because no device that is off in a held state is a short regular-Vt
one. The drivers' release buffers added 0.72 uW at tt, 0.27 uW from VDD and 0.45 uW from VREF (CI run
of 8a9fa94 against that of 7bd3f97). The buffers charge the output pairs' gates from VDD, and at the
park edge the drivers hold the plates for a few nanoseconds while the input switches pull them to the
input (section 4). In the CI run of 8a9fa94, with the switches and drivers still schematic, the
converter drew 5.72 uW at tt, and with them drawn and extracted it draws 0.50 uW more, 0.32 uW from
VDD and 0.18 uW from VREF. The drivers draw 1.17 to 1.73 uW from VDD at tt over the six levels,
against the architecture's 0.6 uW, and most of it is the gate charge of the long limiters that ramp
the output gates. This miss is listed in signoff/pending.

Parked after a conversion, with VDDD tied to VDD, the analog core draws the currents below from VDD
and VREF, averaged over 2 to 6 us after the park edge (bench idle). The current still falls slowly
in that window, as the drivers' pre-drive nodes settle in subthreshold, so the figures read high,
and VREF's share is negative where those nodes return charge to it.

| Corner | VDD (nA) | VREF (nA) | Total (nA) | Power (nW) |
|---|---:|---:|---:|---:|
| tt | 2.24 | 0.09 | 2.33 | 4.2 |
| ss_cold | 1.84 | 0.19 | 2.03 | 3.3 |
| ss_hot | 2.79 | -0.33 | 2.45 | 4.0 |
| ff_hot | 4.99 | -0.93 | 4.06 | 8.5 |
| Budget | | | 100 | |

The crossings draw 2.23 to 3.35 nA (section 11).

The controller draws 2.46 uW at 100 kS/s and 31.6 nW while idle with its clock running, at the tt
Liberty (logic_flow, section 10). At the kit's ff_100C_1v95 Liberty, the nearest to ff_hot and 15 C
hotter, it draws 5.04 uW and 1961 nW, almost all of the idle figure leakage. The macro as a designer
integrates it, the converter and its controller, therefore draws 8.68 uW at 100 kS/s at tt.

The macro's power at lower rates follows from the energy of a conversion and the idle figures:
P(f) = P_idle + (P_100k - P_idle) f / 100 kS/s for the converter, and the same for the controller
with 13 clocked cycles a requested conversion against 12 back to back. The converter's figures are
the worst level of the table above and the idle bench's, the controller's those of logic_flow. They
are listed below.

| Corner | Part | 100 kS/s (uW) | 10 kS/s (uW) | 1 kS/s (uW) | Idle (uW) |
|---|---|---:|---:|---:|---:|
| tt | converter | 6.22 | 0.626 | 0.066 | 0.004 |
| tt | controller | 2.46 | 0.295 | 0.058 | 0.032 |
| tt | macro | 8.68 | 0.921 | 0.124 | 0.036 |
| ff_hot | converter | 7.21 | 0.728 | 0.080 | 0.008 |
| ff_hot | controller (ff_100C_1v95) | 5.04 | 2.29 | 1.99 | 1.96 |
| ff_hot | macro | 12.25 | 3.02 | 2.07 | 1.97 |

At tt the macro comes to 0.12 uW at 1 kS/s, inside the architecture's 0.25 uW. At ff_hot the
controller's leakage sets the macro's power below about 10 kS/s.

The Walden figure of merit, P / (2^ENOB fs), is 71 fJ per conversion step at tt for the converter,
from the power row's worst level (6.22 uW) and the model's ENOB at tt (9.77 bits), and 100 fJ with the
controller.

## 9. Layout

Four cells are drawn, each by its own short Magic script in layout/ (comparator.tcl, tgate.tcl,
topsw.tcl and drv.tcl) that places the kit's device generators and sources the drawing helpers of
layout/draw.tcl. In the comparator core the input pair is split into four fingers a side in a 2 x 2
common centroid (ABBA over BAAB) with dummies at the ends, the switches and cross-coupled pairs are
mirrored about the same axis, and the integration capacitors sit as MIM above the first stage.

Each cell is signed off on its own by signoff/CELL.toml in the same run, with DRC, LVS against its
schematic and its own rows on the extracted netlist at the four corners. The limits of the comparator
are locked, and those of tgate, topsw and drv are the project's own. The cells are listed below.

| Cell | Size (um) | Area (um2) | DRC | LVS | Row | Limit | Worst | Planted faults |
|---|---|---:|---|---|---|---|---|---|
| comparator | 17.4 x 39.3 | 683.8 | no violation | 30 devices, 7 ports match | comp_hold_current | at most 100 nA | 1.99 nA at ff_hot | layout_pair_finger caught by LVS, comp_gate_swap caught by the row |
| tgate | 5.5 x 11.73 | 64.5 | no violation | 4 devices, 5 ports match | tgate_ron | at most 20 kOhm | 11.02 kOhm at ss_cold | tgate_pgate_on_s caught |
| topsw | 8.19 x 25.7 | 210.4 | no violation | 4 devices, 5 ports match | topsw_reset | at most 1150 ns | 960.6 ns at ss_cold | topsw_pmos_regular caught by topsw_leak |
| | | | | | topsw_leak, 1.62 V and 85 C | at most 190 pA | 82.3 pA at ff_hot | |
| drv | 8.6 x 35.2 | 302.7 | no violation | 18 devices, 6 ports match | drv_settle | at most 300 ns | 166.1 ns at ss_hot | drv_limiter_diode caught, drv_output_narrow not caught |

drv_output_narrow draws the output pMOS MPO at a fifth of its width, which moves only the rising
edge, while the falling edge, set by NG's ramp, gives drv_settle's figure (166.08 ns at ss_hot with
the fault and without it). It stays in as a listed miss in signoff/pending.

The switches and the driver are drawn to sit side by side in a row under their array, which lies to
the north. Shared nets run as horizontal straps across the whole cell, so abutting cells join them:
VDD and VSS in each of the three, VREF and Z in drv, and A and S in tgate. The plate pin (B of tgate,
OUT of drv) leaves at the north edge on metal2. topsw's B lies on its east edge on metal3 and faces
the comparator when the cell is placed west of it, and the N array's copy is mirrored. topsw's nMOS
has 8 fingers of 12.5 um with the plate on the four inner diffusions, which puts 16.5 um2 of nMOS
junction on the plate instead of 29 um2 as one finger. The capacitor arrays and the analog core's
wiring are not drawn yet. The pictures below are made from the GDS files by `make layout-plot`
(layout/plot_layout.py).

![Drawn comparator core](comparator-layout.png)

![Drawn input switch tgate](tgate-layout.png)

![Drawn top-plate switch topsw](topsw-layout.png)

![Drawn bottom-plate driver drv](drv-layout.png)

## 10. Controller

sar_ctrl clocks 17 flops while it converts and its 10-bit result register once a conversion, each
set of registers behind the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1). A third gate,
fed from the gated clock, makes CKC from the clock's low phase in cycles 2 to 11. While idle the
registers' clock stops, and only the first gate's latch sees the running clock.

It is verified by a self-checking cocotb testbench in Icarus around a Python model of the binary
search and the sequence of section 4, with the kit's functional models of its clock gates. Every
half cycle and every output change is checked against the model. The cases are codes 0, 1023, each
bit boundary and 200 random inputs, a single request, back-to-back requests, start held high, start
raised during a conversion, start at and just after reset, and a long idle followed by a conversion,
with a reset test that counts every output bit left x or z after reset. It goes through the stock
OpenROAD flow on sky130_fd_sc_hd at the 1.2 MHz clock, with slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty and a 5 % derate. Both Liberty corners lie beyond the converter's supply and
temperature range. The ports are not buffered, the clock tree uses clkbuf_1, and the outputs to the
analog core have a maximum delay of T/2 - 10 ns from either clock edge and no minimum, because the
core latches none of them on an edge. The figures are listed below.

| Row | Figure | Limit |
|---|---:|---|
| logic_bench, failed checks (70606 run) | 0 | 0 |
| logic_reset, output bits unknown after reset | 0 | 0 |
| flow_violations, routing DRC violations | 0 | 0 |
| flow_slack_slow, worst of setup and hold (ns) | 0.341 | at least 0 |
| flow_slack_fast, worst of setup and hold (ns) | 0.114 | at least 0 |
| logic_power, back-to-back conversions, tt Liberty (uW) | 2.46 | at most 3 (the project's own) |
| logic_idle_power, idle with the clock running, tt Liberty (nW) | 31.6 | at most 150 (the project's own) |

The power comes from OpenROAD's report_power on the routed netlist with a nominal extraction, and its
switching activity from a gate-level Icarus simulation of that netlist with the kit's functional
models: 20 back-to-back conversions with start held high, and 120 idle cycles with start low after
one conversion, with comparator decisions drawn from seed 1. The clock port's own net is charged by
the block's driver and is left out. At the kit's ff_100C_1v95 Liberty, the nearest to ff_hot and 15 C
hotter, the same activities give 5.04 uW converting and 1961 nW idle, almost all of it leakage of
the 172 cells, about half of it in the 27 flops. The routed block holds 20 dfrtp_1, 7 dfstp_1, 3
dlclkp_1, 11 clkbuf_1 in the clock tree and 9 hold buffers, all of them on rst_n and start, which
are static in both activities.

An asynchronous reset while CKC is high leaves CKC high until the next rising clock edge, because the
clock gate's latch holds its enable through the clock's high phase. The comparator then holds a
decision that nothing reads. The planted fault, in which the result register takes the trial word
instead of the tenth decision, fails logic_bench.

## 11. Crossings of the ranges

The specification's ranges cross outside the locked corners. signoff/crossings.toml runs four of
them with the project's own limits (ff and ss at 1.62 V and 85 C and at 1.98 V and -20 C, each with
high or low passives), in the same run. The worst code error is 1.1 LSB (codes 24 and 999 at -0.95
and +0.95 of full scale at ff_1v98_cold_low, and code 999 at ss_1v98_cold_high), model agreement is
at most 1 LSB, SNDR at least 60.15 dB, held current at most 1.78 nA, delay at most 2.90 ns and noise
at most 353 uV on the extracted comparator. No plate goes more than 97.2 mV beyond its rails, a top
plate below ground at the first drive of a conversion at ss_1v98_cold_high, a top plate loses at most
0.20 fC, and the parked core draws at most 3.35 nA. The extracted driver's three-state droop misses
its 0.293 mV budget with its plate at VREF at two crossings (5.84 mV at ff_1v62_hot_high) and with
its plate at ground at one (0.433 mV at ss_1v62_hot_low), and both rows stand in signoff/pending.
docs/crossings.md tabulates every row.

## 12. Not yet met

Every row of the specification is met in this run. The items below are not rows of the
specification and stay open in signoff/pending.

- The comparator delay misses the architecture's 2 ns design target (section 6).
- The drivers draw 1.73 uW from VDD at tt against the architecture's 0.6 uW (section 8).
- A convert run took 341 to 532 s of ngspice time in this run against the architecture's 60 CPU-s,
  and the whole CI run 448.4 CPU-minutes against its 120. On the machine of the CI run of 8a9fa94 the
  convert run of the commit before conversion on request took 244 CPU-s at tt, where the design
  review measured 67.5 CPU-s for the same bench on an earlier machine.
- A three-state driver droops in 1 us at the crossings by up to 5.84 mV with its plate at VREF and
  by up to 0.433 mV with its plate at ground, against the unit-cell budget of 0.293 mV (section 11).
- The planted fault drv_output_narrow is not caught by drv_settle (section 9).
- The capacitor arrays and the analog core's wiring are not drawn.
