# Namquill codes under mismatch

A made-up record of three seeds with a garbled nominal code, in the layout that `make mismatch` writes, at commit abc1234 for the tests.

| vin (V) | Ideal centre | Nominal | Codes, seed 1 first | Mean | Sigma (LSB) | Worst error (LSB) | Failed |
|---:|---:|---:|---|---:|---:|---:|---|
| -1.425 | 25.10 | 25 | 25 24 26 | 25.00 | 1.00 | 1.10 | none |
| -0.855 | 219.66 | 220 | 220 219 218 | 219.00 | 1.00 | 1.66 | none |
| -0.285 | 414.22 | 414 | 414 413 415 | 414.00 | 1.00 | 1.22 | none |
| 0.285 | 608.78 | 6o9 | 608 609 610 | 609.00 | 1.00 | 1.22 | none |
| 0.855 | 803.34 | 804 | 803 804 805 | 804.00 | 1.00 | 1.66 | none |
| 1.425 | 997.90 | 998 | 998 997 999 | 998.00 | 1.00 | 1.10 | none |
