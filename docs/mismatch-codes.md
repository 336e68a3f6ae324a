# Namquill codes under mismatch

The six DC levels were converted at tt with the whole circuit's device and capacitor mismatch,
one fixed seed (1 to 10) a sample, by `make mismatch` on 2026-12-25 at commit
498be90 (`signoff sim signoff/namquill.toml convert --corner tt --samples 10`).
The nominal code is the same run without mismatch. The error is the distance from the ideal code
centre, 512 vin / VREF + 511.5. A sample that gave no code is listed as failed.

| vin (V) | Ideal centre | Nominal | Codes, seed 1 first | Mean | Sigma (LSB) | Worst error (LSB) | Failed |
|---:|---:|---:|---|---:|---:|---:|---|
| -1.425 | 25.10 | 25 | 25 24 24 26 25 26 25 24 26 25 | 25.00 | 0.82 | 1.10 | none |
| -0.855 | 219.66 | 220 | 220 219 218 220 219 220 220 219 220 219 | 219.40 | 0.70 | 1.66 | none |
| -0.285 | 414.22 | 414 | 414 413 413 415 414 415 414 413 415 414 | 414.00 | 0.82 | 1.22 | none |
| 0.285 | 608.78 | 609 | 608 608 607 610 609 609 609 608 609 609 | 608.60 | 0.84 | 1.78 | none |
| 0.855 | 803.34 | 804 | 803 803 802 804 803 804 803 802 804 803 | 803.10 | 0.74 | 1.34 | none |
| 1.425 | 997.90 | 998 | 998 997 997 999 998 998 998 997 999 998 | 997.90 | 0.74 | 1.10 | none |
