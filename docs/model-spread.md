# Namquill model code spread under mismatch

The error model converted the six DC levels at tt with capacitor mismatch and a comparator offset
drawn for each of the seeds 1 to 20, by `make model-spread` on 2026-12-26 at commit
7bd3f97 with uncommitted changes. Its parameters came from block simulations at tt in that run: the array and its top-plate
parasitics, driver settling, the comparator threshold with the DAC at its pins at each level's last
decision, and the comparator offset sigma of the offset bench over 30 mismatch samples,
3.38 mV. The model has no noise here, because the transistor transient has none.
The transistor codes are those of the mismatch record made at commit 4cb164e, on the same
seeds. A seed sets ngspice's mismatch draw there and numpy's generator here, so the two draws are
unrelated and only the spreads compare. The transistor samples also carry device mismatch in the
switches and drivers, which the model does not.

Each sigma is a sample standard deviation in LSB with its 90 % confidence interval from the
chi-square distribution, as given in the table below.

| vin (V) | Model nominal | Transistor nominal | Model sigma, 90 % interval | Transistor sigma, 90 % interval | Intervals overlap | Capacitors alone (LSB) | Model codes |
|---:|---:|---:|---|---|---|---:|---|
| -1.425 | 25 | 25 | 1.16 (0.92 to 1.60) | 0.94 (0.75 to 1.29) | yes | 0.00 | 25 25 23 26 26 24 25 27 26 26 25 25 23 24 27 26 24 26 26 26 |
| -0.855 | 220 | 220 | 1.35 (1.07 to 1.85) | 1.12 (0.89 to 1.53) | yes | 0.00 | 219 219 217 220 221 218 220 222 221 221 220 220 217 219 221 220 218 220 220 220 |
| -0.285 | 415 | 414 | 1.32 (1.05 to 1.80) | 1.08 (0.86 to 1.48) | yes | 0.41 | 414 414 412 415 415 413 415 417 416 416 414 415 412 414 416 415 413 415 415 415 |
| 0.285 | 609 | 609 | 1.29 (1.03 to 1.77) | 0.99 (0.79 to 1.36) | yes | 0.00 | 608 608 606 610 610 607 609 611 610 610 609 609 607 608 610 609 607 609 609 609 |
| 0.855 | 803 | 803 | 1.22 (0.97 to 1.67) | 1.00 (0.79 to 1.37) | yes | 0.00 | 803 803 801 804 804 802 803 805 804 805 803 803 801 802 805 804 802 804 804 804 |
| 1.425 | 998 | 998 | 1.22 (0.97 to 1.67) | 1.00 (0.79 to 1.37) | yes | 0.00 | 998 998 996 999 999 997 998 1000 999 1000 998 998 996 997 1000 999 997 999 999 999 |

The column of capacitors alone is the model with the same seeds and no offset draw. A level misses
where the nominal codes differ by more than 1 LSB or the two intervals do not overlap.

No level misses: every pair of intervals overlaps.
