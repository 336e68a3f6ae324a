# Namquill at the crossings

The four crossings of the supply, temperature and passive ranges that the locked corners leave out
were run by `signoff run signoff/crossings.toml` at commit 837bc8f, verdict PASS,
and tabulated on 2026-12-25 by `make crossings`. The corners are listed below.

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---:|---:|---|
| ff_1v62_hot_high | ff | 1.62 | 85 | high |
| ss_1v62_hot_low | ss | 1.62 | 85 | low |
| ff_1v98_cold_low | ff | 1.98 | -20 | low |
| ss_1v98_cold_high | ss | 1.98 | -20 | high |

Each figure below is the one that run printed. A cell left empty had no value, which fails its row.

| Row | Condition | Limit | Unit | ff_1v62_hot_high | ss_1v62_hot_low | ff_1v98_cold_low | ss_1v98_cold_high | Status |
|---|---|---|---|---:|---:|---:|---:|---|
| comp_hold_current |  | at most 100 | nA | 1.777 | 1.135 | 0.7503 | 0.7964 | pass |
| comp_delay |  | at most 5 | ns | 2.347 | 2.902 | 1.521 | 2.106 | pass |
| comp_noise |  | at most 800 | uV | 315.6 | 352.7 | 201.1 | 185.5 | pass |
| dc_code_error | vin=-1.425 | at most 3 | LSB | 0.1 | 0.1 | 0.1 | 0.1 | pass |
| dc_code_error | vin=-0.855 | at most 3 | LSB | 0.34 | 0.34 | 0.66 | 0.34 | pass |
| dc_code_error | vin=-0.285 | at most 3 | LSB | 0.22 | 0.22 | 0.22 | 0.22 | pass |
| dc_code_error | vin=0.285 | at most 3 | LSB | 0.22 | 0.22 | 0.22 | 0.22 | pass |
| dc_code_error | vin=0.855 | at most 3 | LSB | 0.66 | 0.34 | 0.66 | 0.34 | pass |
| dc_code_error | vin=1.425 | at most 3 | LSB | 0.1 | 0.1 | 0.1 | 0.1 | pass |
| model_agreement | vin=-1.425 | at most 1 | LSB | 0 | 0 | 0 | 0 | pass |
| model_agreement | vin=-0.855 | at most 1 | LSB | 0 | 0 | 1 | 0 | pass |
| model_agreement | vin=-0.285 | at most 1 | LSB | 0 | 0 | 1 | 0 | pass |
| model_agreement | vin=0.285 | at most 1 | LSB | 0 | 0 | 0 | 0 | pass |
| model_agreement | vin=0.855 | at most 1 | LSB | 1 | 0 | 1 | 0 | pass |
| model_agreement | vin=1.425 | at most 1 | LSB | 0 | 0 | 0 | 0 | pass |
| sndr |  | at least 56 | dB | 60.26 | 60.08 | 60.67 | 60.67 | pass |
| plate_excursion |  | at most 100 | mV | 66.67 | 52.74 | 44.45 | 60.49 | pass |
| top_charge_loss |  | at most 1.6 | fC | 0.352 | 0.3399 | 0.002161 | 0.002181 | pass |
| input_switch_rise |  | at most 0.293 | mV | 0 | 0 | 0 | 0 | pass |
| input_switch_fall |  | at most 0.293 | mV | 4.359e-06 | 7.442e-06 | 6.345e-06 | 1.613e-05 | pass |
| input_switch_mid_low |  | at most 0.293 | mV | 0 | 0 | 0 | 0 | pass |
| input_switch_mid_high |  | at most 0.293 | mV | 0 | 0 | 0 | 0 | pass |
| top_reset_high |  | at most 0.293 | mV | -0.0001 | -0.0001 | 0 | 0 | pass |
| top_reset_low |  | at most 0.293 | mV | 0.0001 | 0.0001 | 0 | 0 | pass |
| top_droop_high |  | at most 0.293 | mV | -0.164 | -0.13 | -0.003 | -0.002 | pass |
| top_droop_low |  | at most 0.293 | mV | 0.0005 | -0.0698 | 0.0028 | 0.0022 | pass |
| top_droop_first |  | at most 0.293 | mV | -0.009 | -0.009 | 0 | 0 | pass |
| driver_rise |  | at most 0.293 | mV | 0 | 0 | 0 | 0 | pass |
| driver_fall |  | at most 0.293 | mV | 0.0002989 | 0.0002001 | 4.631e-06 | 7.125e-06 | pass |
| driver_droop_high |  | at most 0.293 | mV | -0.013 | -0.003 | -0.002 | -0.001 | pass |
| driver_droop_low |  | at most 0.293 | mV | 0.07672 | 0.004823 | 0.00219 | 0.001304 | pass |
