Design review
=============

The plan was reviewed before circuit work, and the faults below were fixed in
it. A second reading of the plan and the specification added R1 to R4. Each
row names the bench, row or run that covers the case. A case whose part is not
built yet is on the pending list (signoff/pending) until it is.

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
     - The column droop at five corners is recorded in the design notes. The
       model bench's droop figures are not built yet (pending).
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
     - bist_sim (a late Q still passes). A transistor-level run of the
       controller's critical paths at ss, -40 C and the sweep's lowest supply
       is not built yet (pending).
   * - R3
     - serious
     - A guard band added to the minimum supply makes the trim test easier
       than use, so a code that fails at 0.75 V can be programmed.
     - The tester procedure requires a pass at 0.75 V minus the guard band,
       which comes from the model's worst minimum-supply shift over
       temperature plus the 10 mV step.
     - Not built yet: the tester procedure and the model (pending).
   * - R4
     - serious
     - Kind models does not judge a layout, so a drawn core with a DRC error
       or an LVS mismatch could still pass every row.
     - A second configuration of kind analog holds rhovell_core once it is
       drawn.
     - Not built yet: the layout (pending).
