# Namquill at the crossings

The four crossings of the supply, temperature and passive ranges that the locked corners leave out
were run by `signoff run signoff/crossings.toml` at commit 0074006, verdict OPEN,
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
| dc_code_error | vin=-1.425 | at most 3 | LSB | 0.1 | 0.1 | 1.1 | 0.1 | pass |
| dc_code_error | vin=-0.855 | at most 3 | LSB | 0.34 | 0.34 | 0.66 | 0.34 | pass |
| dc_code_error | vin=-0.285 | at most 3 | LSB | 0.22 | 0.22 | 0.22 | 0.22 | pass |
| dc_code_error | vin=0.285 | at most 3 | LSB | 0.22 | 0.22 | 0.22 | 0.22 | pass |
| dc_code_error | vin=0.855 | at most 3 | LSB | 0.34 | 0.34 | 0.66 | 0.66 | pass |
| dc_code_error | vin=1.425 | at most 3 | LSB | 0.1 | 0.1 | 1.1 | 1.1 | pass |
| model_agreement | vin=-1.425 | at most 1 | LSB | 0 | 0 | 1 | 0 | pass |
| model_agreement | vin=-0.855 | at most 1 | LSB | 0 | 0 | 1 | 1 | pass |
| model_agreement | vin=-0.285 | at most 1 | LSB | 0 | 0 | 0 | 0 | pass |
| model_agreement | vin=0.285 | at most 1 | LSB | 0 | 0 | 0 | 0 | pass |
| model_agreement | vin=0.855 | at most 1 | LSB | 1 | 1 | 0 | 0 | pass |
| model_agreement | vin=1.425 | at most 1 | LSB | 0 | 0 | 0 | 1 | pass |
| sndr |  | at least 56 | dB | 60.34 | 60.15 | 60.66 | 60.73 | pass |
| plate_excursion |  | at most 100 | mV | 61.05 | 36.33 | 85.7 | 97.22 | pass |
| top_charge_loss |  | at most 1.6 | fC | 0.1585 | 0.1996 | 0.02626 | 0.02761 | pass |
| idle_current |  | at most 100 | nA | 3.354 | 2.588 | 2.232 | 2.394 | pass |
| input_switch_rise |  | at most 0.293 | mV | 0 | 0 | 0 | 0 | pass |
| input_switch_fall |  | at most 0.293 | mV | 7.725e-06 | 1.723e-05 | 5.366e-05 | 9.529e-06 | pass |
| input_switch_mid_low |  | at most 0.293 | mV | 0 | 0 | 0 | 0 | pass |
| input_switch_mid_high |  | at most 0.293 | mV | 0 | 0 | 0 | 0 | pass |
| top_reset_high |  | at most 0.293 | mV | 0 | -0.0001 | 0 | 0 | pass |
| top_reset_low |  | at most 0.293 | mV | 0 | 0.0001 | 0 | 0 | pass |
| top_droop_high |  | at most 0.293 | mV | -0.095 | -0.058 | -0.025 | -0.017 | pass |
| top_droop_low |  | at most 0.293 | mV | 0.0313 | -0.0256 | 0.0022 | 0.0018 | pass |
| top_droop_first |  | at most 0.293 | mV | -0.006 | -0.006 | -0.003 | -0.001 | pass |
| driver_rise |  | at most 0.293 | mV | 0.073 | 0.001 | 0 | 0 | pass |
| driver_fall |  | at most 0.293 | mV | 0.003211 | 0.006195 | 0.0001842 | 0.0007054 | pass |
| driver_droop_high |  | at most 0.293 | mV | -5.842 | -0.981 | -0.043 | -0.009 | fail |
| driver_droop_low |  | at most 0.293 | mV | 0.1607 | 0.4328 | 0.07917 | 0.07062 | fail |
