Design review
=============

The plan was reviewed before circuit work, and the faults below were fixed in
it. A second reading of the plan and the specification added R1 to R4, and a
review of the first landing added R5 to R13, a review of the drawn core
and the model added R14 to R20, and a review of the droop's architecture and
of the modes to come added R21 to R28. A weak die at the tester's pass line
added R29. Each row names the bench, row or run that covers the case. A case that is not closed is on the pending list
(signoff/pending) with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The NAND2 that gates a word line with WWE or RPH is active-low. Two
       inverters after it leave the word line active-low, so the addressed
       line pulses low while 15 rows stay high.
     - rhovell_rowdec puts an odd number of inverters after each gating NAND2.
     - trimmed_array at tt (row array_typical).
   * - F2
     - serious
     - A write that floats VDDC for the whole high phase lets the off PD and PG
       leakage of 16 cells (200 to 280 nA at fs, 125 C) pull it 0.16 to
       0.32 V below the droop, so half-selected cells flip. A clock stopped
       high collapses VDDC.
     - rhovell_ctrl times the write from CLK rise and restores the headers well
       before CLK fall. A MIM capacitor of about 100 fF sits on each VDDC.
     - half_select at every corner and 125 C, and its case with CLK held high
       for 10 us (stop_high_flips).
   * - F3
     - serious
     - A droop pulse from an inverter chain scales with both devices while the
       legs are nMOS only, so the droop at code 3 runs from 20 % (sf, -40 C)
       to 45 % (fs, 125 C).
     - The PDP pulse ends when a copy of one unit leg has discharged a MIM
       capacitor, fed by the same PDP net as the legs.
     - The droop bench at every corner and temperature at 0.75 V and 1.32 V
       (rows droop_code3_low and droop_code3_high, pending, see R6).
   * - F4
     - serious
     - Bitlines released before the word line falls pull a just-written cell
       back through its pass gate at a drooped supply.
     - One delay line in rhovell_ctrl ends WWE, then WDE, then HDR.
     - wm (the cell must hold after VDDC is restored), trimmed_array.
   * - F5
     - serious
     - A write-margin bench that raises WWL with both bitlines high and ramps
       WBL measures a read-like flip, not the write margin.
     - The driver's pull-down source (VSSW) is the trial level and settles
       before WWL rises. Bisection finds the highest level that writes and
       holds after restore.
     - wm (rows wm_mean, wm_sigma).
   * - F6
     - moderate
     - A self-test that compares read k at CLK rise k+1 races the reopening
       output latch. An access time taken at Q's first crossing times that
       glitch.
     - The self-test captures Q at the read's own CLK fall. The access time is
       Q's last crossing before CLK fall.
     - bist_sim, march, read_access (trimmed_array).
   * - F7
     - moderate
     - With 15 unselected cells storing the discharging value, RPG leakage at
       ff, 1.32 V, 125 C droops a non-discharging RBL by 0.22 to 0.37 V in
       25 ns.
     - A half-keeper on every RBL, driven by the sense inverter.
     - half_select, and the project row rbl_worst_read at ff, 1.32 V, 125 C.
   * - F8
     - serious
     - The CPU budget left out the model fit, the faults and the build.
     - One ngspice session a trimmed_array run. The first landing times one
       trimmed_array run at ff, 1.32 V and the march run.
     - CI wall time and the two timings, recorded in the README.
   * - R1
     - serious
     - If ngspice redraws the mismatch at each reset, every bisection step of
       the write-margin bench tests a different cell, and the spread reads
       low (a true 40 mV at mean minus 4 sigma reads about 63 mV).
     - The sign-off command keeps a run's mismatch across alterparam and
       reset. The wm bench repeats its last passing level and prints the
       difference of a continuous figure between the two runs.
     - Project row wm_repeatable (at most 0.1 mV).
   * - R2
     - serious
     - The tester lowers VDD with the self-test running, but its logic is
       only simulated at 1.2 V and timed at the kit's 1.08 V corner. A late Q
       at 0.75 V can give a false or missed FAIL, and a hung controller never
       raises FAIL.
     - rhovell_bist captures raw Q at the read's CLK fall and compares it one
       cycle later. Only DONE = 1 with FAIL = 0 counts as a pass.
     - bist_sim (a late Q still passes), and the project row
       bist_low_supply_slack (see R13).
   * - R3
     - serious
     - A guard band added to the minimum supply makes the trim test easier
       than use, so a code that fails at 0.75 V can be programmed.
     - The tester procedure requires a pass at 0.75 V minus the guard band,
       which comes from the model's worst minimum-supply shift over
       temperature plus the 10 mV step.
     - tests/test_tester.py (a die with 0.77 V at code 1 and 0.70 V at
       code 2 is programmed with code 2), and the tester procedure.
   * - R4
     - serious
     - Kind models does not judge a layout, so a drawn core with a DRC error
       or an LVS mismatch could still pass every row.
     - A second configuration of kind analog, signoff/rhovell_core.toml,
       holds the drawn rhovell_core with its DRC, LVS and one row on the core
       alone.
     - signoff run signoff/rhovell_core.toml (DRC, LVS, core_column_errors
       and the fault core_header_narrow).
   * - R5
     - serious
     - trimmed_array stopped with 'timestep too small' at sf, 0.75 V (KLU)
       and at tt, 0.75 V and 0.70 V (sparse solver), because the operating
       point left cells near their metastable point.
     - scripts/gen_stimulus.py sets every cell's Q and QB and every latch of
       the macro benches with .ic, and each run prints a few of those nodes
       at time zero so the log shows that the values took effect.
     - Rows array_0v75 and read_access on the extracted core, whole CI run on
       a25f169. The tt, 1.32 V point of array_1v32 stopped in the solver there
       and is pending (design notes).
   * - R6
     - serious
     - Code 3 droops VDDC by 25 to 38 % at 0.75 V, outside the 24 to 36 %
       band, and no mismatch run covers -40 C, where the droop is deepest.
     - The droop bench prints the droop at each code for both solid column
       patterns. Project rows droop_code3_low and droop_code3_high hold code
       3 in the band, and half_select_cold_mismatch runs 32 samples at ss and
       fs, -40 C. The band is not met (21.39 to 39.99 % in the whole CI run
       on beb2e77) after five recorded detector changes,
       and both droop rows are pending.
     - Rows droop_code3_low, droop_code3_high (pending) and
       half_select_cold_mismatch.
   * - R7
     - moderate
     - Nothing measured the write window's slack to CLK fall at the slowest
       point.
     - half_select prints write_window_slack_ns. A project row holds it at
       least 5 ns at 0.75 V, and a stretch row at 0.70 V. The column decks
       and the model carry the extracted wire of HDR and PDP (51.3 fF on
       PDP), without which a short copy of the checkerboard deck showed the
       headers returning about 1 ns later than the column bench at ss,
       0.71 V (design notes).
     - Rows write_window_slack and write_window_slack_0v70 (stretch),
       9.94 ns at ss, -40 C, 0.75 V and 3.12 ns (stretch, missed) at 0.70 V
       in the whole CI run on beb2e77.
   * - R8
     - serious
     - The whole CI took 377 CPU-minutes, so a 2-core machine would need
       over 3 hours against its 2-hour limit.
     - The stopped-clock case is its own bench at nominal, half_select runs
       three cycles (at the default tolerances since the looser ones moved
       the headers' return by 0.77 ns at sf, 0.64 V), and the wm
       bisection alters its level source in place. The checkerboard's
       tolerances stay at their defaults, because every looser setting
       stopped in a bench buffer at ss, 0.75 V. The budget of 200
       CPU-minutes is not met.
     - README run-time table, from the last whole CI run.
   * - R9
     - moderate
     - Read energy is 1.62 pJ of 2 pJ on the schematic, and extracted RBL,
       RWL and strap capacitance can add 10 to 20 %.
     - The extracted core first gave 1.84 pJ. Part of it was a glitch at
       every CLK rise: the input latches were transparent in the high phase,
       so the decode began each phase on the previous cycle's inputs. With
       the latches transparent while CLK is low, as planned, the extracted
       core gives 1.546 pJ (design notes).
     - read_energy (power bench), and the design notes' breakdown.
   * - R10
     - moderate
     - The drawn core must hold the read precharge, but the precharge pMOS sat
       in rhovell_rdpath, outside the core.
     - rhovell_precharge is a leaf inside rhovell_core, drawn in the column
       foot.
     - LVS of rhovell_core (signoff/rhovell_core.toml), and the layout fault
       core_header_narrow, which LVS catches.
   * - R11
     - serious
     - A static trip (I_PG = I_PU) ignores the write window's time limit and
       reads 15 to 30 mV above the wm bench at ss, -40 C, code 3.
     - rhovell/model.py integrates the race over the window with VDDC(t) from
       the assist transient. A one-node race still read 58.4 mV high at ss,
       so Q, QB and WBL are integrated together with the Miller and word-line
       coupling (design notes).
     - model_wm_agreement: 8.6 (tt) to 10.4 mV (fs) at all five corners in
       the whole CI run on a25f169, once the race starts the bitline at VDD
       as the driver does (design notes).
   * - R12
     - moderate
     - A sigma factor fitted once goes stale when a cell is resized.
     - Each margin's sigma comes from the model's VT sensitivities at the
       corner, times a factor per margin from `make sigma-fit`. The fit file
       records the bitcell sizes that it was fitted on.
     - tests/test_model.py fails when rhovell/sigma_fit.json no longer
       matches cells/rhovell_bitcell.spice.
   * - R13
     - moderate
     - The self-test runs near 0.70 V on the macro's VDD but was only timed
       at the kit's 1.08 V Liberty corner.
     - The routed controller's critical paths (register to register, Q
       capture, pins to the macro) are simulated as chains of kit cells with
       their routed loads at ss, -40 C, 0.70 V. The worst slack is 5.64 ns,
       and the self-test's own minimum supply there is 0.66 V.
     - Project row bist_low_supply_slack (benches/bist_low_supply.sp).
   * - R14
     - serious
     - The model selected code 0 at every corner at 0.75 V with one
       write-margin sigma factor fitted at code 3 alone, and no mismatch run
       was made at code 0. At sf, -40 C, code 0 the wm bench gave 52.0 mV at
       mean minus 4 sigma, 2 mV above the limit within the 13 % uncertainty of
       a 32-sample sigma.
     - make sigma-fit fits one factor per code at ss, -40 C, 0.75 V on a
       0.5 mV scan with central VT slopes (0.730, 0.638, 0.559, 0.554) and
       checks it at sf, code 0, a point it was not fitted on (17.46 mV
       against 14.57 mV measured, +2.89 mV, inside two standard errors,
       3.70 mV). The model raises each factor by the standard error of its
       runs' sample count, 1/sqrt(2(n-1)). It then selects code 1 at sf
       (88.0 mV) and code 0 elsewhere; its thinnest margin at its own code is
       ss, code 0 (59.9 mV).
     - Project row wm_model_code (ss, -40 C, 0.75 V, code 0, 32 samples):
       120.0 mV mean, 14.65 mV sigma, 61.4 mV at mean minus 4 sigma; the
       fit's check in tests/test_model.py.
   * - R15
     - serious
     - The shmoo scaled the 0.75 V column transient to lower supplies on the
       0.75 V time axis and held no timing: it gave 0.67 V at ss, where the
       model's own transient at 0.68 V ended with the write still open.
     - The model is characterised at every supply that it judges. A code
       passes only where the write, the hold, the window (headers on at least
       5 ns before CLK fall) and the read bitline's crossing hold at -40, 27
       and 125 C. Each code's programmed minimum is the array's own raised to
       the self-test's floor of 0.66 V; the floor is not judged as a
       mechanism of the array, so where it alone sets the programmed minimum,
       the array's own minimum is checked against transistors instead.
     - make shmoo and make vmin-check (Model minimum supply against
       transistors), outside CI. On the shmoo of beb2e77 the checkerboard
       read 0 bit errors at ss, 0.72 V (code 1) and sf, 0.66 and 0.65 V
       (code 2), and 20 mV below each the named mechanism failed: the
       window at ss (6.35 to 3.11 ns) and the write and the window at sf
       (110.2 to 93.8 mV, 5.99 to 2.30 ns). The checkerboard at sf, 0.63 V
       stopped in the solver.
   * - R16
     - moderate
     - Every half-select run held the all-1 background in rows 1 to 15, so
       cells that hold 0 on the deeper-drooping all-0 column never saw a
       write of 1 pull WBLB low against their high QB. The model's hold
       check read the all-1 column's VDDC.
     - half_select simulates an all-1 and an all-0 column on the shared
       control and decoder, and its figures are the worse of the two. The
       model takes the hold margin at the lower VDDC of the two patterns.
     - half_select (0 flips at every corner and temperature, 476.5 mV least
       held differential at fs, -40 C, all-0 column),
       half_select_cold_mismatch (0 flips in 64 samples, 447.0 mV) and
       half_select_mismatch (0 flips in 64 samples), in the half-select runs
       of 2f9c7cf.
   * - R17
     - moderate
     - The power bench ran at code 3 while the datasheet labelled its figures
       code 0.
     - power.sp runs at code 0, the model's code at tt, 1.2 V, and the
       project rows read_energy_code3 and standby_current_code3 run it at
       code 3.
     - read_energy and standby_current (1.546 pJ, 21.30 nA) and their code 3
       rows (1.546 pJ, 21.26 nA), power bench on c3c7c3d, extracted core.
   * - R18
     - serious
     - The checkerboard stops in ngspice at tt, 1.32 V (652 ns) and at tt and
       ff, 0.70 V, each about 2 to 7 ns after a clock edge. A one-column
       half-select copy stopped the same way at the end of the write window.
     - Cause found, not mended. In the half-select bench the stop followed
       chgtol = 1e-13, and the bench now runs at the default tolerances. In
       the checkerboard the circuit is sound at each stop (no node beyond a
       rail by more than 0.18 V, no fight, the accepted point converges with
       a shorter next step); a trial step's Newton iteration ends in NaN and
       ngspice retries every smaller step from that iterate, at which the
       kit's OSDI MOS models evaluate. A buffered TD1, 10 fF on CLK and a
       second bench buffer each moved the stop (design notes, 'Checkerboard
       stops come from a NaN iterate that ngspice retries').
     - array_1v32 (pending, tool) and array_0v70 (no figure at tt and ff).
   * - R19
     - moderate
     - CI takes about 450 CPU-minutes and over an hour on 8 cores, and the
       march is one 45-minute run.
     - Profiled: about 70 % of a macro run is the PSP103 evaluation, at 5 to
       6 Newton iterations a time point and 96 to 131 points a cycle. Gear
       order 3, 0.5 ns source edges and one .ic a cell pair gave no saving
       or moved a solver stop; the model's table lookup saves about
       4 CPU-minutes (design notes, 'Where the macro benches spend their
       time'). Open.
     - ci_cpu_budget (pending), README run-time table.
   * - R20
     - moderate
     - The datasheet gave no setup or hold time for A, D, CEN and WEN.
     - benches/setup_hold.sp bisects each input's edge against CLK rise on
       seven input latches, the control, the decoder and one column. The
       project rows input_setup (at most 12.5 ns, the lead of an input that
       moves mid low phase) and input_hold (at most 25 ns, the lag of an
       input launched at CLK fall) hold them at ss and ff.
     - setup_hold runs of bf5c08e: setup -0.504 ns and hold 1.196 ns at ss,
       0.75 V, -40 C; setup -0.063 ns and hold 0.126 ns at ff, 1.32 V, 125 C.
   * - R21
     - serious
     - The legs pulled VDDC to VSS for a pulse that a gate's threshold ended,
       so the droop was current times time over C_VDDC and followed the
       corner. Code 3 drooped 21.39 % at sf, 125 C, 1.32 V and 39.99 % at
       fs, -40 C, 0.75 V against 24 to 36 %, after five recorded timer
       attempts.
     - VDDC floats and is coupled down through kit MIM capacitors (one unit
       of 3.7 x 3.7 um for WA[0], two for WA[1]) whose bottom plates K are
       driven by NAND(PDP, WA[i]), so the droop is VDD * C_sel / C_total and
       the drivers set only K's edge rate. Every K is driven at all times.
     - droop_code3_low, droop_code3_high, droop_code3_mismatch_deep and
       droop_code3_mismatch_shallow (32 samples each).
   * - R22
     - moderate
     - A K restored after the headers turned on would kick VDDC up to 30 %
       above VDD, and K had to fall before WWL rose.
     - The window is one feed-forward delay line from XS: K falls after
       the headers are off and before WWL rises, K returns after WDE
       releases the bitlines while VDDC still floats, and the headers turn
       on only after a further five-stage delay, once K is above 90 % of
       VDD. The window was budgeted at ss, -40 C, 0.70 and 0.75 V (design
       notes, 'Droop set by a ratio of capacitors').
     - restore_overshoot (at most 50 mV at 1.32 V), write_window_slack,
       stop_high_headers with the planted fault ctrl_restore_stage_missing.
   * - R23
     - moderate
     - The model found no code-3 minimum supply at fs and ff, 125 C, because
       VT-shifted cases of its sigma failed the write rule near 1.0 V.
     - A transistor run of the wm deck with those cases' VT shifts wrote at
       533 to 568 mV, so the model was at fault: its pass-gate and driver
       tables ended at a 0.6 V source plane and clipped WBL there. The planes
       now reach 1.0 V (design notes, 'Code 3 at the fast corners, hot').
     - The wm runs recorded in the design notes, and the model shmoo.
   * - R24
     - serious
     - ngspice cuts a failed step without going back to the last accepted
       solution, and the kit's OSDI models are evaluated at the last
       iterate, so one NaN iterate poisons every retry. Any change of the
       circuit or of the step sequence re-rolls which runs stop.
     - array_1v32 kept its 'tool:' row with the project row
       array_1v32_shunt (the same point with a 1 Tohm shunt on every node)
       as its stand-in, until the coupled assist re-rolled the stop away:
       the tt, 1.32 V point now reads 0 bit errors, and both were removed.
       A stop that lands on another binding row needs the same evidence and
       its own stand-in: array_0v75 at ss and sf (array_0v75_step_ss,
       array_0v75_shunt_sf, and the read_access and code rows on their
       runs) and the write margin's sample 12 (wm_shunt,
       wm_shunt_repeatable).
     - The stand-in rows; the stops of the whole CI run are recorded in the
       design notes ('Stand-ins for the checkerboard stops at 0.75 V',
       'Write-margin stop in one sample').
   * - R25
     - serious
     - The budgets contradicted each other: 200 CPU-minutes, and 100
       minutes on 8 cores.
     - The 200 CPU-minute budget stays on the pending list. Until it is met,
       a change adds at most 10 % to the whole CI's CPU time and the whole
       CI ends within 100 minutes on 8 cores.
     - ci_cpu_budget (pending), the README's run-time table.
   * - R26
     - minor
     - The droop deck's word lines carried 19 fF against a comment of 14
       cells and 33 fF of wire, the column decks loaded LE with 70 fF
       against about 50 fF, the self-test deck typed in an older access
       time, and the model's -0.3 V scan floor appeared three times.
     - The droop deck's word lines carry 42 fF like the half-select deck's,
       LE carries 50 fF in every column deck and the model, the self-test
       deck takes the extracted core's ss, 0.70 V access (15.951 ns, CI on
       2cb7502) and says its row runs at ss alone, and the floor is one
       named constant.
     - The benches' own runs.
   * - R27
     - serious
     - Retention: the coupled droop is a fixed step of 0.3 VDD, so a write
       during or just after retention would take VDDC under the data
       retention voltage.
     - RET blocks CEN, is sampled at CLK fall, and the first access comes
       one cycle after VDDC is restored. Open: the retention mode is not
       built yet.
     - Not covered yet: the retention mode and its rows are still to be
       built.
   * - R28
     - serious
     - On-chip code selection by a delay monitor reads sf like tt, and the
       supply moves it as much as the process does.
     - A replica pull-up current against a replica pass-gate current, run
       on request and latched into WA at CLK fall. Open: the monitor is not
       built yet.
     - Not covered yet: the monitor and its rows are still to be built.
   * - R29
     - moderate
     - Codes 1 to 3 had 20 mV guard bands, so a die whose own write sets its
       27 C minimum at 0.73 V fails at 0.75 V, -40 C.
     - Bands cover that die at its own pass line.
     - guard_die_writes

Planted circuit fault of the model
----------------------------------

The planted fault coupling_unit_half draws every coupling capacitor of the
column assist (the unit of K0 and the two of K1) at 3.70 x 1.85 um, half the
unit's area, so each selected K couples half the charge into VDDC. On a
patched copy (a962016, before the column decks took the redrawn core's
extracted wire) the model bench at ss, 0.75 V read 17.45 % at code 3 on the
all-1 column against 29.98 % on the product, and the project row
model_droop_code3 (at least 24 %) catches it. It took the place of
assist_legs_long, which drew the droop legs long, once the legs had gone.
The other circuit fault, ctrl_restore_stage_missing, drops one stage of the
control's restore delay line and is caught by stop_high_headers.
