# Namquill comparator kickback

The differential top-plate shift, TOPP - TOPN, over the 0.5 ns after CKC rises is printed by the
bench plate_swing at the first and the last decision of a conversion at +0.95 and -0.95 of full
scale. The figures below come from the runs of `signoff run signoff/namquill.toml` and
`signoff run signoff/crossings.toml` at commit 7bd3f97, read on 2026-12-26 by
`make kickback` (schematic DAC, switches and drivers, extracted comparator). One LSB is 2.93 mV. The shift at the
last decision is a code-dependent error. The error model takes its systematic offset from a threshold run with both arrays and their drivers at the comparator pins (model_offset_mv of convert), so this kickback is inside that figure.

| Corner | Process | Supply (V) | Temperature (C) | First, +0.95 (mV) | Last, +0.95 (mV) | First, -0.95 (mV) | Last, -0.95 (mV) |
|---|---|---:|---:|---:|---:|---:|---:|
| tt | tt | 1.8 | 27 | 9.309 | -0.099 | -9.058 | -0.012 |
| ss_cold | ss | 1.62 | -20 | 1.617 | 0.017 | -2.444 | -0.009 |
| ss_hot | ss | 1.62 | 85 | 1.552 | 0.198 | -1.699 | -0.202 |
| ff_hot | ff | 1.98 | 85 | 11.200 | 0.282 | -11.027 | -0.278 |
| ff_1v62_hot_high | ff | 1.62 | 85 | 7.854 | 0.702 | -6.526 | -0.595 |
| ss_1v62_hot_low | ss | 1.62 | 85 | 1.613 | 0.202 | -1.743 | -0.204 |
| ff_1v98_cold_low | ff | 1.98 | -20 | 11.821 | -1.220 | -11.474 | 1.186 |
| ss_1v98_cold_high | ss | 1.98 | -20 | 9.157 | -0.902 | -9.085 | 0.707 |
