# Rhovell

Rhovell is a 16-word by 16-bit 8T SRAM macro for a low-power microcontroller on
IHP SG13G2, built from sg13_lv_nmos and sg13_lv_pmos alone. It writes and reads
from 0.75 V to 1.32 V and from -40 C to 125 C at 20 MHz. A write assist droops
each column's cell supply by a 2-bit code, so that slow dice still write at
0.75 V, and a March C- self-test lets a tester find each die's minimum supply
and the code to program. The circuit is hand-written SPICE and the self-test is
SystemVerilog. The circuit figures below come from ngspice on the kit's models,
and the self-test's from Icarus Verilog and the kit's stock OpenROAD flow.

## Block diagram

```
            A[3:0] CEN WEN  CLK          WA[1:0]   D[15:0]
              |     |   |    |              |         |
        +-----v-----v---v----v---+          |    +----v--------------+
        | input latches (22)     |          |    | write drivers x16 |--WBL/WBLB--+
        | rhovell_ctrl: phases,  |--WDE-----+--->|                   |            |
        | write window and its   |--HDR/PDP----->+-------------------+            |
        | delay line             |--PRE_N------------------------------+          |
        +---+---------------+----+                                     |          |
            | A latched     | WWE, RPH     +---------------------------v----------v---+
        +---v-------------+ |              | drawn core: bitcells 16 x 16 (8T), and   |
        | NAND-NOR rowdec |-+ WWL, RWL --->| a column foot x16 (header, K drivers and |
        | and WL drivers  |--------------->| coupling MIMs, RBL precharge), VDDC MIMs |
        +-----------------+                +----------------------+-------------------+
                                                                  | RBL[15:0]
                                      RPH  +----------------------v--------------+
                                     ----->| rdpath x16: half-keeper, high-trip  |--> Q[15:0]
                                           | sense, output latch                 |
                                           +-------------------------------------+
```

## Results

The figures below come from the whole CI run on 82a0b6c (`.ci/run` on a clean
clone, with the coupled assist, 97.2 minutes on 8 cores), which gave the same
figures as the run on b0cf52e and ended SIGNOFF OPEN for the macro with every
failed item on the pending list, and SIGNOFF PASS for the core. The macro benches (trimmed_array,
march, power) simulate the extracted core, as each run's cells file says
("rhovell_core, extracted by Magic"), with the periphery as transistor
schematics. The column benches (wm, droop, stop_high) and the model bench
simulate one schematic column with the extraction's line loads, and
half_select two columns (an all-1 and an all-0 pattern) on the shared control
and decoder. Each checkerboard run takes the assist code that the model
selects at its corner and supply: code 1 at ss and sf at 0.75 V, where the
model's write margin at code 0 falls below its rule, and code 0 at every
other point of the specified range. Mismatch rows use the fixed seeds of the
sign-off command. Three runs stopped with 'timestep too small' (the
checkerboard at ss and sf, 0.75 V and mismatch sample 12 of the write margin
at code 3); they are listed as 'tool:' on the pending list with their
evidence in the design notes, and the project's stand-in rows run the same
points with a largest step of 0.5 ns (ss) or a 1 Tohm shunt on every node.

| row | figure | limit | corners | source |
|---|---|---|---|---|
| march_done, march_fail | DONE 1 (at 8.225 us), FAIL 0 | DONE 1, FAIL 0 | tt, 1.2 V | extracted core, self-test in d_cosim |
| array_typical | 0 bit errors (1.004 ns) | 0 | tt, 1.2 V, 27 C | extracted core, model's code 0 |
| array_0v75 | 0 bit errors at tt, fs and ff; ss and sf stopped in the solver (pending), their stand-ins 0 bit errors | 0 | all five, 0.75 V | extracted core, model's code (1 at ss and sf, 0 elsewhere) |
| array_1v32 | 0 bit errors at all five | 0 | all five, 1.32 V | extracted core, model's code 0 |
| read_access | 4.483 ns (tt), 3.397 ns (fs), 2.318 ns (ff); ss and sf pending, 9.805 and 5.981 ns in their stand-ins | at most 20 ns | all five, 0.75 V | extracted core |
| wm_mean, wm_sigma | no figure (sample 12 stopped, pending); the other 63 samples 145.96 mV, 10.32 mV | at least 50 mV (mean) | ss, -40 C, 0.75 V, code 3, 64 samples | schematic, one column |
| goal wm_4sigma_mv | no figure (pending); 104.69 mV from the other 63 samples | at least 50 mV | as above | schematic |
| hsnm goals, mean minus 4 sigma | 250.7 mV (ff) to 288.1 mV (ss) | at least 80 mV | all five, 0.75 V, 125 C, 64 samples | schematic, one cell |
| half_select | 0 flips | 0 | all five, 0.75 V, -40/27/125 C, code 3 | schematic, an all-1 and an all-0 column |
| half_select_mismatch | 0 flips | 0 | fs and ff, 125 C, 32 samples | schematic |
| read_energy | 1.593 pJ | at most 2 pJ | tt, 1.2 V, 27 C | extracted core |
| standby_current | 20.64 nA | at most 200 nA | tt, 1.2 V, 27 C | extracted core, from a transient |
| bist_bench, bist_reset | 0 failures, 0 unknown outputs | 0 | logic | Icarus Verilog |
| bist_routed | 0 violations | 0 | logic | stock flow, ihp-sg13g2 |
| bist_setup_slack, bist_hold_slack | 3.96 ns, 0.19 ns | at least 0 | slow and fast, 5 % derate | stock flow |
| model_wm_agreement | 12.29 mV worst (sf) | at most 25 mV | all five, 0.75 V | model against the schematic column |
| array_0v70 (stretch) | 0 bit errors at tt, ss (code 3), sf (code 1) and fs; ff stopped in the solver | 0 | all five, 0.7 V | extracted core, model's code |
| code0_fast (stretch) | the model selected code 0 | code 0 | ff and fs, 0.75 V | model |

The project adds rows of its own in `signoff/rhovell.toml`:

| row | figure | limit | why |
|---|---|---|---|
| rbl_worst_read | 0 read errors | 0 | the non-discharging value read under 15 discharging neighbours at ff, 1.32 V, 125 C |
| stop_high_headers | headers on after 10 us with CLK held high, at every corner and temperature | 0 | a write must end, and stay ended, if the clock stops high |
| wm_repeatable | no figure (sample 12 stopped, pending); the other 63 samples below 1e-13 mV | at most 0.1 mV | each write-margin sample keeps its mismatch draw through the bisection |
| array_code_from_model | 1 at tt, fs and ff; ss and sf pending, 1 in their stand-ins | at least 1 | the checkerboard runs at the code that the model selects |
| array_0v75_step_ss, read_access_step_ss, code_from_model_step_ss | 0 bit errors, 9.805 ns, 1 | 0, at most 20 ns, at least 1 | the ss, 0.75 V checkerboard with a largest step of 0.5 ns, standing in for the stopped point |
| array_0v75_shunt_sf, read_access_shunt_sf, code_from_model_shunt_sf | 0 bit errors, 5.981 ns, 1 | 0, at most 20 ns, at least 1 | the sf, 0.75 V checkerboard with a 1 Tohm shunt on every node, standing in for the stopped point |
| wm_shunt, wm_shunt_repeatable | 114.26 mV least of 12 samples (138.87 mV in sample 12), below 1e-13 mV | at least 50 mV in each, at most 0.1 mV | the first 12 write-margin samples with a 1 Tohm shunt, standing in for sample 12 |
| model_droop_code3 | 29.53 % | at least 24 % | the droop that the model reads at code 3, ss, 0.75 V; the planted fault coupling_unit_half moves it |
| bist_low_supply_slack | 5.86 ns | at least 0 ns | the self-test's critical paths in transistors at ss, -40 C, 0.70 V |
| droop_code3_low, droop_code3_high | 27.42 % (ff, -40 C, 1.32 V) to 31.03 % (ss, -40 C, 0.75 V) | 24 to 36 % | the column droop at code 3 at every corner and temperature at both supply ends |
| restore_overshoot | 8.95 mV at most (ff, 125 C) | at most 50 mV | VDDC above VDD after the window, where the K restore lifts VDDC back, at 1.32 V |
| droop_code3_mismatch_deep, droop_code3_mismatch_shallow | 31.13 % deepest, 27.35 % shallowest | at most 36 %, at least 24 % | code 3 with 32 fixed-seed samples at ss, -40 C, 0.75 V and ff, -40 C, 1.32 V |
| write_window_slack | 9.125 ns worst (ss, -40 C) | at least 5 ns | CLK fall minus the headers' return, at 0.75 V |
| write_window_slack_0v70 (stretch) | 3.219 ns worst (ss, -40 C), missed | at least 5 ns | the same at 0.70 V |
| half_select_cold_mismatch | 0 flips | 0 | 32 samples at ss and fs, -40 C, where the droop is deepest |
| read_energy_code3, standby_current_code3 | 1.593 pJ, 21.70 nA | at most 2 pJ, 200 nA | the power bench at code 3 as well as at the model's code 0 |
| input_setup, input_hold | -0.063 ns and 1.196 ns worst | at most 12.5 and 25 ns | each input's edge bisected against CLK rise at ss, 0.75 V, -40 C and ff, 1.32 V, 125 C |
| wm_model_code | 141.05 mV mean, 12.93 mV sigma, 89.33 mV at mean minus 4 sigma | at least 50 mV | ss, -40 C, 0.75 V, code 1, 32 samples: the model's code there |
| guard_die_writes | 0 failed writes at ss and sf, codes 1 to 3 (guard bands of the model shmoo on 4e58b21) | 0 | a die whose own write sets its 27 C minimum at a code's pass line, programmed by the tester's rule, writes at 0.75 V at -40 and 125 C |

`signoff/rhovell_core.toml` ends SIGNOFF PASS in the same run, beside the
macro's configuration: zero DRC errors, an LVS match, and core_column_errors
= 0 at tt, ss and ff on the extracted core. The planted faults are caught: bist_capture_at_rise
(bist_bench), ctrl_restore_stage_missing (stop_high_headers),
coupling_unit_half (model_droop_code3) and core_header_narrow (LVS). The column benches were also run once outside CI at
the crossings of the ranges (`make crossings`, doc/crossings.md), before they took the extracted
core's wire loads and on the earlier assist with droop legs: 34 of 36
figures met, and the two misses were the droop band, which the coupled assist
now meets.

The self-test's stock flow counts routing and KLayout DRC markers, but it
leaves out the kit's chip-level density and coverage rules, which judge a
filled chip and not a small logic block. `bist_flow` prints their markers as
`density_markers`.

A row that is not met, or whose bench or part does not exist yet, is listed in
`signoff/pending` with its reason, and so is every part of the specification
that is not built yet.

## Getting started

The project needs these tools on the PATH. They are installed on the project's
machines, and `.ci/run` checks for them.

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at every corner of the specification and judges each figure. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. |
| ngspice 45 | all circuit benches, with the IHP SG13G2 models under `$PDK_ROOT/ihp-sg13g2` |
| Icarus Verilog | the self-test's testbenches and its d_cosim image |
| OpenROAD flow scripts (`$FLOW_HOME`) | the self-test's stock flow on ihp-sg13g2 |
| Python 3 with NumPy and pytest | the benches' measurements and their tests |

Two commands set everything up and run it on a fresh machine:

```
make demo    # the checkerboard and its inverse at tt, 1.2 V: bit errors, access time, code
make test    # generated files, Python tests, the drawn core, then signoff run on every configuration
```

`make demo` draws the core, says what it runs and how long it takes (about 17
minutes on one core), and prints its progress every 30 s. It ends with the
bench's own figures and a verdict, for example:

```
bit_errors  = 0
t_access_ns = 0.982
code        = 0
PASS: the macro wrote and read every bit, worst access 0.982 ns of 20 ns
```

It exits 0 only when every bit was read as written and the worst access is
within 20 ns, 1 when the macro fails, and 2 when the bench gave no readable
figures. The bench first runs the model's block simulations at the corner and
takes the assist code that the model selects, so the code it prints is the
model's.

`make test` is what CI runs (`.ci/run`). It prints `signoff/pending` before the
sign-off runs. The core's configuration runs beside the macro's, whose last
long runs leave cores idle, and its log (build/signoff-rhovell_core.log) is
printed after the macro's; the last lines give each configuration's exit
code, and the target fails if either fails. These targets run outside CI:

| target | what it does |
|---|---|
| `make layout`, `make layout-png` | writes build/gds/rhovell_core.gds, and the picture in doc/ |
| `make crossings` | runs the column benches at the crossings of the specification's ranges and writes doc/crossings.md (about 10 CPU-minutes) |
| `make sigma-fit` | fits the model's sigma factors to the mismatch benches and writes rhovell/sigma_fit.json |
| `make bist-paths` | runs the self-test's stock flow, takes its critical paths into flow/bist/paths.json and writes benches/bist_low_supply.sp |
| `make shmoo` | characterises the model at each supply that it judges at every corner and writes build/shmoo/shmoo.json: each code's programmed minimum supply (the array's own, raised to the self-test's floor of 0.66 V), the array's own minimum, what sets each, and the shift of a weak die at each pass line; it then writes the guard bands that ship, rhovell/guard_band.json (about 180 CPU-minutes from nothing, by the runs on 8074960 and 4e58b21; `SHMOO_JOBS` runs corners side by side) |
| `make vmin-check` | runs the checkerboard at ss and sf, -40 C, at the model's minimum supply and 20 mV below it, with the bench of the mechanism that the model names, and writes doc/vmin_check.md (about 100 CPU-minutes) |
| `make plots` | draws the datasheet's plots in doc/ from a whole sign-off run (needs matplotlib, which CI does not install); `SHMOO=build/shmoo/shmoo_plot.json` adds the shmoo plot, as {corner: {code: V}} |

The datasheet is doc/datasheet.rst, and the tester procedure, with its code
rule in rhovell/tester.py and the guard bands that ship in
rhovell/guard_band.json, is doc/tester_procedure.rst.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, 20 MHz; inputs are sampled at its rise |
| CEN | in | 1 for an access in this cycle |
| WEN | in | 1 for a write, 0 for a read |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| WA[1:0] | in | write-assist code, static between accesses |
| Q[15:0] | out | read data, valid from the access time until the next read's CLK rise |
| VDD, VSS | supply | 0.75 V to 1.32 V |

The input latches are transparent while CLK is low, so A, D, CEN and WEN must
be stable from the setup time before CLK rise until CLK rise. A read raises the
addressed read word line for the high phase, and the output latch opens in that
phase only. Q therefore holds through writes and through the low phase, and it
moves to the precharged value early in the next read.

A write is self-timed from CLK rise and ends before CLK fall. The headers cut
each column's cell supply (VDDC) off from VDD, the write drivers set the bit
lines, and the K nodes selected by WA fall from VDD to VSS. Each K is the
bottom plate of MIM capacitors whose top plate is VDDC, so the floating VDDC
falls by a ratio of capacitors (about 10, 20 and 30 % of VDD at codes 1 to 3).
The word line then rises and falls, the drivers release the bit lines, K
returns to VDD, which lifts VDDC back, and the headers turn on, in that order.

## Self-test

`rtl/rhovell_bist.sv` runs March C- over the 16 words on a solid background
(160 operations) while TEST is high. Its outputs launch on CLK fall. A read's Q
is captured at the CLK fall of its own cycle and compared one cycle later.
FAIL and FAIL_ADDR hold the first miss, and DONE rises at the end. Only
DONE = 1 with FAIL = 0 is a pass. The status clears while TEST is low, so you
must read it before you release TEST.

## Drawn core

`layout/core.py` draws rhovell_core in KLayout Python from the kit's SG13_dev
PCells under the ordinary logic rules: the 16 x 16 bitcells, one column foot
per column (the 2 um header, the two NAND2 drivers of K0 and K1, the three
3.7 x 3.7 um coupling MIM capacitors over the foot with K on their Metal5
bottom plates, and the RBL precharge), and the 16 VDDC reservoir MIM
capacitors of 8 x 8 um, which sit over the array between Metal5 and
TopMetal1. The coupling capacitors sit at a 5.43 um pitch about the core's
centre, because the kit's TopMetal1 plates at the 5.40 um column pitch would
break the TopMetal1 spacing rule. The bitcell is drawn
once, with its two inverters as mirror images, and rows are mirrored in y to
share the VDD and VSS rails on Metal1. WWL and RWL run across on Metal2, and
WBL, WBLB, RBL and VDDC run down on Metal3.

| item | size |
|---|---|
| bitcell | 5.40 x 2.60 um |
| column foot | 5.40 x 16.50 um |
| core, with its supply stripes | 90.27 x 58.37 um (5,269 um2) |

![The drawn core](doc/rhovell_core_layout.png)

`signoff/rhovell_core.toml` holds the core alone: zero errors in the kit's
KLayout DRC deck, an LVS match against cells/rhovell_core.spice, a
capacitance-only extraction, and the row core_column_errors, which writes 1
and 0 into row 0 of column 0 through the core's ports and reads both back at
tt, ss and ff, on the extracted netlist. The extraction gives each WWL 33 fF
of wire, each RWL 27 fF, each WBL and WBLB 9 to 13 fF, each RBL 10 to 13 fF
and each VDDC 14 fF beside its MIM.

The macro benches of `signoff/rhovell.toml` (trimmed_array, march, power)
simulate this extracted netlist in place of the schematic core, and the
column benches and the model bench carry the same wire figures as lumped
loads on their one column.

## Model and trim

rhovell/model.py predicts the write margin, the hold margin and the RBL swing
of the corner from block simulations that it runs at that corner: device
tables of the bitcell and the driver at -40, 27 and 125 C, an AC run for the
node capacitances, and one column's assist transient at each code. The write
is a race of Q, QB and the bitline over the real word-line window, with VDDC(t)
from the transient. Each margin's sigma comes from the model's own threshold
sensitivities and the kit's sigma(VT), times a factor per margin that
`make sigma-fit` fits to the mismatch benches, one write-margin factor per
code. The code rule is the smallest code whose write margin at mean minus 4
sigma is at least 50 mV from -40 to 125 C, with the hold margin at the deeper
pattern's VDDC still positive at mean minus 4 sigma, the headers back on at
least 5 ns before CLK fall, and a discharging read's bitline across the
sense's trip before CLK fall. Below 0.75 V the model is characterised again at
each supply that it judges (`make shmoo`), and the tester's sweep ends at the
self-test's own minimum supply, 0.66 V.

The trimmed_array bench runs that model at its corner and supply, takes the
code, and then runs the checkerboard at that code on the extracted core. The
model bench prints the droop at each code, the predicted and the transistors'
write margin at codes 0 to 3, and their largest gap.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file; rhovell_core, rhovell_macro and rhovell_rowdec are generated by scripts/gen_levels.py |
| layout/ | the drawn core (core.py, KLayout Python on the kit's PCells) and its picture (plot.py) |
| benches/ | ngspice decks and their measurement scripts |
| rtl/, tb/ | the self-test and its testbenches |
| flow/bist/ | the stock-flow configuration of the self-test |
| rhovell/ | the Python measurements that the benches use, the model (model.py), the trim's code choice (trim.py) and the tester's code rule (tester.py) |
| signoff/ | the configurations (rhovell.toml for the macro, rhovell_core.toml for the drawn core, crossings/ outside CI), the copy of the locked limits and the pending list |
| doc/ | datasheet, tester procedure, design review table, design notes, the crossings record and the plots |
| tests/ | Python tests, and the planted faults under tests/faults |

## Run time

The figures are from the whole CI run on 82a0b6c on this machine (8 cores),
with one thread for each ngspice run and nothing else running. A run's minutes
are its wall time from its run folder's files, which is its CPU time on one
thread, since every run had a core of its own. Four checkerboard runs
stopped early in that run (ss and sf at 0.75 V, ff at 0.70 V; see the
results above), and so did one write-margin sample, so those totals are a
little short of full ones.

| bench | runs | CPU-minutes in all | each |
|---|---|---|---|
| trimmed_array (model part included) | 18 | 364 | 20.2 |
| wm | 108 | 119 | 1.10 |
| half_select (default tolerances) | 159 | 60 | 0.38 |
| march (extracted core) | 1 | 55 | 55 |
| model | 5 | 27 | 5.4 |
| setup_hold | 2 | 20 | 9.9 |
| droop | 30 | 18 | 0.61 |
| droop_code3 | 64 | 11.2 | 0.18 |
| guard_die | 6 | 8.8 | 1.46 |
| power (extracted core) | 2 | 7.5 | 3.8 |
| bist_low_supply | 1 | 6.3 | 6.3 |
| stop_high | 15 | 5.6 | 0.38 |
| hsnm | 320 | 2.2 | 0.01 |
| bist_flow, bist_sim | 1 each | 1.6 | |
| faults (the model bench at ss, stop_high at 15 points, bist_sim) | | 11.2 (361 s wall) | |
| rhovell_core.toml (DRC, LVS, extraction, core_column at 3 corners, fault), beside the macro's | | about 7 | |
| whole CI (`.ci/run`) | | about 725 | 97.2 min wall |

The weak-die bench guard_die adds 8.8 of these CPU-minutes, about 1.2 %. The
checkerboards ran the same circuits and gave the same figures as on
b0cf52e, where they took 321 CPU-minutes, so the other differences from that
run (95.8 minutes of wall time, about 682 CPU-minutes) come from this
machine's speed from run to run.

The run on b0cf52e was slower than the CI run on 2cb7502 (466
CPU-minutes, 64 minutes of wall time): the benches whose circuits did not
change take 1.13 (bist_flow) to 1.35 (hsnm) times as long here, and the
checkerboard at ss, 1.32 V of the tree before the coupled assist (dc7810e)
took 23.9 minutes here, as long as the coupled assist's (design notes,
'Write-margin stop in one sample'). Scaled by those factors, the earlier CI
would take about 530 to 630 CPU-minutes here, so the coupled assist's change
adds about 8 to 29 %, against the 10 % that a change may add: the new rows
(droop_code3 with 64 samples, the two stand-in checkerboards, the 12 shunted
write-margin samples), the tt, 1.32 V checkerboard, which now runs to its end,
and about 6 % more time points in each checkerboard. Counted bench by bench
instead (15 checkerboards ran to their end here against 13 on 2cb7502, at
about 20 CPU-minutes each, 6 % fewer time points on the earlier assist, 12
more write-margin runs, the 64 droop_code3 runs, and the model's larger
tables), the change adds about 95 of the 682 CPU-minutes of the run on b0cf52e,
about 16 % over the earlier CI. The 10 % is missed, and it stays on the pending list under
ci_cpu_budget.

The whole CI is over three times the budget of 200 CPU-minutes, so a machine
with 2 cores would need about 6 hours against CI's 2-hour limit, and the item
stays on the pending list. The checkerboard alone takes 321 of them. These
were tried and measured to shorten it:

- Looser charge, current and voltage tolerances (abstol = 1e-10,
  vntol = 1e-5, chgtol = 1e-13), three times: they stopped with 'timestep
  too small' at ss, 0.75 V, and gave 112 and later 8 bit errors at ff,
  1.32 V. chgtol = 3e-14 alone moved the access time at ss by 0.22 ns.
- The trapezoidal method, which stopped at ss, 0.75 V.
- A maximum step of 5 ns in place of 1 ns: 40 % fewer time points, but 2 %
  more Newton iterations, which is where the time goes. 10 ns saved 16 % at
  ff, 1.32 V, and 5 ns stopped in the solver.
- The sparse solver in place of KLU: the same iterations, but 1.7 times the
  run time of a 400 ns window (factoring 18 s in place of 5.8 s).
- Gear order 3: no change, because ngspice raises the order only to 2.
- Source edges of 0.5 ns: 4 % more iterations, since the kit buffers set the
  macro's edges anyway.
- One .ic on each cell and latch pair: the same figures at ss, 0.75 V and
  ff, 1.32 V and an operating point about 20 s shorter, but a solver stop
  at fs, 0.75 V.
- The model's current tables read from their flat arrays: the same code and
  judgements, and the model part about 25 s shorter at 1.32 V. This one is
  taken.

About 70 % of a macro run's transient is the PSP103 evaluation, at about
23 ms an iteration and 5 to 6 iterations a time point, so the run time
follows the number of cycles and time points (see 'Where the macro benches
spend their time' in the design notes).
