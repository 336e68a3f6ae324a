# Namquill comparator kickback

The differential top-plate shift, TOPP - TOPN, over the 0.5 ns after CKC rises is printed by the
bench plate_swing at the first and the last decision of a conversion at +0.95 and -0.95 of full
scale. The figures below come from the runs of `signoff run signoff/namquill.toml` and
`signoff run signoff/crossings.toml` at commit 8a9fa94, read on 2026-12-26 by
`make kickback` (schematic DAC, switches and drivers, extracted comparator). One LSB is 2.93 mV. The shift at the
last decision is a code-dependent error. The error model takes its systematic offset from a threshold run with both arrays and their drivers at the comparator pins (model_offset_mv of convert), so this kickback is inside that figure.

| Corner | Process | Supply (V) | Temperature (C) | First, +0.95 (mV) | Last, +0.95 (mV) | First, -0.95 (mV) | Last, -0.95 (mV) |
|---|---|---:|---:|---:|---:|---:|---:|
| tt | tt | 1.8 | 27 | 9.317 | -0.109 | -9.064 | 0.001 |
| ss_cold | ss | 1.62 | -20 | 1.620 | 0.013 | -2.444 | -0.003 |
| ss_hot | ss | 1.62 | 85 | 1.555 | 0.193 | -1.700 | -0.197 |
| ff_hot | ff | 1.98 | 85 | 11.205 | 0.271 | -11.032 | -0.267 |
| ff_1v62_hot_high | ff | 1.62 | 85 | 7.863 | 0.690 | -6.530 | -0.583 |
| ss_1v62_hot_low | ss | 1.62 | 85 | 1.616 | 0.197 | -1.743 | -0.200 |
| ff_1v98_cold_low | ff | 1.98 | -20 | 11.816 | -1.227 | -11.473 | 1.194 |
| ss_1v98_cold_high | ss | 1.98 | -20 | 9.162 | -0.914 | -9.089 | 0.721 |
