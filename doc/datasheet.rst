Rhovell datasheet
=================

Rhovell is a 16-word by 16-bit SRAM macro for low-power microcontrollers on
IHP SG13G2, built from sg13_lv_nmos and sg13_lv_pmos devices alone. Its 8T
bitcell pairs a 6T write core with a two-transistor read stack on a
single-ended read bitline, so a read never disturbs the stored value. It is
specified from 0.75 V to 1.32 V and from -40 C to 125 C at a 20 MHz clock.

Writes at low supply are helped by a column-supply droop. During a write the
cell supply of every column (VDDC) is cut off from VDD and coupled down
through capacitors on the column by a share of VDD that you set with the 2-bit
assist code WA. Each die is tested with its
own March C- self-test, which finds the die's minimum supply at each code, and
the smallest code that passes with a guard band is programmed (see the Tester
procedure document).

Sources of the figures
----------------------

Every figure in this datasheet names the run that produced it and what was
simulated:

* **CI b0cf52e**. The whole CI run (``.ci/run`` on a clean clone, which
  runs ``signoff run`` of the macro configuration) on commit b0cf52e, with
  the coupled assist. The macro benches (checkerboard, self-test, power)
  simulate the extracted drawn core with the periphery as transistor
  schematics, and each checkerboard run takes the assist code that the model
  selects at its corner and supply. The column benches (write margin,
  half-select, droop, setup and hold) simulate schematic columns with the
  extracted line loads, at code 3 unless a row names another. The model
  bench compares the model with that column. Two checkerboard points at
  0.75 V stopped in the solver, and their figures come from their stand-in
  runs in the same CI run, named where they are given.
* **Model shmoo**. The model alone (``make shmoo``) on commit 0f73489. It
  characterises each corner from its own block simulations of the schematic
  column at every supply it judges. The shmoo on 4e58b21 gave the same
  minimum supplies and added the weak die's shifts that set the guard bands.
* **hsnm tt**. One run of the hold noise-margin bench at tt, 125 C, 0.75 V with
  no mismatch, made by ``make plots``. Schematic bitcell.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock, 20 MHz, 50 % duty cycle. Inputs are sampled at its rise.
   * - CEN
     - in
     - 1 for an access in this cycle, 0 for an idle cycle.
   * - WEN
     - in
     - 1 for a write, 0 for a read.
   * - A[3:0]
     - in
     - Word address.
   * - D[15:0]
     - in
     - Write data.
   * - WA[1:0]
     - in
     - Write-assist code, 0 to 3. Keep it static between accesses.
   * - Q[15:0]
     - out
     - Read data.
   * - VDD, VSS
     - supply
     - 0.75 V to 1.32 V.
   * - TEST
     - in
     - High runs the self-test. Low passes CEN, WEN, A and D through.
   * - RST_N
     - in
     - Asynchronous reset of the self-test, active low.
   * - DONE, FAIL, FAIL_ADDR[3:0]
     - out
     - Self-test status. Only DONE = 1 with FAIL = 0 is a pass.

Operation
---------

One access is made per cycle. The input latches for A, D, CEN and WEN are
transparent while CLK is low and close at CLK rise. While CLK is low every word
line is low, the read bitlines are precharged and VDDC is connected to VDD.

**Read** (CEN = 1, WEN = 0). The addressed read word line is raised for the
high phase of CLK. The output latch is open only during that phase, so Q
changes in a read cycle and holds through the low phase, through writes and
through idle cycles. Q is valid from the access time until shortly after the
next read's CLK rise, when it can move to the precharged value before the new
data arrives. Capture Q before or at the next CLK rise. The self-test captures
it at the CLK fall of the read's own cycle.

**Write** (CEN = 1, WEN = 1). The write is self-timed from CLK rise and ends
before CLK fall. The headers cut VDDC off from VDD and the write drivers set
the bitlines. The coupling capacitors selected by WA then have their bottom
plates taken from VDD to VSS, which lowers the floating VDDC by a ratio of
capacitors. The word line then rises and falls, the drivers release the
bitlines, the bottom plates return to VDD, which lifts VDDC back, and the
headers turn on, in that order. All
16 bits of the word are written. The cells of the 15 other words sit on the
drooped columns during the write and must hold.

**Idle** (CEN = 0). No word line rises and VDDC stays at VDD. Q holds.

If the clock stops high after a write, the write has already ended and the
headers stay on.

**Self-test**. TEST high runs March C- (160 operations) on the macro's own
VDD. Its registers run on CLK fall, so the macro's inputs are stable around
CLK rise. In CI b0cf52e it completed with no fail on the extracted core at
tt, 1.2 V (DONE at 8.225 us). Its critical paths, simulated with the kit's
cells and their routed loads, keep 5.86 ns of slack at ss, -40 C, 0.70 V,
the tester's lowest supply, and its own minimum supply there is 0.66 V
(design notes).

Timing
------

.. list-table:: Timing at 20 MHz (CI b0cf52e, extracted core for access and Q hold, schematic columns for the write window, setup and hold)
   :header-rows: 1
   :widths: 34 22 44

   * - Parameter
     - Figure
     - Condition
   * - Clock period, high phase
     - 50 ns, 25 ns
     - As simulated at every corner.
   * - Setup of A, D, CEN, WEN to CLK rise
     - -0.50 ns (ss), -0.06 ns (ff)
     - ss at 0.75 V, -40 C and ff at 1.32 V, 125 C, worst input and
       direction. A negative setup means that the input may still change
       after CLK rise. The project requires at most 12.5 ns.
   * - Hold of A, D, CEN, WEN after CLK rise
     - 1.20 ns (ss), 0.13 ns (ff)
     - As above. The project requires at most 25 ns.
   * - Read access, CLK rise to Q
     - 9.81 ns worst
     - 0.75 V, ss, -40 C, from the stand-in run with a 0.5 ns largest step.
       Q's last crossing before CLK fall, worst read of the checkerboard.
       Limit 20 ns.
   * - Read access at 0.70 V
     - 16.26 ns worst of the runs that ended
     - ss, -40 C, code 3, below the specified range. The ff run stopped in
       the solver.
   * - Q hold after the next CLK rise
     - 0.35 ns least
     - ff, 1.32 V, 125 C. Q's first crossing of VDD/2 after any CLK rise.
   * - Write window, CLK rise to headers back on
     - 15.89 ns worst
     - 0.75 V, ss, -40 C, 9.13 ns before CLK fall. The project requires
       at least 5 ns before CLK fall.
   * - Write window at 0.70 V
     - 21.77 ns worst
     - ss, -40 C, only 3.22 ns before CLK fall.

The input latches close shortly after CLK rise, because their enable follows
CLK through four inverters. An input may therefore change up to 0.06 ns after
CLK rise at ff and 0.50 ns at ss, but it must then stay stable for 1.20 ns at
ss (0.13 ns at ff). Launch the inputs on CLK fall, as the self-test does,
which leaves about 25 ns on each side. A driver that launches on CLK rise
needs a clock-to-output delay above 1.2 ns at ss, 0.75 V, -40 C. Each input's
edge was bisected against CLK rise in 62.5 ps steps, so each figure lies at
most 62.5 ps on the safe side of the failing point. The figures come from a
schematic column with seven input latches, nominal devices and code 3 (CI
b0cf52e). tt, sf and fs were not run.

Electrical characteristics
--------------------------

Operating conditions
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - VDD
     - 0.75 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - CLK frequency
     -
     - 20 MHz
     -

Each corner below is simulated at its own temperature: tt at 27 C, ss and sf at
-40 C, fs and ff at 125 C. ss uses the kit's worst-case and ff its best-case
resistor and capacitor models.

Checkerboard and read access
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro writes a checkerboard and its inverse into all 16 words and reads
them back (64 cycles). Every run that ended read every bit as written (0 bit
errors). The figures are the worst read access of the run in ns. Where a
run is marked stopped, ngspice stopped with 'timestep too small' on the
extracted core (ss and sf at 0.75 V, ff at 0.70 V). The design notes
give the cause of each stop. At ss and sf, 0.75 V the figure in brackets
comes from the stand-in run of the same point: with a largest time step of
0.5 ns at ss, with a 1 Tohm shunt from every node to ground at sf, both with
0 bit errors. At ss, 0.70 V no code meets the model's rule, and the run
takes code 3.

.. list-table:: Read access in ns (CI b0cf52e, extracted core, the model's code: 1 at ss and sf at 0.75 V and at sf at 0.70 V, 3 at ss at 0.70 V, 0 elsewhere)
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Temperature
     - 0.70 V
     - 0.75 V
     - 1.2 V
     - 1.32 V
   * - tt
     - 27 C
     - 6.062
     - 4.483
     - 1.004
     - 0.832
   * - ss
     - -40 C
     - 16.263
     - stopped (9.805)
     -
     - 0.966
   * - sf
     - -40 C
     - 9.471
     - stopped (5.981)
     -
     - 0.803
   * - fs
     - 125 C
     - 4.230
     - 3.397
     -
     - 0.897
   * - ff
     - 125 C
     - stopped
     - 2.318
     -
     - 0.719

Q holds the previous read's data for a short time after the next CLK rise,
before it moves toward the precharged value. The figures below are the
earliest crossing of VDD/2 by any Q bit after any CLK rise of the same runs,
taken from their waveforms by ``make plots``.

.. list-table:: Q hold after the next CLK rise in ns (CI b0cf52e, extracted core, the model's code as above; in brackets the stand-in runs)
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Temperature
     - 0.70 V
     - 0.75 V
     - 1.2 V
     - 1.32 V
   * - tt
     - 27 C
     - 2.695
     - 2.061
     - 0.496
     - 0.410
   * - ss
     - -40 C
     - 6.624
     - (4.207)
     -
     - 0.473
   * - sf
     - -40 C
     - 3.565
     - (2.424)
     -
     - 0.381
   * - fs
     - 125 C
     - 2.073
     - 1.658
     -
     - 0.442
   * - ff
     - 125 C
     -
     - 1.099
     -
     - 0.353

The access plot below draws the runs that ended at the specification's
supplies and at 0.70 V, without the stand-in runs.

.. image:: rhovell_access.png
   :alt: Read access against VDD at each corner

Write and hold margins
~~~~~~~~~~~~~~~~~~~~~~

The write margin is the highest bitline level at which a cell still writes
and then holds the new value after VDDC is restored, in one column with the
real assist, control, word-line driver and write driver. The hold static
noise margin is the side of the largest square in the smaller lobe of the
butterfly, at VDDC = VDD.

.. list-table:: Margins (CI b0cf52e, schematic, 64 fixed-seed mismatch samples each; the write margin from 63, see below)
   :header-rows: 1
   :widths: 30 22 12 12 12 12

   * - Margin
     - Condition
     - Mean
     - Sigma
     - Mean - 4 sigma
     - Limit
   * - Write margin
     - ss, -40 C, 0.75 V, code 3
     - 146.0 mV
     - 10.3 mV
     - 104.7 mV
     - 50 mV
   * - Write margin, the model's code
     - ss, -40 C, 0.75 V, code 1, 32 samples
     - 141.0 mV
     - 12.9 mV
     - 89.3 mV
     - 50 mV
   * - Hold SNM, tt
     - 125 C, 0.75 V
     - 294.2 mV
     - 5.8 mV
     - 271.1 mV
     - 80 mV
   * - Hold SNM, ss
     - 125 C, 0.75 V
     - 309.4 mV
     - 5.3 mV
     - 288.1 mV
     - 80 mV
   * - Hold SNM, sf
     - 125 C, 0.75 V
     - 293.9 mV
     - 6.3 mV
     - 268.6 mV
     - 80 mV
   * - Hold SNM, fs
     - 125 C, 0.75 V
     - 279.0 mV
     - 6.6 mV
     - 252.5 mV
     - 80 mV
   * - Hold SNM, ff
     - 125 C, 0.75 V
     - 275.6 mV
     - 6.2 mV
     - 250.7 mV
     - 80 mV

.. image:: rhovell_write_margin.png
   :alt: Write margin distribution at ss, -40 C, 0.75 V, code 3

Mismatch sample 12 of the write margin at code 3 stopped in the solver in
its sixth bisection step, with the cell resolving slowly next to its trip
point; the figures above are the other 63 samples'. The same sample with a
1 Tohm shunt from every node to ground gave 138.87 mV, and the first 12
samples with the shunt gave the same figures as without it in samples 1 to
11 (design notes, 'Write-margin stop in one sample').

.. image:: rhovell_butterfly.png
   :alt: Hold butterfly curve at tt, 125 C, 0.75 V

The butterfly above is from the hsnm tt run (303 mV, no mismatch).

Half-selected cells
~~~~~~~~~~~~~~~~~~~

The cells of the 15 unselected words sit on the drooped VDDC during every
write. The half-select bench simulates two schematic columns on one control
and decoder, with the extracted wire loads: one holds 1 and the other holds 0
in rows 1 to 15, and row 0 of both is written with 1, then 0, and read. Each
write therefore pulls a bitline low under 15 high storage nodes in one of the
two columns, and the all-0 column droops deeper. In the half-select runs on
the two-column bench (CI b0cf52e, code 3, 0.75 V) no such cell flipped:

* at all five corners at -40 C, 27 C and 125 C, without mismatch (smallest
  held differential 514.0 mV, ss, 27 C),
* with 32 fixed-seed mismatch samples at fs and ff, 125 C (518.2 mV least,
  fs), and at ss and fs, -40 C, where the droop is deepest (511.5 mV least,
  ss).

With the clock held high for 10 us after a write, at all five corners and
three temperatures, the headers come back on and stay on (CI b0cf52e, one
schematic column). The value that does not discharge the read bitline was
read correctly under 15 discharging neighbours at ff, 1.32 V, 125 C.

Write window slack
~~~~~~~~~~~~~~~~~~

.. list-table:: CLK fall minus the headers' return, worst of -40, 27 and 125 C, in ns (CI b0cf52e, schematic columns with the extracted HDR and PDP wire, code 3)
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - 0.75 V
     - 0.70 V
   * - tt
     - 13.44 (125 C)
     - 11.24 (-40 C)
   * - ss
     - 9.13 (-40 C)
     - 3.22 (-40 C)
   * - sf
     - 13.29 (125 C)
     - 10.73 (-40 C)
   * - fs
     - 13.39 (125 C)
     - 11.08 (-40 C)
   * - ff
     - 15.83 (125 C)
     - 14.75 (125 C)

At ss, -40 C VDDC is back within 5 % of VDD 0.09 ns (0.75 V) and 0.05 ns
(0.70 V) after the headers' return, at the latest over every write.

Power
~~~~~

.. list-table:: Power at tt, 1.2 V, 27 C (CI b0cf52e, extracted core)
   :header-rows: 1
   :widths: 34 16 16 14 20

   * - Parameter
     - Code 0
     - Code 3
     - Limit
     - Condition
   * - Energy drawn from VDD per read
     - 1.593 pJ
     - 1.593 pJ
     - 2 pJ
     - reads of the all-discharge word
   * - Standby current
     - 20.64 nA
     - 21.70 nA
     - 200 nA
     - clock stopped, from a transient

Code 0 is the code that the model selects at tt, 1.2 V, and code 3 is the
deepest assist. A read uses no assist, so the read energy does not depend on
the code. With the clock stopped every K sits at VDD whatever WA holds.

Write assist codes
------------------

WA selects the coupling capacitors on each column's VDDC: a unit capacitor
for WA[0] and a double one for WA[1]. While VDDC floats, the selected
capacitors' bottom plates fall from VDD to VSS, so VDDC falls by a share of
VDD that a ratio of capacitors sets. The droop is the fall of VDDC at the
end of the write window, in % of VDD, measured on two columns that hold
solid 0 and solid 1.

.. list-table:: VDDC droop in % of VDD, shallowest to deepest of every corner, -40, 27 and 125 C and both solid columns (CI b0cf52e, schematic columns with the extracted line loads)
   :header-rows: 1
   :widths: 20 40 40

   * - Code
     - 0.75 V
     - 1.32 V
   * - 0
     - -0.43 to -0.22
     - -0.48 to -0.34
   * - 1
     - 8.90 to 10.09
     - 8.84 to 10.02
   * - 2
     - 18.21 to 20.50
     - 18.12 to 20.39
   * - 3
     - 27.57 to 31.03
     - 27.42 to 30.79

The shallowest code 3 droop is at ff, -40 C on the all-1 column and the
deepest at ss on the all-0 column (-40 C at 0.75 V, 125 C at 1.32 V), inside
the design band of 24 % to 36 %. With 32 fixed-seed mismatch samples code 3
droops at most 31.13 % at ss, -40 C, 0.75 V and at least 27.35 % at ff,
-40 C, 1.32 V. At code 0 VDDC rises slightly as HDR turns the headers off.
After the window VDDC rose at most 8.95 mV above VDD at 1.32 V (ff, 125 C).

.. image:: rhovell_droop.png
   :alt: VDDC during a write at each code, ss, -40 C, 0.75 V

Choosing a code
~~~~~~~~~~~~~~~

A deeper droop makes writes easier and weakens the hold of the half-selected
cells, so the code to program is the smallest one that writes reliably. The
tester finds it for each die (see the Tester procedure document). The model
predicts it: the smallest code whose write margin at mean minus 4 sigma is at
least 50 mV from -40 C to 125 C, with the hold SNM at the VDDC of the
deeper-drooping of the all-0 and all-1 columns still positive at mean minus
4 sigma. Each code's sigma comes from a factor fitted to the write-margin
mismatch runs at that code, raised by the standard error of the runs' sample
count. At 0.75 V the model selects code 1 at ss and sf and code 0 at tt, fs
and ff (Model shmoo on 0f73489). At -40 C its thinnest margin at its own code
is at tt, code 0 (146.3 mV, sigma 13.4 mV, 92.8 mV at mean minus 4 sigma),
next to sf, code 1 (102.1 mV) and ff, code 0 (111.9 mV). Code 0 would leave
41.2 mV at ss and 40.2 mV at sf, below the 50 mV rule, which is why both
take code 1.

Minimum supply
~~~~~~~~~~~~~~

Every figure in this section comes from the model (Model shmoo), not from
transistors. The shmoo was run on 0f73489 with the coupled assist and the
model's tables to 1.35 V (``make shmoo``, 166 CPU-minutes, 37.8 minutes on 5
jobs). The model characterises the corner at each supply it judges,
with no waveform scaled from another supply. The array passes a code at a supply only where, at
-40, 27 and 125 C, all of these hold:

* the write margin is at least 50 mV at mean minus 4 sigma,
* the hold SNM at the deeper pattern's VDDC is positive at mean minus 4 sigma,
* the headers are back on at least 5 ns before CLK fall,
* the read bitline of a discharging read crosses the sense trip before CLK
  fall, from the write's word-line rise (a read's RWL rises earlier).

The lowest such supply is the array's own minimum. The minimum supply that
the tester finds and programs is the array's own raised to 0.66 V, the
self-test's own minimum at ss, -40 C (bist_low_supply bench, self-test paths
in transistors): the corner of a die is not known at test, so the tester's
sweep ends at 0.66 V at every corner. The last column names what fails one
10 mV step below the minimum.

.. list-table:: Programmed minimum supply in V for each code, -40 C to 125 C (Model shmoo on 0f73489, 10 mV steps)
   :header-rows: 1
   :widths: 10 10 10 10 10 50

   * - Corner
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Set by
   * - tt
     - 0.70
     - 0.66
     - 0.66
     - 0.66
     - write at -40 C for code 0, the self-test otherwise
   * - ss
     - 0.76
     - 0.72
     - 0.72
     - 0.72
     - write at -40 C for code 0, the write window otherwise
   * - sf
     - 0.80
     - 0.66
     - 0.66
     - 0.66
     - write at -40 C for code 0, the self-test otherwise
   * - fs
     - 0.66
     - 0.66
     - 0.66
     - 0.66
     - the self-test
   * - ff
     - 0.66
     - 0.66
     - 0.66
     - 0.66
     - the self-test

Code 0 needs more than the specification's lowest supply at ss (0.76 V) and
sf (0.80 V), both set by the write at -40 C, so those dice need code 1 or
more at 0.75 V, as the model's code at 0.75 V says. Code 3 now passes at fs
and ff, 125 C: the shmoo on beb2e77 had failed it there at every supply up to
1.0 V, because the model's tables clipped the bitline at a 0.6 V source
plane, and transistor runs of the write-margin deck showed the cell writing
(design notes, 'Code 3 at the fast corners, hot').

At tt, sf and the fast corners the self-test's own minimum sets the floor
from code 1 up. At ss the write window sets it: below 0.72 V at -40 C the
headers come back on less than 5 ns before CLK fall.

At test, each code must pass at 0.68 V at 27 C, a guard band of 70 mV under
the lowest specified supply (Model shmoo on 4e58b21, rhovell/guard_band.json).
The band covers the shift of these minimums with temperature and also a die
whose own write sets its minimum supply at the pass line, which needs 50 to
60 mV more supply at -40 C than at 27 C in the model. The Tester procedure
document gives the rule.

.. list-table:: The array's own minimum supply in V for each code, -40 C to 125 C (Model shmoo on 0f73489, searched down to 0.55 V)
   :header-rows: 1
   :widths: 10 10 10 10 10 50

   * - Corner
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Set by
   * - tt
     - 0.70
     - 0.64
     - 0.64
     - 0.64
     - write for code 0, the write window otherwise
   * - ss
     - 0.76
     - 0.72
     - 0.72
     - 0.72
     - write for code 0, the write window otherwise
   * - sf
     - 0.80
     - 0.65
     - 0.65
     - 0.65
     - write for code 0, the write window otherwise
   * - fs
     - 0.65
     - 0.65
     - 0.65
     - 0.65
     - the write window
   * - ff
     - 0.64
     - 0.56
     - 0.56
     - 0.56
     - write for code 0, the write window otherwise

.. image:: rhovell_shmoo.png
   :alt: Minimum supply per assist code at each corner, from the model

The checkerboard on the extracted core read 0 bit errors at ss, 0.72 V
(code 1) and 0.70 V (code 3), each at -40 C and at the code that the model
selected there (``make vmin-check`` on the shmoo of 0f73489, no mismatch,
recorded in Model minimum supply against transistors). 20 mV below the ss
minimum the mechanism that the model names fails on the schematic column: the
write window's slack falls from 6.00 ns at 0.72 V to 3.22 ns at 0.70 V
(code 1). At sf the window's slack falls from 5.57 ns at 0.65 V to 2.43 ns
at 0.63 V (code 1), as the model says, but the checkerboards at sf, 0.66,
0.65 and 0.63 V all stopped in the solver (at 429.9, 330.6 and 1981.8 ns), so
the sf minimum is not decided against the transistors. The checkerboard deck
runs at reltol 1e-3 for its run time, which puts its write up to 1.5 ns late
at these supplies, so the window is judged on the half-select bench.

The model's write margin agrees with the transistors' within 12.29 mV at
0.75 V over codes 0 to 3 at every corner (CI b0cf52e, model bench against the
schematic column, limit 25 mV).

Layout
------

The drawn core holds the 16 x 16 bitcells, one column foot per column (the
header, the K drivers with the three coupling capacitors above them, and the
read precharge) and the 16 VDDC reservoir capacitors, which sit over the
array. It measures 90.27 x 58.37 um (5,269 um2) with its supply stripes. It has no DRC errors in the kit's KLayout
deck and matches its schematic in LVS.

.. image:: rhovell_core_layout.png
   :alt: Drawn core of Rhovell
