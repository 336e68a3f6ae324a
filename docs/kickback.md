# Namquill comparator kickback

The differential top-plate shift, TOPP - TOPN, over the 0.5 ns after CKC rises is printed by the
bench plate_swing at the first and the last decision of a conversion at +0.95 and -0.95 of full
scale. The figures below come from the runs of `signoff run signoff/namquill.toml` and
`signoff run signoff/crossings.toml` at commit 0074006, read on 2026-12-26 by
`make kickback` (schematic capacitor arrays, extracted comparator, switches and drivers). One LSB is 2.93 mV. The shift at the
last decision is a code-dependent error. The error model takes its systematic offset from a threshold run with both arrays and their drivers at the comparator pins (model_offset_mv of convert), so this kickback is inside that figure.

| Corner | Process | Supply (V) | Temperature (C) | First, +0.95 (mV) | Last, +0.95 (mV) | First, -0.95 (mV) | Last, -0.95 (mV) |
|---|---|---:|---:|---:|---:|---:|---:|
| tt | tt | 1.8 | 27 | 8.936 | -0.276 | -8.660 | 0.151 |
| ss_cold | ss | 1.62 | -20 | 1.549 | -0.015 | -2.325 | 0.037 |
| ss_hot | ss | 1.62 | 85 | 1.493 | 0.169 | -1.624 | -0.171 |
| ff_hot | ff | 1.98 | 85 | 10.737 | 0.105 | -10.561 | -0.101 |
| ff_1v62_hot_high | ff | 1.62 | 85 | 7.525 | 0.575 | -6.213 | -0.492 |
| ss_1v62_hot_low | ss | 1.62 | 85 | 1.554 | 0.172 | -1.670 | -0.173 |
| ff_1v98_cold_low | ff | 1.98 | -20 | 11.209 | -1.460 | -10.914 | 1.430 |
| ss_1v98_cold_high | ss | 1.98 | -20 | 8.754 | -1.135 | -8.663 | 0.922 |
