# Namquill

Namquill is a 10-bit, 100 kS/s differential charge-redistribution SAR ADC for the biopotential
channel of a wearable ECG and PPG chip. It is built on SKY130 at 1.8 V, and aims at 9 effective bits
from 20 uW. The input is sampled on the bottom plates of two binary-weighted MIM arrays, the top
plates carry the residue to a switched double-tail comparator, and a SystemVerilog controller runs the
binary search. In the comparator, nMOS switches under the low-Vt input pair are gated from the
opposite first-stage node, so the losing branch opens once the decision is made and a held decision
costs only leakage. A conversion runs on request (start high at a clock edge, or held high for
100 kS/s back to back), and between conversions the core is parked in the sampling state and the
controller's clock is gated, so the macro's power falls with the conversion rate.

The analog core `sar_analog` holds the blocks below. Each controller output reaches it through a kit
buffer (sky130_fd_sc_hd__buf_2) on the logic rail VDDD, and the comparator's decision returns through
a kit inverter on CMPB. Inside the core, the drivers take SMP through a kit buffer on VDD, so they
let go of the plates only after the input switches hold them.

```
 VINP -1k-+- tgate x10 -+ bottom plates               TOPP -+
          |             +- cdac P (256 ... 1 + X) ----------+ INN
 VINN -1k-+- tgate x10 -+                                    +-- comparator -- Q, QB --> sar_ctrl
          drv x28 ------+- cdac N (256 ... 1 + X) ---- TOPN -+ INP
 VREF -20R- drv supply            VCM -1k- topsw -- TOPP, TOPN
 CLK 1.2 MHz, START -------------------------------------------------------------------> sar_ctrl
 sar_ctrl -- SMP SMPT CKC DP[9:0] DN[9:0] -- sky130_fd_sc_hd__buf_2 (VDDD) --> sar_analog
```

The datasheet, docs/datasheet.md, gives the pins, the timing of a conversion, the figures at every
corner and the layout of the drawn comparator core.

## 1. Results

The table below gives each row of the specification with its worst figure over the locked corners
(tt, ss_cold, ss_hot, ff_hot), the project's own rows for conversion on request, and the
architecture's budgets that the sign-off holds. Every figure comes from the CI run of commit 8a9fa94
on 2026-12-26 (`.ci/run` on a clean clone with an empty HOME and ../shared beside it, 245 tests
passed, SIGNOFF PASS for comparator and namquill and SIGNOFF OPEN for crossings), which the
datasheet and the tables in docs/ name. The commits after 8a9fa94 change documents, comments and the
texts of signoff/pending only, and a second clean-clone run, of commit 90e3d7a, passed with the same
verdicts in 44 min 2 s and 320.6 CPU-minutes (19080 s user and 158 s system). The one later change
outside documents is a Makefile recipe that expands to the same commands. The comparator rows are
simulated on the drawn core's extracted netlist, and the DAC, switches, drivers and kit gates on
their schematics with junction areas and estimated wire loads.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| comp_hold_current | at most 100 nA | 2.00 nA | ff_hot | extracted |
| comp_delay | at most 5 ns | 3.06 ns | ss_hot | extracted |
| comp_noise | at most 800 uV rms | 332 uV rms | ss_hot | extracted, .noise estimate |
| comp_noise_stretch | at most 500 uV rms | 332 uV rms | ss_hot | extracted, .noise estimate |
| comp_offset_sigma | at most 8 mV | 3.38 mV | tt, 30 samples | extracted core, mismatch |
| dc_code_error_tt | within 2 LSB | 0.34 LSB | tt, ±0.57 of full scale | schematic, extracted comparator |
| dc_code_error | within 3 LSB | 0.66 LSB | ss_cold and ff_hot | schematic, extracted comparator |
| power | at most 20 uW | 5.72 uW | tt, -0.95 of full scale | schematic, extracted comparator |
| sndr | at least 56 dB | 60.19 dB | ss_hot | model |
| sndr_stretch | at least 59 dB | 60.19 dB | ss_hot | model |
| model_agreement | within 1 LSB | 1 LSB | 3 of 24 runs | model against schematic transistors |
| logic_bench | 0 | 0 failed checks of 70606 | | RTL with the kit's clock-gate models, Icarus |
| logic_reset | 0 | 0 unknown bits | | RTL, Icarus |
| flow_violations | 0 | 0 | | routed sky130_fd_sc_hd |
| flow_slack_slow | at least 0 ns | 0.341 ns | slow Liberty, 5 % derate | routed netlist |
| flow_slack_fast | at least 0 ns | 0.114 ns | fast Liberty, 5 % derate | routed netlist |
| logic_power (the project's own) | at most 3 uW | 2.46 uW | tt Liberty, back-to-back conversions | routed netlist, gate-level activity |
| logic_idle_power (the project's own) | at most 150 nW | 31.6 nW | tt Liberty, idle with the clock running | routed netlist, gate-level activity |
| idle_current (architecture budget) | at most 100 nA | 4.05 nA | ff_hot | schematic, extracted comparator |
| plate_excursion (architecture budget) | at most 100 mV | 81.7 mV | ff_hot | schematic, extracted comparator |
| top_charge_loss (architecture budget) | at most 1.6 fC | 0.35 fC | ss_hot | schematic |
| drivers' VDD share (architecture budget, not a row) | 0.6 uW at tt | 1.52 uW, missed | tt, -0.95 of full scale | schematic |
| power at ff_hot against tt (architecture budget, not a row) | 1.5 times | 1.15 times | -0.95 of full scale | schematic |

The macro as a designer integrates it, the converter with its controller, draws 8.18 uW at 100 kS/s,
0.87 uW at 10 kS/s, 0.12 uW at 1 kS/s and 36 nW idle at tt. At ff_hot the controller's leakage (1.96
uW at the kit's ff_100C_1v95 Liberty) sets the macro's power below about 10 kS/s (datasheet, section 8).

The drawn comparator passes its own sign-off in the same run (zero DRC errors, an LVS match, the held
current on the extracted netlist, both of its planted faults caught). The four crossings of the
specification's ranges (signoff/crossings.toml) meet every row but one: a driver left three-state
with its plate at VREF droops by up to 4.29 mV in 1 us against the 0.293 mV unit-cell budget, which
stands in signoff/pending. The six levels at tt give the same codes with a time point every 20 ps
over each evaluation as with the sign-off's settings (docs/decision-reference.md, run before the
drivers' release buffer, with the same sign-off codes at tt as now), and the error model's code
spread under mismatch agrees with the transistors' on the same 20 seeds within 90 % intervals
(docs/model-spread.md). signoff/pending holds no row of the specification. It lists the droop row,
the drivers' VDD share, the CPU time of a convert run and of the whole CI run, and the comparator
delay's 2 ns design target.

The CI run took 44 min 25 s on 8 cores and 321.4 minutes of CPU (19136 s user and 148 s system, from
bash's `time`, which .ci/run and the Makefile print for each part). Its parts are listed below.

| Part | Wall (s) | CPU (s) |
|---|---:|---:|
| make setup | 2.4 | 2.4 |
| make build (netlists, co-simulation library, comparator layout) | 11.3 | 17.7 |
| pytest | 126.7 | 135.7 |
| signoff run signoff/comparator.toml | 26.0 | 84.7 |
| signoff run signoff/crossings.toml | 1044.6 | 8084.7 |
| signoff run signoff/namquill.toml | 1453.8 | 10959.0 |
| whole .ci/run | 2664.9 | 19284.2 |

The 48 convert runs take 236 to 343 s of ngspice time each, about 241 of the 321 CPU-minutes. This
machine is slower than the one of the earlier runs: the convert run of commit f3dea23, the last
before conversion on request, takes 244 CPU-s at tt here, where the design review measured 67.5 CPU-s
for a convert run at tt. The whole run is over the architecture's 120 CPU-minutes, and the item stands
in signoff/pending.

## 2. Getting started

Namquill needs the machine's sky130A kit under `$PDK_ROOT`, ngspice 45 with XSPICE, xschem, Verilator,
Icarus Verilog, Magic, netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys,
and the sign-off command `signoff`. On a fresh machine, the first command below converts the six DC
levels of the specification at the typical corner and prints each code beside its ideal centre and
the error model's code, and the second passes the tests and the sign-off.

```
make setup demo
make setup check
```

`make check` is the project's test command: pytest, then `signoff run` on each configuration in
`signoff/`, then the pending list. `.ci/run` installs the Python packages and calls it.

## 3. Verification and sign-off

The sign-off command `signoff` is a tool this project needs and does not contain. It prints a verdict
as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list `signoff/pending`, which CI prints, and which holds every row not yet met with
its best figure and every part of the specification not built yet. The configurations are listed
below.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/namquill.toml | models | Every row of the specification at the locked corners, with the locked limits, the plate and idle rows, the controller's power, and two planted faults |
| signoff/comparator.toml | analog | The drawn comparator: DRC, LVS, extraction, held current, and two planted faults |
| signoff/crossings.toml | models | The four crossings, with the project's own limits (not locked) |

The benches behind the rows are plain ngspice decks for the comparator and the plates, and command
benches for the rest. convert runs the whole circuit with sar_ctrl in d_cosim and prints the code,
its error, the power with the drivers' VDD share and the error model's DC-mode code from the same run. model_sndr simulates this
corner's blocks and converts a coherent -1 dBFS sine in the error model (`model/`). logic_tb runs the
cocotb testbench in Icarus, and logic_flow runs sar_ctrl through the stock OpenROAD flow
(`flow/logic_flow.py`, run folder under build/) and prints its power at the tt Liberty with the
activity of a gate-level simulation of the routed netlist. idle parks the analog core after one
conversion and averages its current from VDD and VREF over a transient.

The planted faults are patches in tests/faults/, each applied by signoff to a copy, as listed below.

| Fault | Slip | Caught by |
|---|---|---|
| comp_gate_swap | A switch under the input pair gated from its own first-stage node, schematic and layout alike | comp_hold_current, 65 to 112 uA |
| layout_pair_finger | An input-pair finger miswired in the layout alone | LVS |
| dac_unit_count | 65 units on the B7 group of cdac instead of 64 | sndr through the error model, 50.38 to 50.44 dB |
| logic_last_decision | The result register takes the trial word instead of the tenth decision | logic_bench |

The pytest suite checks the DAC groups (m equal to mult, 5.12 pF a side), the switch, top-plate switch
and driver unit benches, that no switch holds a regular-Vt device shorter than 0.35 um, the
comparator benches' measurements on behavioural stand-ins, the controller's sequence in a
digital-only d_cosim run (back-to-back conversions, idle, and a request with start pulsed during the
conversion), the convert bench's decoding, its drivers' supply and its fine-step
reference windows, the error model's equations, the threshold search (monotonic sweeps only, primed
decisions), the SNDR code on synthesized sines with known quantization and added noise (and on
missing or garbled records), the confidence intervals of the spread comparison, the reading of the
cocotb results and of the flow's timing and power reports, and the recording scripts. Every deck that decides a
residue integrates with gear. The make targets below run longer sweeps and record them in docs/, failures too.

| Target | Records |
|---|---|
| `make ron` | Input switch on-resistance over 0 to 1.5 V at ss_cold, docs/switch-ron.md |
| `make crossings` | The crossings run as a table, docs/crossings.md |
| `make kickback` | Top-plate kickback at every corner and crossing from the last sign-off runs, docs/kickback.md |
| `make mismatch` | The six levels at tt over mismatch seeds 1 to 20, docs/mismatch-codes.md |
| `make model-spread` | The model's code spread on the same seeds against that record, as sigmas with 90 % intervals, docs/model-spread.md |
| `make reference` | The six levels at tt with 20 ps steps over every evaluation against the sign-off's settings, docs/decision-reference.md |
| `make noise-devices` | The input-pair currents at the noise bench's held state, schematic only |
| `make plots` | The datasheet's plots from the last sign-off run, docs/plots/ |
| `make layout-plot` | The layout picture, docs/comparator-layout.png |
| `make logic`, `make flow` | The cocotb testbench and the OpenROAD flow outside the sign-off |

## 4. Repository

The repository is laid out by view, as listed below.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: comparator, cdac, tgate, topsw, drv |
| spice/ | sar_analog, the analog core above the leaf cells |
| layout/ | Magic script of the comparator core and its plot script |
| rtl/ | sar_ctrl, its d_cosim wrapper and the Verilator build |
| model/ | The error model: netlist reader, block simulations, converter equations and SNDR |
| flow/ | The OpenROAD flow configuration, constraints and script of sar_ctrl |
| benches/ | Comparator decks, unit decks, plate_swing, the whole-converter bench, model_sndr, logic_tb and the recording and plot scripts |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| docs/ | Datasheet and its plots, design review, design notes, records of the longer runs and the layout picture |
| tests/ | pytest, the cocotb testbench in tests/logic/, own inputs in tests/cases/ and planted faults in tests/faults/ |
