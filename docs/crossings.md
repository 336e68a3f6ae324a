# Namquill at the crossings

The four crossings of the supply, temperature and passive ranges that the locked corners leave out
were run by `signoff run signoff/crossings.toml` at commit 8a9fa94, verdict OPEN,
and tabulated on 2026-12-26 by `make crossings`. The corners are listed below.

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
| dc_code_error | vin=-0.855 | at most 3 | LSB | 0.34 | 0.34 | 0.66 | 0.66 | pass |
| dc_code_error | vin=-0.285 | at most 3 | LSB | 0.22 | 0.22 | 0.22 | 0.22 | pass |
| dc_code_error | vin=0.285 | at most 3 | LSB | 0.22 | 0.22 | 0.22 | 0.22 | pass |
| dc_code_error | vin=0.855 | at most 3 | LSB | 0.34 | 0.66 | 0.66 | 0.66 | pass |
| dc_code_error | vin=1.425 | at most 3 | LSB | 0.1 | 0.1 | 1.1 | 0.1 | pass |
| model_agreement | vin=-1.425 | at most 1 | LSB | 0 | 1 | 0 | 0 | pass |
| model_agreement | vin=-0.855 | at most 1 | LSB | 0 | 0 | 1 | 0 | pass |
| model_agreement | vin=-0.285 | at most 1 | LSB | 0 | 0 | 0 | 0 | pass |
| model_agreement | vin=0.285 | at most 1 | LSB | 0 | 0 | 0 | 0 | pass |
| model_agreement | vin=0.855 | at most 1 | LSB | 0 | 0 | 0 | 0 | pass |
| model_agreement | vin=1.425 | at most 1 | LSB | 0 | 0 | 1 | 0 | pass |
| sndr |  | at least 56 | dB | 60.34 | 60.16 | 60.64 | 60.73 | pass |
| plate_excursion |  | at most 100 | mV | 58.12 | 45.13 | 81.32 | 73.51 | pass |
| top_charge_loss |  | at most 1.6 | fC | 0.3516 | 0.3399 | 0.002184 | 0.002183 | pass |
| idle_current |  | at most 100 | nA | 3.414 | 2.536 | 1.914 | 2.299 | pass |
| input_switch_rise |  | at most 0.293 | mV | 0 | 0 | 0 | 0 | pass |
| input_switch_fall |  | at most 0.293 | mV | 4.519e-06 | 3.735e-06 | 5.83e-06 | 2.126e-05 | pass |
| input_switch_mid_low |  | at most 0.293 | mV | 0 | 0 | 0 | 0 | pass |
| input_switch_mid_high |  | at most 0.293 | mV | 0 | 0 | 0 | 0 | pass |
| top_reset_high |  | at most 0.293 | mV | -0.0001 | -0.0001 | 0 | 0 | pass |
| top_reset_low |  | at most 0.293 | mV | 0.0001 | 0.0001 | 0 | 0 | pass |
| top_droop_high |  | at most 0.293 | mV | -0.165 | -0.13 | -0.003 | -0.002 | pass |
| top_droop_low |  | at most 0.293 | mV | 0.0003 | -0.0697 | 0.0027 | 0.0022 | pass |
| top_droop_first |  | at most 0.293 | mV | -0.009 | -0.009 | 0 | 0 | pass |
| driver_rise |  | at most 0.293 | mV | 0.076 | 0.001 | 0 | 0 | pass |
| driver_fall |  | at most 0.293 | mV | 0.002046 | 0.004345 | 0.0001079 | 0.0004322 | pass |
| driver_droop_high |  | at most 0.293 | mV | -4.289 | -0.915 | -0.523 | -0.177 | fail |
| driver_droop_low |  | at most 0.293 | mV | 0.06861 | 0.169 | 0.03994 | 0.02701 | pass |
