# Namquill design review

## 1. Scope

The plan of the architecture was reviewed against the specification before any circuit was built, and
a second reading of the plan added two cases on the comparator benches. The first cut was then read
as netlists and waveforms and run at three crossings of the specification's ranges, and the plan as
changed for it was read once more (sections 4 and 5). The signed-off converter was then read as netlists, waveforms and power by cell, and the plan for the drawn cells and conversion on request once more (sections 6 and 7). The converter after the new driver and gear integration was read as netlists and waveforms, parked after a conversion too (section 8). Each finding below is kept as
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
| R10 | A model drawing offset and mismatch in its DC mode disagrees with a transistor run that has none | model_agreement met by chance | The DC mode uses the corner's nominal offset and settling, without mismatch or noise | model_agreement (agree_lsb of convert) at the six levels and every corner |

## 3. Cases of the second reading

| Id | Failing case | Severity | Fix | Test or run that covers it |
|---|---|---|---|---|
| C1 | The first-stage nodes held through 10 MOhm cannot carry the current that discharges them, so .noise solves another state | The binding noise row and both SNDR rows rest on a wrong figure | Each node is held by a source through a large inductor, and the bench fails when the .noise operating point differs from the transient's mid-window state | comp_noise |
| C2 | Held current measured after one decision polarity lets a switch gated from its own node pass | A branch holding tens of uA escapes the row | comp_hold measures after a +1 mV and a -1 mV decision, each primed with the opposite sign, and reports the larger | comp_hold |

For C2, a run at tt with one switch gated from its own first-stage node showed that this fault breaks
the +1 mV decision itself, so Q never rises, 96 uA flows after both decisions, and comp_hold gives no
figure, which fails the row. The run was made on a scratch copy of the cell and is not part of CI.

## 4. Review of the first cut

| Id | Failing case | Severity | Fix | Test or run that covers it |
|---|---|---|---|---|
| F1 | Every group had the same driver, so the first drive after sampling dragged the MSB plate through the floating top plate and lifted a top plate 0.3 to 0.43 V above VDD, where the top-plate switch took 8 to 20 fC | Code 997 at ss_hot and 996 at (ff, 1.62 V, 85 C) | B9, B8 and B7 have four, two and one drivers (64 units a driver), each driver moves its plate first through a current-limited helper pair so that no plate is dragged past its rail, and the top-plate switch is its own cell, topsw | plate_swing (excursion_mv, charge_loss_fc) in the sign-off at every corner and crossing, and dc_code_error at every corner and crossing |
| F2 | comp_noise probed the input-pair devices by name, which the extracted netlist renumbers | Noise rows, and through them both SNDR rows, without a figure | comp_noise judges its held state on the labelled nets fn, fp, sn, sp and tail, and the device-current check is the schematic-only target `make noise-devices` | comp_noise on the extracted comparator at every corner and crossing |
| F3 | The drivers' kickback match holds at one supply only, so the differential top-plate shift after CKC rises follows vin by up to 0.87 mV | Code-dependent error up to 0.3 LSB | Measured after F1 at every corner and crossing. The model takes its systematic offset from the comparator with both arrays and their drivers at its pins, at the words of each level's last decision, so the kickback into the floating top plates is inside the figure | plate_swing (kick_first_mv, kick_last_mv and their _minus twins), and model_offset_mv and agree_lsb printed by convert at every corner |

## 5. Review of the updated plan

| Id | Failing case | Severity | Fix | Test or run that covers it |
|---|---|---|---|---|
| U1 | A low-Vt top-plate pMOS leaks 18 to 30 nA with the plate at VCM + 0.71 V above a 1.62 V supply | 15 to 25 fC lost a bit cycle | topsw with a high-Vt pMOS (16/0.18) beside a low-Vt nMOS (100/0.15) | unit_topsw in pytest at four corners and one crossing, and in signoff/crossings.toml; charge_loss_fc in plate_swing |
| U2 | The crossings left out passives against transistors | Top plate highest and noise worst outside every run | Four crossings with res and cap high or low against ff and ss | signoff/crossings.toml, recorded by `make crossings` in docs/crossings.md |
| U3 | The crossings would simulate a bare comparator schematic once the drawn core loses its wire loads | Crossing figures on the wrong netlist | Every configuration that simulates the comparator gives it the same layout key | signoff/namquill.toml and signoff/crossings.toml, each with the comparator's layout |
| U4 | A planted switch-gate swap was caught only because comp_hold's edge measure found nothing | Fault counted by a missing value, its current never printed | comp_hold averages 1.005 to 1.105 us after the clock edge and prints both polarities | The fault comp_gate_swap in signoff/comparator.toml, caught by comp_hold_current through its value (65 to 112 uA) |


## 6. Review of the signed-off converter

The converter that signed off on all three configurations was read as netlists and waveforms, its
power was split by cell, and the controller's flow report was read. The faults found are listed
below.

| Id | Failing case | Severity | Fix | Test or run that covers it |
|---|---|---|---|---|
| G1 | With the trapezoidal method at a 10 ns step the latch rings, and a close decision in the whole-converter decks goes the wrong way (high at -1.63 mV, low at +1.51 mV at the pins, tt) | DC rows, model thresholds and agreement rest on solver error of about 0.7 LSB | Every deck that decides a residue integrates with gear, and the threshold deck also at trtol = 1, with a priming decision before each measured one and steps of about 0.9 mV, past the comparator's own 0.45 mV repeatability. The threshold search fails when its decisions are not monotonic in the sweep. A reference run with a time point every 20 ps over each evaluation checks the sign-off settings' codes | `make reference` (docs/decision-reference.md), the threshold tests in tests/test_model.py, and every DC row, agreement and SNDR run again in CI |
| G2 | Short regular-Vt pMOS that are off in a held state leak 37 nA each at ff_hot (six in each drv, one in each switch inverter) | 6.7 uW of the 12.1 uW drawn from VDD at ff_hot | No device that is off in a held state is a short regular-Vt one in drv, tgate and topsw (high-Vt, or at least 0.35 um long) | tests/test_cells.py on the tgate and topsw netlists, and convert's power at ff_hot against tt |
| G3 | The drivers' ramps drew more from VDD than the arrays take from VREF (2.57 uW at tt), their helpers drifted from 0.76 to 1.14 in ratio, and each convert run took 155 to 187 CPU-s | Power and CI time | A driver of 18 devices: the old output device opens at once, a current-limited helper moves the plate from the edge, and the new output device closes through a gate ramp. convert prints the drivers' VDD share | power_drv_uw of convert at every corner (datasheet section 8), plate_swing at every corner and crossing. The share is above the 0.6 uW budget and stands in the pending list |
| G4 | The controller draws 5.3 to 5.6 uW in the flow's report, with 8 clkbuf_16 and 34 cells counted as hold buffers forced by a zero output minimum delay. The flow log shows those 34 as port buffers (clkdlybuf4s15) that ORFS inserts at every port, and three real hold buffers from rst_n's zero minimum input delay | The macro's power is twice the converter's | Ports left unbuffered, clkbuf_1 in the clock tree, no minimum output delay toward the analog core, and the kit's clock gate (sky130_fd_sc_hd__dlclkp) for the registers, the result register and CKC, which stops the clock while idle (conversion on request) | logic_flow's power_uw and idle_power_nw (rows logic_power and logic_idle_power, gate-level activity of the routed netlist at the tt Liberty, 2.46 uW and 31.6 nW in the CI run of 8a9fa94), the cocotb start cases of logic_bench, and idle_current of the idle bench at every corner and crossing (at most 4.05 nA) |
| G5 | The model-spread comparison ran on ten seeds of a record made before the sign-off's start-up file and with the errors of G1 | The comparison cannot settle anything | Both runs on the same seeds, at least 20, compared as sigmas with their 90 % confidence intervals | `make mismatch` and `make model-spread` (docs/mismatch-codes.md, docs/model-spread.md) |
| G6 | CI took 191 CPU-minutes, about 100 minutes on two cores | CI over its limit on a smaller machine | The simpler driver, a shorter threshold sweep, and the convert deck at a 20 ns step and a relative tolerance of 2e-3, which the reference confirms | The README records the user and system time of a clean-clone .ci/run |

## 7. Review of the plan for the drawn cells and conversion on request

| Id | Failing case | Severity | Fix | Test or run that covers it |
|---|---|---|---|---|
| P1 | One dfrtp_1 clocked at 1.2 MHz costs 56 nW in the tt Liberty, so 39 flops cost 2.2 uW before any clock tree, against a 1.5 uW budget, and one dlclkp_1 on the running clock costs 48 nW against a 50 nW idle budget | Budgets that the kit's cells cannot meet | 3 uW converting and 150 nW idle. The controller clocks 17 flops while converting, its 10-bit result register once a conversion, and CKC's gate from the gated clock | logic_power and logic_idle_power of logic_flow in signoff/namquill.toml (2.46 uW and 31.6 nW, CI run of 8a9fa94) |
| P2 | plate_swing took the top plates' charge loss from topsw's device currents through @m probes, which an extracted netlist renumbers, so plate_excursion and top_charge_loss would have no figure at any corner or crossing once topsw is drawn | Two plate rows void | The charge loss comes from nets, set up and compared before topsw was drawn: each plate's drift in the held part of each bit cycle after a decision that leaves its own side of the comparator still, scaled to the cycle and summed over the conversion, times the plate's capacitance, measured by a 1 V step through 5 fF. On schematic cells it read 0.081, 0.110 and 0.058 fC at tt, ss_hot and ff_hot against 0.004, 0.129 and 0.125 fC from the device currents (design notes, section 4) | plate_swing at every corner and crossing with topsw extracted (top_charge_loss at most 0.228 fC at the corners and 0.200 fC at the crossings, plate_excursion at most 80.1 and 97.2 mV, CI run of 0074006) |
| P3 | 48 convert runs at 90 CPU-s are 72 CPU-minutes, and the rest of the run took 41 to 67 before the idle bench and the drawn cells' configurations | CI over 120 CPU-minutes | 120 CPU-minutes for the whole run and 60 CPU-s for a convert run, threshold search included | The README's measured CPU time of .ci/run, and the convert_cpu item of the pending list while a run exceeds 60 CPU-s |
| P4 | unit_tgate, unit_drv and unit_topsw loaded their cell with cdac, which a configuration holding that cell alone does not supply, and unit_drv hung all 256 B9 units on one driver | Every corner and fault of a drawn cell's own configuration would crash | The unit benches load their cell with the kit's cap_mim_m3_1 directly, with the units it drives in the converter (256 for tgate on B9, 512 for topsw, 64 for drv), since commit 060294a | signoff/tgate.toml, signoff/topsw.toml and signoff/drv.toml, each with its cell alone, its row at the four locked corners and its planted faults (tgate_ron 11.0 kOhm, topsw_reset 961 ns, topsw_leak 82 pA, drv_settle 166 ns at worst, CI run of 0074006) |

## 8. Review of the decisions and drivers landing

| Id | Failing case | Severity | Fix | Test or run that covers it |
|---|---|---|---|---|
| H1 | At the park edge the drivers let go of the plates before the input switches hold them, because one buf_2 drove SMP into 28 output-pair gates and 20 switches with an 11 ns edge at ss_cold. With the word of code 257 held and the input moved from -0.74 to +1.425 V after sampling, BP8 rose 187 mV above VREF at ss_cold, and plate_swing's own window ended before the park edge | A floating plate lifted past VREF and VDD on every park | The drivers take SMP through a kit buffer on VDD inside the analog core, so they let go after the switches hold and take hold after they open, and SMP loads only the switches. The same case gives 93.6 mV at ss_hot with the buf_1 kept there, and 75.0 to 92.8 mV at ss_cold, ss_hot and two crossings with a buf_2, which sharpened the first drive (design notes, section 2) | plate_swing at every corner and crossing, its windows carried to 12T + 100 ns for both conversions, the first parking with its input moved by 0.95 of full scale since sampling (plate_excursion, at most 81.7 mV at the corners and 81.3 mV at the crossings in the CI run of 8a9fa94) |
| H2 | A clean clone's .ci/run took 109.6 CPU-minutes, a convert run 67.5 CPU-s, and extracted switches and drivers would add about 16 % | CI over 120 CPU-minutes on two cores | The CPU time of each part is printed by .ci/run and recorded in the README. Fewer driver devices wait for the driver of H3 | The README's measured CPU time by part (321.4 CPU-minutes in the CI run of 8a9fa94, and 448.4 with the switches and drivers extracted in the CI run of 0074006, where the 48 convert runs took 347 CPU-minutes, 47 % more than with the comparator alone extracted, on a machine where the earlier commit's convert run takes 3.6 times the CPU the review measured), and the convert_cpu and ci_cpu items of the pending list |
| H3 | The drivers' VDD share is the channel charge of the four long limiters that ramp the output gates, 181 and 104 fC a D cycle on the two sides at tt | 1.5 uW from VDD against a 0.6 uW budget | Ramps whose delay comes from a current, with a shared bias and its start-up bench. Not built yet, because it is a new driver with its own plate, droop and settling runs | drv_vdd_share of the pending list, with power_drv_uw of convert at every corner |

## 9. Reading of the documents

| Id | Failing case | Severity | Fix | Test or run that covers it |
|---|---|---|---|---|
| V1 | VDDD's tie to VDD was unstated; VDDD at 1.62 V under VDD at 1.98 V leaves core pMOS partly on | Held and parked currents fail | Documents say VDDD is tied to VDD | None run: every bench ties them |
