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
buffer (sky130_fd_sc_hd__buf_2) on the logic rail VDDD, which is tied to VDD, and the comparator's
decision returns through a kit inverter on CMPB. Inside the core, the drivers take SMP through a kit
buffer on VDD, so they let go of the plates only after the input switches hold them.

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
corner and the layout of the drawn cells.

## 1. Results

The table below gives each row of the specification with its worst figure over the locked corners
(tt, ss_cold, ss_hot, ff_hot), the project's own rows for conversion on request, and the
architecture's budgets that the sign-off holds. Every figure comes from the CI run of commit 0074006
on 2026-12-26 (`.ci/run` on a clean clone with an empty HOME and ../shared beside it, 250 tests
passed, SIGNOFF PASS for comparator, namquill, tgate and topsw, and SIGNOFF OPEN for crossings and
drv), which the datasheet and the tables in docs/ name. The comparator, the input switches (tgate),
the top-plate switches (topsw) and the drivers (drv) are drawn, and every bench that holds them
simulates their extracted netlists (wiring capacitance, no resistance). The capacitor arrays and the
kit gates are simulated from their schematics with junction areas. The commits after 0074006 add the
unit-bench tests on stand-ins, change the text of two record scripts and the pending list's
figures, and bring the documents to this run. A second clean-clone run, of commit d7e68e1 with those
tests and the final pending list, passed with the same verdicts (259 tests passed) in 62 min 25 s
and 444.9 CPU-minutes (26512 s user and 181 s system). Two changes came after that run: plate_swing
withholds its charge-loss figure where a conversion leaves a top plate with no window read, and the
stand-in bench tests share one deck runner. A third clean-clone run, of commit 9d76794 with those two
changes and the documents' statement that VDDD is tied to VDD, passed with the same verdicts (259
tests passed) and the same figure for each row of the sign-off in the table below, in 66 min 57 s
and 474.3 CPU-minutes (28242 s user and 213 s system).

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| comp_hold_current | at most 100 nA | 2.00 nA | ff_hot | extracted |
| comp_delay | at most 5 ns | 3.06 ns | ss_hot | extracted |
| comp_noise | at most 800 uV rms | 332 uV rms | ss_hot | extracted, .noise estimate |
| comp_noise_stretch | at most 500 uV rms | 332 uV rms | ss_hot | extracted, .noise estimate |
| comp_offset_sigma | at most 8 mV | 3.38 mV | tt, 30 samples | extracted core, mismatch |
| dc_code_error_tt | within 2 LSB | 0.34 LSB | tt, ±0.57 of full scale | extracted cells, schematic arrays |
| dc_code_error | within 3 LSB | 0.66 LSB | ss_cold and ff_hot | extracted cells, schematic arrays |
| power | at most 20 uW | 6.22 uW | tt, -0.95 of full scale | extracted cells, schematic arrays |
| sndr | at least 56 dB | 60.19 dB | ss_hot | model |
| sndr_stretch | at least 59 dB | 60.19 dB | ss_hot | model |
| model_agreement | within 1 LSB | 1 LSB | 2 of 24 runs | model against extracted cells and schematic arrays |
| logic_bench | 0 | 0 failed checks of 70606 | | RTL with the kit's clock-gate models, Icarus |
| logic_reset | 0 | 0 unknown bits | | RTL, Icarus |
| flow_violations | 0 | 0 | | routed sky130_fd_sc_hd |
| flow_slack_slow | at least 0 ns | 0.341 ns | slow Liberty, 5 % derate | routed netlist |
| flow_slack_fast | at least 0 ns | 0.114 ns | fast Liberty, 5 % derate | routed netlist |
| logic_power (the project's own) | at most 3 uW | 2.46 uW | tt Liberty, back-to-back conversions | routed netlist, gate-level activity |
| logic_idle_power (the project's own) | at most 150 nW | 31.6 nW | tt Liberty, idle with the clock running | routed netlist, gate-level activity |
| idle_current (architecture budget) | at most 100 nA | 4.06 nA | ff_hot | extracted cells, schematic arrays |
| plate_excursion (architecture budget) | at most 100 mV | 80.1 mV | ff_hot | extracted cells, schematic arrays |
| top_charge_loss (architecture budget) | at most 1.6 fC | 0.23 fC | ss_hot | extracted cells, schematic arrays, from nets |
| drivers' VDD share (architecture budget, not a row) | 0.6 uW at tt | 1.73 uW, missed | tt, -0.95 of full scale | extracted drivers |
| power at ff_hot against tt (architecture budget, not a row) | 1.5 times | 1.16 times | -0.95 of full scale | extracted cells, schematic arrays |

The macro as a designer integrates it, the converter with its controller, draws 8.68 uW at 100 kS/s,
0.92 uW at 10 kS/s, 0.12 uW at 1 kS/s and 36 nW idle at tt. At ff_hot the controller's leakage (1.96
uW at the kit's ff_100C_1v95 Liberty) sets the macro's power below about 10 kS/s (datasheet, section 8).
Against the CI run of 90e3d7a, where only the comparator was extracted, the extracted switches and
drivers raise the converter's power at tt from 5.72 to 6.22 uW and move the codes at three of the
eight corners and crossings, each within its limit (docs/extracted.md).

The four drawn cells pass their own sign-off in the same run, each with zero DRC errors and an LVS
match, as listed below. Their rows and limits, apart from the comparator's, are the project's own.

| Cell | Area (um2) | Row and limit | Worst figure | Planted faults |
|---|---:|---|---|---|
| comparator | 684 | comp_hold_current, at most 100 nA | 2.00 nA at ff_hot | both caught |
| tgate | 64.5 | tgate_ron, at most 20 kOhm | 11.0 kOhm at ss_cold | caught |
| topsw | 210.4 | topsw_reset, at most 1150 ns; topsw_leak, at most 190 pA at 1.62 V and 85 C | 961 ns at ss_cold; 82 pA at ff | caught by topsw_leak |
| drv | 302.7 | drv_settle, at most 300 ns | 166 ns at ss_hot | drv_limiter_diode caught; drv_output_narrow not caught, a listed miss |

The four crossings of the specification's ranges (signoff/crossings.toml) meet every row but two:
a driver left three-state droops by up to 5.84 mV in 1 us with its plate at VREF and 0.433 mV with
it at ground, against the 0.293 mV unit-cell budget, and both stand in signoff/pending. The plates'
excursion at the crossings reaches 97.2 mV at ss_1v98_cold_high against the 100 mV budget. The six
levels at tt give the same codes with a time point every 20 ps over each evaluation as with the
sign-off's settings (docs/decision-reference.md, run before the drivers' release buffer and the
drawn cells), and the error model's code spread under mismatch agrees with the transistors' on the
same 20 seeds within 90 % intervals (docs/model-spread.md, schematic switches and drivers).
signoff/pending holds no row of the specification. It lists the two droop rows, the drivers' VDD
share, the CPU time of a convert run and of the whole CI run, the comparator delay's 2 ns design
target and the driver fault that its row does not catch.

The CI run took 63 min 53 s on 8 cores and 448.4 minutes of CPU (26719 s user and 186 s system, from
bash's `time`, which .ci/run and the Makefile print for each part). Its parts are listed below.

| Part | Wall (s) | CPU (s) |
|---|---:|---:|
| make setup | 3.5 | 3.0 |
| make build (netlists, co-simulation library, four layouts and their extraction) | 24.1 | 35.4 |
| pytest | 181.8 | 191.5 |
| signoff run signoff/comparator.toml | 35.3 | 120.7 |
| signoff run signoff/crossings.toml | 1730.3 | 13436.9 |
| signoff run signoff/drv.toml | 14.9 | 51.3 |
| signoff run signoff/namquill.toml | 1810.2 | 12961.3 |
| signoff run signoff/tgate.toml | 11.0 | 22.3 |
| signoff run signoff/topsw.toml | 21.6 | 83.2 |
| whole .ci/run | 3832.8 | 26904.7 |

The 48 convert runs take 341 to 532 s of ngspice time each, about 347 of the 448 CPU-minutes, and
the extracted switches and drivers made them 47 % longer than with the comparator alone extracted.
This machine is also slower than the one of the earlier runs: the convert run of commit f3dea23, the
last before conversion on request, takes 244 CPU-s at tt here, where the design review measured 67.5
CPU-s for a convert run at tt. The whole run is over the architecture's 120 CPU-minutes, and the item
stands in signoff/pending.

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
| signoff/tgate.toml | analog | The drawn input switch: DRC, LVS, extraction, worst on-resistance, and one planted fault (project's own limits) |
| signoff/topsw.toml | analog | The drawn top-plate switch: DRC, LVS, extraction, reset time and held leakage, and one planted fault (project's own limits) |
| signoff/drv.toml | analog | The drawn driver: DRC, LVS, extraction, settling into its 64 units, and two planted faults, one of them a listed miss (project's own limits) |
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
| tgate_pgate_on_s | The input switch's pMOS gated from S instead of SB, schematic and layout alike | tgate_ron |
| topsw_pmos_regular | The top-plate switch's pMOS drawn as the regular-Vt device, schematic and layout alike | topsw_leak |
| drv_limiter_diode | The driver's first PG limiter with its gate on its own drain, schematic and layout alike | drv_settle |
| drv_output_narrow | The driver's output pMOS at a fifth of its width, schematic and layout alike | not caught by drv_settle, a listed miss in signoff/pending |
| dac_unit_count | 65 units on the B7 group of cdac instead of 64 | sndr through the error model, 50.38 to 50.44 dB |
| logic_last_decision | The result register takes the trial word instead of the tenth decision | logic_bench |

The pytest suite checks the DAC groups (m equal to mult, 5.12 pF a side), the unit benches of the
extracted switch, top-plate switch and driver, that no switch holds a regular-Vt device shorter than 0.35 um, the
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
| `make ron` | Input switch on-resistance over 0 to 1.5 V at ss_cold, extracted, docs/switch-ron.md |
| `make crossings` | The crossings run as a table, docs/crossings.md |
| `make kickback` | Top-plate kickback at every corner and crossing from the last sign-off runs, docs/kickback.md |
| `make mismatch` | The six levels at tt over mismatch seeds 1 to 20, docs/mismatch-codes.md |
| `make model-spread` | The model's code spread on the same seeds against that record, as sigmas with 90 % intervals, docs/model-spread.md |
| `make reference` | The six levels at tt with 20 ps steps over every evaluation against the sign-off's settings, docs/decision-reference.md |
| `make noise-devices` | The input-pair currents at the noise bench's held state, schematic only |
| `make plots` | The datasheet's plots from the last sign-off run, docs/plots/ |
| `make layout-plot` | The pictures of the drawn cells, docs/CELL-layout.png |
| `make extracted-table` | The converter with its cells extracted against a schematic run, docs/extracted.md |
| `make logic`, `make flow` | The cocotb testbench and the OpenROAD flow outside the sign-off |

## 4. Repository

The repository is laid out by view, as listed below.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: comparator, cdac, tgate, topsw, drv |
| spice/ | sar_analog, the analog core above the leaf cells |
| layout/ | Magic scripts of the drawn cells (comparator, tgate, topsw, drv), their shared drawing helpers and the plot script |
| rtl/ | sar_ctrl, its d_cosim wrapper and the Verilator build |
| model/ | The error model: netlist reader, block simulations, converter equations and SNDR |
| flow/ | The OpenROAD flow configuration, constraints and script of sar_ctrl |
| benches/ | Comparator decks, unit decks, plate_swing, the whole-converter bench, model_sndr, logic_tb and the recording and plot scripts |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| docs/ | Datasheet and its plots, design review, design notes, records of the longer runs and the layout pictures |
| tests/ | pytest, the cocotb testbench in tests/logic/, own inputs in tests/cases/ and planted faults in tests/faults/ |
