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
          drv x20 ------+- cdac N (256 ... 1 + X) ---- TOPN -+ INP
 VREF -20R- drv supply            VCM -1k- tgate -- TOPP, TOPN
 CLK 1.2 MHz --------------------------------------------------------------------> sar_ctrl
 sar_ctrl -- SMP SMPT CKC DP[9:0] DN[9:0] -- sky130_fd_sc_hd__buf_2 (VDDD) --> sar_analog
```

## 2. Results

The table below gives each row of the specification with its worst figure over the locked corners
(tt, ss_cold, ss_hot, ff_hot). Every figure comes from one run, the CI run of commit 6aa7d52 on
2026-12-25 (`.ci/run` on a clean clone, `signoff run signoff/namquill.toml`, 4 min 45 s on 8 cores,
verdict SIGNOFF OPEN). All figures are from schematic netlists with junction areas and estimated wire
loads. None is extracted yet, because the comparator core is not drawn.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| comp_hold_current | at most 100 nA | 1.69 nA | ff_hot | schematic |
| comp_delay | at most 5 ns | 2.40 ns | ss_hot | schematic |
| comp_noise | at most 800 uV rms | 381 uV rms | ss_hot | schematic, .noise estimate |
| comp_noise_stretch | at most 500 uV rms | 381 uV rms | ss_hot | schematic, .noise estimate |
| comp_offset_sigma | at most 8 mV | 2.50 mV | tt, 30 samples | schematic |
| dc_code_error_tt | within 2 LSB | 0.34 LSB | tt, ±0.57 of full scale | schematic transistors |
| dc_code_error | within 3 LSB | 0.90 LSB | ss_hot, +0.95 of full scale | schematic transistors |
| power | at most 20 uW | 3.40 uW | tt, -0.95 of full scale | schematic transistors |
| sndr | at least 56 dB | not measured | | model not built yet |
| sndr_stretch | at least 59 dB | not measured | | model not built yet |
| model_agreement | within 1 LSB | not measured | | model not built yet |
| logic_bench, logic_reset | 0 | not measured | | cocotb bench not built yet |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | not measured | | flow script not built yet |

The six DC levels convert at the typical corner as listed below, from the same run. The ideal centre
is 512 vin / VREF + 511.5, and the error is the distance of the code from it.

| vin (V) | Code | Ideal centre | Error (LSB) |
|---:|---:|---:|---:|
| -1.425 | 25 | 25.10 | 0.10 |
| -0.855 | 220 | 219.66 | 0.34 |
| -0.285 | 414 | 414.22 | 0.22 |
| 0.285 | 609 | 608.78 | 0.22 |
| 0.855 | 803 | 803.34 | 0.34 |
| 1.425 | 998 | 997.90 | 0.10 |

At the other corners the codes are the same, except 997 at ss_hot for 1.425 V.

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
Icarus Verilog and the sign-off command `signoff`. On a fresh machine, the first command below converts
the six DC levels of the specification at the typical corner and prints each code beside its ideal
centre, and the second passes the tests and the sign-off. The first also prints the row
model_agreement as not measured, because the error model is not built yet, and make reports that
status as ignored.

```
make setup demo
make setup check
```

`make check` is the project's test command: pytest, then `signoff run` on each configuration in
`signoff/`, then the pending list. `.ci/run` installs the Python packages and calls it.

## 6. Verification and sign-off

The sign-off command `signoff` is a tool this project needs and does not contain. It judges every row
of the specification at the locked corners (tt, ss_cold, ss_hot and ff_hot) and prints a verdict as
its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list `signoff/pending`, which CI prints, and which holds every row not yet met with its
best figure and every part of the specification not built yet. The error model, the cocotb bench,
the OpenROAD flow of the controller, the drawn comparator core and the four planted faults are not
built yet, so their rows stand there.

The pytest suite checks the DAC groups (m equal to mult, 5.12 pF a side), the switch and driver unit
benches, the comparator benches' measurements on behavioural stand-ins, the controller's sequence in a
digital-only d_cosim run, and the convert bench's decoding. `make ron` sweeps the switch on-resistance
at ss_cold and records it in `docs/switch-ron.md`.

## 7. Repository

The repository is laid out by view, as listed below.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: comparator, cdac, tgate, drv |
| spice/ | sar_analog, the analog core above the leaf cells |
| rtl/ | sar_ctrl, its d_cosim wrapper and the Verilator build |
| benches/ | Comparator decks, the whole-converter bench and the switch sweep |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| docs/ | Design review, design notes and the switch table |
| tests/ | pytest, with own inputs in tests/cases/ |
