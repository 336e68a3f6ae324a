# Namquill design review

## 1. Scope

The plan of the architecture was reviewed against the specification before any circuit was built, and
a second reading of the plan added two cases on the comparator benches. Each finding below is kept as
the failing case, its fix, and the test or run that covers it in this project. A finding whose part is
not built yet is marked pending, with the reason, and stands in the pending list of the sign-off.

## 2. Findings of the first review

The table below follows the signal path.

| Id | Failing case | Severity | Fix | Test or run that covers it |
|---|---|---|---|---|
| R1 | A DAC group written with `mult` alone is one unit, and with `m` alone shares one undiminished mismatch draw | Every code wrong, or 1 to 2.6 dB of SNDR lost | Each group of N units is one instance with m = N and mult = N | `tests/test_cdac.py` on the netlisted cdac |
| R2 | A kit inverter between Q and the bridge inverts every decision, so codes rail | Converter fails | The bridge reads the inverter on QB, and Q carries an equal inverter load | convert at the six levels (codes near 25 and 998 at the ends) |
| R3 | A NAND SR latch behind outputs that reset to zero sits at Q = QB = 1 | One polarity never moves Q | NOR SR latch | comp_delay at +1 mV and -1 mV, each primed with the opposite decision |
| R4 | SMP and SMPT come in one polarity, and nothing makes the switch complements or the driver enable | Cell cannot be wired | tgate makes its own SB, drv takes Z = SMP and makes its own pre-drive | The whole-circuit netlist builds and convert runs |
| R5 | Regular-Vt input switches are sub-threshold near 0.9 V at ss_cold | DC error over 3 LSB at ss_cold | Low-Vt transmission gates, budgeted on the worst on-resistance | `make ron` (table in docs/switch-ron.md), and dc_code_error at ss_cold |
| R6 | Converting one level twice starts every sample with no step, so incomplete reset passes | Hidden DC error at ss_cold | convert converts -vin and then vin and judges the second code | dc_code_error at every corner |
| R7 | A bench waits for a Q edge that never comes when the operating point already holds the decision | Bench measures nothing or the wrong edge | CLK low for 100 ns, then a priming decision of the opposite sign | comp_hold, comp_delay and comp_offset, each printing the edge it measured from |
| R8 | .noise with CLK high solves a decided or metastable first stage | Noise figure right only by accident | Hold both first-stage nodes at the mid-window voltages and scale the input density by the integration window | comp_noise, printing t_int_ns and s_in beside vn_in_uv |
| R9 | A separate model bench re-simulating all conversions takes the run past 30 minutes | CI over budget | One convert run per level and corner serves code error, power and model agreement | The README names the CI run and its wall time |
| R10 | A model drawing offset and mismatch in its DC mode disagrees with a transistor run that has none | model_agreement met by chance | The DC mode uses the corner's nominal offset and settling, without mismatch or noise | Pending: the error model is not built yet |

## 3. Cases of the second reading

| Id | Failing case | Severity | Fix | Test or run that covers it |
|---|---|---|---|---|
| C1 | The first-stage nodes held through 10 MOhm cannot carry the current that discharges them, so .noise solves another state | The binding noise row and both SNDR rows rest on a wrong figure | Each node is held by a source through a large inductor, and the bench fails when the .noise operating point differs from the transient's mid-window state | comp_noise |
| C2 | Held current measured after one decision polarity lets a switch gated from its own node pass | A branch holding tens of uA escapes the row | comp_hold measures after a +1 mV and a -1 mV decision, each primed with the opposite sign, and reports the larger | comp_hold |

For C2, a run at tt with one switch gated from its own first-stage node showed that this fault breaks
the +1 mV decision itself, so Q never rises, 96 uA flows after both decisions, and comp_hold gives no
figure, which fails the row. The run was made on a scratch copy of the cell and is not part of CI.
