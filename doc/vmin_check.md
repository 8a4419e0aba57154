# Model minimum supply against transistors

Written by scripts/vmin_check.py (`make vmin-check`) from its runs; do not edit.

The model's shmoo (commit 0f73489, `make shmoo`) predicts each corner's
minimum supply from block simulations at each supply. `make vmin-check` runs the checkerboard
(extracted core, schematic periphery) at ss and sf, -40 C, at the programmed minimum supply (the
array's own, raised to the self-test's floor) and checks a mechanism 20 mV below a minimum: below the
programmed one where an array mechanism sets it, and below the array's own minimum where the self-test's
floor alone sets the programmed one. The floor is the bist_low_supply bench's figure for the slowest
logic, applied at every corner because a die's corner is not known at test; no checkerboard can show it.
Each checkerboard runs at the code that the model selects at its supply (code 3 where it selects none),
and the bench that shows each named mechanism runs at the checked minimum and 20 mV below it
(schematic column, no mismatch). A nominal write margin fails under 50 mV plus 4 times the sigma that
the wm bench's mismatch runs gave at that code at ss, -40 C, 0.75 V. A read failure shows as bit errors.

| corner | minimum | model supply | code | set by | run | supply | code run | bit errors | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| ss | programmed | 0.72 V | 1 | window | build/signoff/vmin_ss_720mv/spec/trimmed_array/ss_rshunt_0.0_tmax_0.0_vdd_0.72 | 0.72 V | 1 | 0 | reused |
| ss | programmed | 0.72 V | 1 | window | build/signoff/vmin_ss_700mv/spec/trimmed_array/ss_rshunt_0.0_tmax_0.0_vdd_0.7 | 0.70 V | 3 | 0 | reused |
| sf | programmed | 0.66 V | 1 | self-test | build/signoff/vmin_sf_660mv/spec/trimmed_array/sf_rshunt_0.0_tmax_0.0_vdd_0.66 | 0.66 V | 1 | ngspice stopped, timestep too small at 429.9 ns | reused |
| sf | array | 0.65 V | 1 | window | build/signoff/vmin_sf_650mv/spec/trimmed_array/sf_rshunt_0.0_tmax_0.0_vdd_0.65 | 0.65 V | 1 | ngspice stopped, timestep too small at 330.6 ns | reused |
| sf | array | 0.65 V | 1 | window | build/signoff/vmin_sf_630mv/spec/trimmed_array/sf_rshunt_0.0_tmax_0.0_vdd_0.63 | 0.63 V | 3 | ngspice stopped, timestep too small at 1981.8 ns | reused |

| corner | mechanism | bench | supply | figure | value | fails | run | CPU s |
|---|---|---|---|---|---|---|---|---|
| ss | window | half_select | 0.72 V | write_window_slack_ns | 6.001 | no | build/signoff/vmin_half_select_ss_720mv/spec/half_select/ss_code_1.0_temp_-40.0_vdd_0.72 | reused |
| ss | window | half_select | 0.70 V | write_window_slack_ns | 3.216 | yes | build/signoff/vmin_half_select_ss_700mv/spec/half_select/ss_code_1.0_temp_-40.0_vdd_0.7 | reused |
| sf | window | half_select | 0.65 V | write_window_slack_ns | 5.573 | no | build/signoff/vmin_half_select_sf_650mv/spec/half_select/sf_code_1.0_temp_-40.0_vdd_0.65 | reused |
| sf | window | half_select | 0.63 V | write_window_slack_ns | 2.428 | yes | build/signoff/vmin_half_select_sf_630mv/spec/half_select/sf_code_1.0_temp_-40.0_vdd_0.63 | reused |

A CPU figure of 'reused' marks a run that an earlier pass of `make vmin-check` made and
finished, read back with `--reuse`; its CPU time was not recorded.

## Verdict

* ss: 0 bit errors at the programmed minimum 0.72 V and 0 bit errors at 0.70 V. The named mechanism fails 20 mV below, so the model agrees with the transistors here.
* sf: ngspice stopped, timestep too small at 429.9 ns at the programmed minimum 0.66 V, set by the self-test's floor alone; the array's own minimum is 0.65 V at code 1 (window), with ngspice stopped, timestep too small at 330.6 ns there and ngspice stopped, timestep too small at 1981.8 ns at 0.63 V. The named mechanism fails 20 mV below, but the checkerboard did not end at the minimum, so the model's minimum is not decided against the transistors here.
