# Namquill codes under mismatch

The six DC levels were converted at tt with the whole circuit's device and capacitor mismatch,
one fixed seed (1 to 20) a sample, by `make mismatch` on 2026-12-26 at commit
4cb164e (`signoff sim signoff/namquill.toml convert --corner tt --samples 20`).
The nominal code is the same run without mismatch. The error is the distance from the ideal code
centre, 512 vin / VREF + 511.5. A sample that gave no code is listed as failed.

| vin (V) | Ideal centre | Nominal | Codes, seed 1 first | Mean | Sigma (LSB) | Worst error (LSB) | Failed |
|---:|---:|---:|---|---:|---:|---:|---|
| -1.425 | 25.10 | 25 | 24 24 24 24 24 24 26 25 24 25 25 26 26 23 25 26 24 25 24 23 | 24.55 | 0.94 | 2.10 | none |
| -0.855 | 219.66 | 220 | 218 219 218 219 219 219 221 219 219 220 219 221 221 218 219 221 219 220 219 217 | 219.25 | 1.12 | 2.66 | none |
| -0.285 | 414.22 | 414 | 413 413 413 413 414 413 415 414 413 414 414 416 415 412 414 415 413 415 413 412 | 413.70 | 1.08 | 2.22 | none |
| 0.285 | 608.78 | 609 | 608 608 607 608 608 608 610 608 608 609 609 610 610 607 608 610 608 609 608 607 | 608.40 | 0.99 | 1.78 | none |
| 0.855 | 803.34 | 803 | 802 802 802 802 803 802 804 803 803 804 803 805 804 802 803 804 803 804 803 801 | 802.95 | 1.00 | 2.34 | none |
| 1.425 | 997.90 | 998 | 997 997 996 997 997 997 999 997 997 998 998 999 999 996 998 999 997 998 997 996 | 997.45 | 1.00 | 1.90 | none |
