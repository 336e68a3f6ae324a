# Namquill comparator kickback

The differential top-plate shift, TOPP - TOPN, over the 0.5 ns after CKC rises is printed by the
bench plate_swing at the first and the last decision of a conversion at +0.95 and -0.95 of full
scale. The figures below come from the runs of `signoff run signoff/namquill.toml` and
`signoff run signoff/crossings.toml` at commit 837bc8f, read on 2026-12-25 by
`make kickback` (schematic DAC, switches and drivers, extracted comparator). One LSB is 2.93 mV. The shift at the
last decision is a code-dependent error. The error model takes its systematic offset from a threshold run with both arrays and their drivers at the comparator pins (model_offset_mv of convert), so this kickback is inside that figure.

| Corner | Process | Supply (V) | Temperature (C) | First, +0.95 (mV) | Last, +0.95 (mV) | First, -0.95 (mV) | Last, -0.95 (mV) |
|---|---|---:|---:|---:|---:|---:|---:|
| tt | tt | 1.8 | 27 | 6.751 | -0.127 | -6.832 | 0.040 |
| ss_cold | ss | 1.62 | -20 | 2.828 | 0.078 | -1.853 | -0.074 |
| ss_hot | ss | 1.62 | 85 | 0.779 | 0.147 | -1.693 | -0.266 |
| ff_hot | ff | 1.98 | 85 | 7.979 | -0.082 | -7.711 | 0.132 |
| ff_1v62_hot_high | ff | 1.62 | 85 | 5.877 | 0.380 | -5.023 | -0.368 |
| ss_1v62_hot_low | ss | 1.62 | 85 | 0.833 | 0.149 | -1.794 | -0.269 |
| ff_1v98_cold_low | ff | 1.98 | -20 | 8.227 | -1.085 | -8.665 | 1.037 |
| ss_1v98_cold_high | ss | 1.98 | -20 | 6.399 | -0.589 | -6.948 | 0.495 |
