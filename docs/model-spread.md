# Namquill model code spread under mismatch

The error model converted the six DC levels at tt with capacitor mismatch and a comparator offset
drawn for each of 10 fixed seeds, by `make model-spread` on 2026-12-25 at commit
837bc8f. Its parameters came from block simulations at tt in that run: the array and its top-plate
parasitics, driver settling, the comparator threshold with the DAC at its pins at each level's last
decision, and the comparator offset sigma of the offset bench over 30 mismatch samples,
3.38 mV. The model has no noise here, because the transistor transient has none. The
transistor codes are those of the mismatch record made at commit 498be90, whose samples also
carry device mismatch in the switches and drivers, which the model does not. The two draw different
seeds, so only their spreads compare, and a spread from ten samples is uncertain by about a quarter.

| vin (V) | Model nominal | Transistor nominal | Model sigma (LSB) | Capacitors alone (LSB) | Transistor sigma (LSB) | Ratio | Model codes |
|---:|---:|---:|---:|---:|---:|---:|---|
| -1.425 | 25 | 25 | 1.16 | 0.00 | 0.82 | 1.42 | 25 25 23 26 26 24 25 27 26 26 |
| -0.855 | 220 | 220 | 1.60 | 0.00 | 0.70 | 2.28 | 219 219 217 221 221 218 220 222 221 221 |
| -0.285 | 414 | 414 | 1.26 | 0.00 | 0.82 | 1.55 | 414 414 412 415 415 413 414 416 415 416 |
| 0.285 | 609 | 609 | 1.56 | 0.00 | 0.84 | 1.85 | 608 609 606 610 610 607 609 611 610 610 |
| 0.855 | 803 | 804 | 1.43 | 0.00 | 0.74 | 1.94 | 803 803 801 804 804 802 803 806 804 805 |
| 1.425 | 998 | 998 | 1.40 | 0.00 | 0.74 | 1.90 | 998 998 995 999 999 997 998 1000 999 999 |

The column of capacitors alone is the model with the same seeds and no offset draw. A level misses
where the nominal codes differ by more than 1 LSB or the spreads by more than a factor of 2.

- vin = -0.855 V: the model's spread is 2.28 times the transistors'
