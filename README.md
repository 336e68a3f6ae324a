# Namquill

Namquill is a 10-bit, 100 kS/s differential charge-redistribution SAR ADC for the biopotential
channel of a wearable ECG and PPG chip. It is built on SKY130 at 1.8 V, and aims at 9 effective bits
from 20 uW. The input is sampled on the bottom plates of two binary-weighted MIM arrays, the top
plates carry the residue to a switched double-tail comparator, and a SystemVerilog controller runs the
binary search. In the comparator, nMOS switches under the low-Vt input pair are gated from the
opposite first-stage node, so the losing branch opens once the decision is made and a held decision
costs only leakage.

## 1. Block diagram

The analog core `sar_analog` holds every block below the controller. Each controller output reaches
it through a kit buffer on the logic rail VDDD.

```
 VINP -1k-+- tgate x10 -+ bottom plates               TOPP -+
          |             +- cdac P (256 ... 1 + X) ----------+ INN
 VINN -1k-+- tgate x10 -+                                    +-- comparator -- Q, QB --> sar_ctrl
          drv x28 ------+- cdac N (256 ... 1 + X) ---- TOPN -+ INP
 VREF -20R- drv supply            VCM -1k- topsw -- TOPP, TOPN
 CLK 1.2 MHz --------------------------------------------------------------------> sar_ctrl
 sar_ctrl -- SMP SMPT CKC DP[9:0] DN[9:0] -- sky130_fd_sc_hd__buf_2 (VDDD) --> sar_analog
```

Each array's B9, B8 and B7 groups have four, two and one drivers, 64 units a driver, and the smaller
groups one each. Each driver first moves its plate through a current-limited helper pair and turns its
output pair on over 50 to 100 ns, so no plate is dragged past its rails by the others through the
floating top plate. The top-plate
switch topsw pairs a high-Vt pMOS with a wide low-Vt nMOS, so it stays off while the first decision
holds a top plate above a 1.62 V supply. The comparator core is drawn (`layout/comparator.tcl`, below)
and every bench simulates its extracted netlist. The DAC, switches and drivers are schematics.

![Drawn comparator core](docs/comparator-layout.png)

## 2. Results

The table below gives each row with its worst figure over the locked corners (tt, ss_cold, ss_hot,
ff_hot). Every figure comes from one run, the CI run of commit 844e575 on 2026-12-25 (`.ci/run` on a
clean clone with an empty HOME, 21 min 44 s on 8 cores, 84 tests passed, verdicts SIGNOFF PASS for the
comparator and for the crossings, SIGNOFF OPEN for the converter). The comparator rows are simulated
on the drawn core's extracted netlist, and the DAC, switches, drivers and kit gates on their
schematics with junction areas and estimated wire loads.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| comp_hold_current | at most 100 nA | 2.00 nA | ff_hot | extracted |
| comp_delay | at most 5 ns | 3.06 ns | ss_hot | extracted |
| comp_noise | at most 800 uV rms | 332 uV rms | ss_hot | extracted, .noise estimate |
| comp_noise_stretch | at most 500 uV rms | 332 uV rms | ss_hot | extracted, .noise estimate |
| comp_offset_sigma | at most 8 mV | 3.38 mV | tt, 30 samples | extracted core, mismatch |
| dc_code_error_tt | within 2 LSB | 0.66 LSB | tt, +0.57 of full scale | schematic, extracted comparator |
| dc_code_error | within 3 LSB | 0.66 LSB | tt, ss_hot and ff_hot | schematic, extracted comparator |
| power | at most 20 uW | 6.00 uW | tt, -0.95 of full scale | schematic, extracted comparator |
| plate_excursion (architecture budget) | at most 100 mV | 75.5 mV | ss_hot | schematic, extracted comparator |
| top_charge_loss (architecture budget) | at most 1.6 fC | 0.35 fC | ss_hot | schematic |
| sndr | at least 56 dB | not measured | | model not built yet |
| sndr_stretch | at least 59 dB | not measured | | model not built yet |
| model_agreement | within 1 LSB | not measured | | model not built yet |
| logic_bench, logic_reset | 0 | not measured | | cocotb bench not built yet |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | not measured | | flow script not built yet |

The drawn comparator passes its own sign-off in the same run: zero DRC errors in the kit's KLayout
deck and in Magic, an LVS match (30 devices, 7 ports), a held current met at the four corners on the
extracted netlist, and both planted faults caught. The delay misses the architecture's 2 ns target
(2.09 ns at tt, 3.06 ns at ss_hot), because the drawn first-stage wiring adds about 18 fF to fn and fp.

The six DC levels convert at the typical corner as listed below, from the same run. The ideal centre
is 512 vin / VREF + 511.5, and the error is the distance of the code from it.

| vin (V) | Code | Ideal centre | Error (LSB) |
|---:|---:|---:|---:|
| -1.425 | 25 | 25.10 | 0.10 |
| -0.855 | 220 | 219.66 | 0.34 |
| -0.285 | 414 | 414.22 | 0.22 |
| 0.285 | 609 | 608.78 | 0.22 |
| 0.855 | 804 | 803.34 | 0.66 |
| 1.425 | 998 | 997.90 | 0.10 |

At the other corners the codes are the same, except 219 at ff_hot for -0.855 V and 803 at ss_cold for
0.855 V.

The four crossings of the specification's ranges (signoff/crossings.toml: ff and ss at 1.62 V and
85 C and at 1.98 V and -20 C, each with high or low passives) give a worst code error of 0.66 LSB, a
held current of at most 1.78 nA, a delay of at most 2.90 ns and a noise estimate of at most 353 uV,
all on the extracted comparator. Every input switch, top-plate switch and driver unit figure there is
within 0.1 LSB, no plate goes more than 67 mV beyond its rails, and the top plates lose at most
0.35 fC a conversion. docs/crossings.md and docs/kickback.md record that run, and the last decision's
kickback is at most 1.09 mV there. A convert run takes at most 187 CPU-s.

docs/mismatch-codes.md records the six levels at tt over ten fixed mismatch seeds (sigma 0.74 to
0.92 LSB, worst error 1.78 LSB, no failure). It was made at commit f0db79a, before the driver's helper
pair, and has not been run again on the present driver.

## 3. Pins

The analog core has the ports below. Index 9 to 1 of DP and DN drives the groups of 256 to 1 units,
and index 0 drives the extra unit BX.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V analog supply and ground |
| VREF | supply | 1.5 V reference, supplies the bottom-plate drivers |
| VCM | input | 1.0 V top-plate common mode during sampling |
| VINP, VINN | input | Differential input, 0 to 1.5 V each, full scale ±1.5 V around 0.75 V |
| SMP | input | High: bottom plates track the input, drivers three-state |
| SMPT | input | High: top plates on VCM. Its falling edge is the sampling instant |
| CKC | input | Comparator clock, high evaluates |
| DP[9:0], DN[9:0] | input | Bottom-plate driver data of the P and N arrays |
| CMP, CMPB | output | Comparator decision, CMP high when VINP - VINN exceeds the DAC level |

The controller `sar_ctrl` has the ports below.

| Pin | Direction | Function |
|---|---|---|
| clk | input | 1.2 MHz bit clock, twelve cycles a conversion |
| rst_n | input | Asynchronous reset, active low |
| cmp | input | Decision, read through a kit inverter on CMPB |
| smp, smpt, ckc, dp[9:0], dn[9:0] | output | Controls of the analog core |
| data[9:0], valid | output | Code, valid for one cycle after each conversion |

## 4. Operation

A conversion takes twelve cycles of the 1.2 MHz clock. The bottom plates track the input for the
first two cycles, the top plates are released at 1.5 cycles, and the ten decisions follow, one a
cycle, with the comparator evaluating on the clock's low half and the DAC settling on its high half.
The P array holds the trial word B on its groups of 256 to 1 units and the N array its complement, so
the first nine decisions find B and the tenth raises the P array's extra unit alone. The code is
2B + D0, the transfer is mid-rise and one LSB is VREF / 512 = 2.93 mV differential.

## 5. Getting started

Namquill needs the machine's sky130A kit under `$PDK_ROOT`, ngspice 45 with XSPICE, xschem, Verilator,
Icarus Verilog, Magic, netgen, KLayout and the sign-off command `signoff`. On a fresh machine, the
first command below converts the six DC levels of the specification at the typical corner and prints
each code beside its ideal centre, and the second passes the tests and the sign-off. The first also
prints the row model_agreement as not measured, because the error model is not built yet, and make
reports that status as ignored.

```
make setup demo
make setup check
```

`make check` is the project's test command: pytest, then `signoff run` on each configuration in
`signoff/`, then the pending list. `.ci/run` installs the Python packages and calls it.

## 6. Verification and sign-off

The sign-off command `signoff` is a tool this project needs and does not contain. It prints a verdict
as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list `signoff/pending`, which CI prints, and which holds every row not yet met with
its best figure and every part of the specification not built yet. The configurations are listed
below.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/namquill.toml | models | Every row of the specification at the locked corners, with the locked limits, and the plate rows |
| signoff/comparator.toml | analog | The drawn comparator: DRC, LVS, extraction, held current, and two planted faults |
| signoff/crossings.toml | models | The four crossings, with the project's own limits (not locked) |

The planted faults are patches in tests/faults/, applied by signoff to a copy. A switch under the
input pair gated from its own first-stage node (schematic and layout alike) is caught by the held
current, 65 to 112 uA, and an input-pair finger miswired in the layout alone is caught by LVS. The
error model, the cocotb bench, the OpenROAD flow of the controller and the two planted faults that
they carry are not built yet, so their rows stand in the pending list.

The pytest suite checks the DAC groups (m equal to mult, 5.12 pF a side), the switch, top-plate switch
and driver unit benches, the comparator benches' measurements on behavioural stand-ins, the
controller's sequence in a digital-only d_cosim run, the convert bench's decoding and the recording
scripts. The make targets below run longer sweeps and record them in docs/, failures too.

| Target | Records |
|---|---|
| `make ron` | Input switch on-resistance over 0 to 1.5 V at ss_cold, docs/switch-ron.md |
| `make crossings` | The crossings run as a table, docs/crossings.md |
| `make kickback` | Top-plate kickback at every corner and crossing from the last sign-off runs, docs/kickback.md |
| `make mismatch` | The six levels at tt over ten fixed mismatch seeds, docs/mismatch-codes.md |
| `make noise-devices` | The input-pair currents at the noise bench's held state, schematic only |
| `make layout-plot` | The layout picture, docs/comparator-layout.png |

## 7. Repository

The repository is laid out by view, as listed below.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: comparator, cdac, tgate, topsw, drv |
| spice/ | sar_analog, the analog core above the leaf cells |
| layout/ | Magic script of the comparator core and its plot script |
| rtl/ | sar_ctrl, its d_cosim wrapper and the Verilator build |
| benches/ | Comparator decks, unit decks, plate_swing, the whole-converter bench and the recording scripts |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| docs/ | Design review, design notes, records of the longer runs and the layout picture |
| tests/ | pytest, with own inputs in tests/cases/ and planted faults in tests/faults/ |
