# Model minimum supply against transistors

Written by scripts/vmin_check.py (`make vmin-check`) from its runs; do not edit.

The model's shmoo (commit c00ea99+, `make shmoo`) predicts each corner's
minimum supply from block simulations at each supply. `make vmin-check` runs the checkerboard
(extracted core, schematic periphery) at ss and sf, -40 C, at that supply and 20 mV
below it, each at the code that the model selects there (code 3 where it selects none), and the bench
that shows the mechanism the model names at the same two supplies (schematic column, no mismatch).
A nominal write margin fails under 50 mV plus 4 times the sigma that the wm bench's mismatch runs gave
at that code at ss, -40 C, 0.75 V.

| corner | model minimum | code | set by | run | supply | code run | bit errors | CPU s |
|---|---|---|---|---|---|---|---|---|
| ss | 0.71 V | 1 | write, window | build/signoff/vmin_ss_710mv/spec/trimmed_array/ss_vdd_0.71 | 0.71 V | 0 | 0 | 1180 |
| ss | 0.71 V | 1 | write, window | build/signoff/vmin_ss_690mv/spec/trimmed_array/ss_vdd_0.69 | 0.69 V | 3 | 0 | 1105 |
| sf | 0.66 V | 2 | self-test | build/signoff/vmin_sf_660mv/spec/trimmed_array/sf_vdd_0.66 | 0.66 V | 2 | 0 | 1205 |
| sf | 0.66 V | 2 | self-test | build/signoff/vmin_sf_640mv/spec/trimmed_array/sf_vdd_0.64 | 0.64 V | 3 | 0 | 1134 |

| corner | mechanism | bench | supply | figure | value | fails | run | CPU s |
|---|---|---|---|---|---|---|---|---|
| ss | write | wm | 0.71 V | wm_mv | 118.36 | no | build/signoff/vmin_wm_ss_710mv/spec/wm/ss_code_1.0_temp_-40.0_vdd_0.71 | 51 |
| ss | window | half_select | 0.71 V | write_window_slack_ns | 5.021 | no | build/signoff/vmin_half_select_ss_710mv/spec/half_select/ss_code_1.0_temp_-40.0_vdd_0.71 | 10 |
| ss | write | wm | 0.69 V | wm_mv | 106.05 | no | build/signoff/vmin_wm_ss_690mv/spec/wm/ss_code_1.0_temp_-40.0_vdd_0.69 | 49 |
| ss | window | half_select | 0.69 V | write_window_slack_ns | 1.204 | yes | build/signoff/vmin_half_select_ss_690mv/spec/half_select/ss_code_1.0_temp_-40.0_vdd_0.69 | 10 |
| sf | self-test | bist_low_supply | 0.66 V | bist_low_supply_slack_ns | 7.18506 | no | build/signoff/vmin_bist_low_supply_sf_660mv/spec/bist_low_supply/sf_temp_-40.0_vdd_0.66 | 394 |
| sf | self-test | bist_low_supply | 0.64 V | bist_low_supply_slack_ns | 7.02026 | no | build/signoff/vmin_bist_low_supply_sf_640mv/spec/bist_low_supply/sf_temp_-40.0_vdd_0.64 | 351 |

## Verdict

* ss: 0 bit errors at 0.71 V and 0 at 0.69 V. The named mechanism fails 20 mV below, so the model agrees with the transistors here.
* sf: 0 bit errors at 0.66 V and 0 at 0.64 V. The named mechanism does not fail 20 mV below, so the model disagrees with the transistors here.
