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

* **CI 2cb7502**. The whole sign-off run (``signoff run`` of the macro
  configuration) on commit 2cb7502, with the earlier assist, whose legs
  pulled VDDC down for a timed pulse. The macro benches (checkerboard,
  self-test, power) simulate the extracted drawn core with the periphery as
  transistor schematics, and each checkerboard run takes the assist code
  that the model selects at its corner and supply. The column benches
  (write margin, half-select, droop) simulate schematic columns with the
  extracted line loads, at code 3. The model bench compares the model with
  that column. The coupled assist has had no whole sign-off run that ended
  yet, so every figure that names this run is the earlier assist's, except
  where a section gives single runs of the coupled assist.
* **droop runs of the coupled assist**. ``signoff sim signoff/rhovell.toml
  droop`` at single points (corner, supply and temperature) on the trees
  between 46de539 and 2b72617, schematic columns with lumped loads.
* **Model shmoo**. The model alone (``make shmoo``) on commit 0f73489. It
  characterises each corner from its own block simulations of the schematic
  column at every supply it judges.
* **power bench on c3c7c3d**. ``signoff sim signoff/rhovell.toml power``
  at tt, 1.2 V, 27 C, at code 0 and code 3, on the extracted core.
* **half-select runs of 2f9c7cf**. ``signoff sim signoff/rhovell.toml
  half_select`` at every corner and temperature at 0.75 V without mismatch,
  and with 32 samples at fs and ff, 125 C and at ss and fs, -40 C, on the
  two-column bench (schematic columns with the extracted line loads).
* **setup_hold runs of bf5c08e**. ``signoff sim signoff/rhovell.toml
  setup_hold`` at ss, 0.75 V, -40 C and ff, 1.32 V, 125 C, on input latches,
  control, decoder and one schematic column, pins driven by kit buffers.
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
CLK rise. In CI 2cb7502 it completed with no fail on the extracted core at
tt, 1.2 V (DONE at 8.225 us). Its critical paths, simulated with the kit's
cells and their routed loads, keep 5.64 ns of slack at ss, -40 C, 0.70 V,
the tester's lowest supply, and its own minimum supply there is 0.66 V
(design notes).

Timing
------

.. list-table:: Timing at 20 MHz (CI 2cb7502, extracted core for access and Q hold, schematic column for the write window; setup_hold runs of bf5c08e, schematic column, for setup and hold)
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
     - 9.69 ns worst
     - 0.75 V, ss, -40 C. Q's last crossing before CLK fall, worst read of
       the checkerboard. Limit 20 ns.
   * - Read access at 0.70 V
     - 15.95 ns worst of the runs that ended
     - ss, -40 C, code 3, below the specified range. The tt and ff runs
       stopped in the solver.
   * - Q hold after the next CLK rise
     - 0.35 ns least
     - ff, 1.32 V, 125 C. Q's first crossing of VDD/2 after any CLK rise.
   * - Write window, CLK rise to VDDC restored
     - 15.06 ns worst (CI 2cb7502)
     - 0.75 V, ss, -40 C, 9.94 ns before CLK fall. The project requires
       at least 5 ns before CLK fall.
   * - Write window at 0.70 V
     - 21.88 ns worst (CI 2cb7502)
     - ss, -40 C, only 3.12 ns before CLK fall.

The input latches close shortly after CLK rise, because their enable follows
CLK through four inverters. An input may therefore change up to 0.06 ns after
CLK rise at ff and 0.50 ns at ss, but it must then stay stable for 1.20 ns at
ss (0.13 ns at ff). Launch the inputs on CLK fall, as the self-test does,
which leaves about 25 ns on each side. A driver that launches on CLK rise
needs a clock-to-output delay above 1.2 ns at ss, 0.75 V, -40 C. Each input's
edge was bisected against CLK rise in 62.5 ps steps, so each figure lies at
most 62.5 ps on the safe side of the failing point. The figures come from a
schematic column with seven input latches, nominal devices and code 3. tt,
sf and fs were not run.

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
extracted core (tt at 0.70 V and 1.32 V, ff at 0.70 V). The design notes
give the cause of each stop. At ss, 0.70 V no code meets the model's rule,
and the run takes code 3.

.. list-table:: Read access in ns (CI 2cb7502, extracted core, the model's code: 1 at sf below 1.32 V, 3 at ss at 0.70 V, 0 elsewhere)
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
     - stopped
     - 4.382
     - 0.982
     - stopped
   * - ss
     - -40 C
     - 15.951
     - 9.691
     -
     - 0.949
   * - sf
     - -40 C
     - 9.248
     - 5.858
     -
     - 0.777
   * - fs
     - 125 C
     - 4.139
     - 3.326
     -
     - 0.872
   * - ff
     - 125 C
     - stopped
     - 2.291
     -
     - 0.706

Q holds the previous read's data for a short time after the next CLK rise,
before it moves toward the precharged value. The figures below are the
earliest crossing of VDD/2 by any Q bit after any CLK rise of the same runs,
taken from their waveforms by ``make plots``.

.. list-table:: Q hold after the next CLK rise in ns (CI 2cb7502, extracted core, the model's code: 1 at sf below 1.32 V, 3 at ss at 0.70 V, 0 elsewhere)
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
     -
     - 2.074
     - 0.497
     -
   * - ss
     - -40 C
     - 6.625
     - 4.214
     -
     - 0.471
   * - sf
     - -40 C
     - 3.561
     - 2.430
     -
     - 0.379
   * - fs
     - 125 C
     - 2.088
     - 1.674
     -
     - 0.435
   * - ff
     - 125 C
     -
     - 1.099
     -
     - 0.354

.. image:: rhovell_access.png
   :alt: Read access against VDD at each corner

Write and hold margins
~~~~~~~~~~~~~~~~~~~~~~

The write margin is the highest bitline level at which a cell still writes
and then holds the new value after VDDC is restored, in one column with the
real assist, control, word-line driver and write driver. The hold static
noise margin is the side of the largest square in the smaller lobe of the
butterfly, at VDDC = VDD.

.. list-table:: Margins (CI 2cb7502, schematic, 64 fixed-seed mismatch samples each)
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
     - 157.6 mV
     - 13.5 mV
     - 103.8 mV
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
the two-column bench (half-select runs of 2f9c7cf, code 3, 0.75 V) no such cell
flipped:

* at all five corners at -40 C, 27 C and 125 C, without mismatch (smallest
  held differential 476.5 mV, fs, -40 C, all-0 column),
* with 32 fixed-seed mismatch samples at fs and ff, 125 C (502.6 mV least),
  and at ss and fs, -40 C, where the droop is deepest (447.0 mV least, fs).

With the clock held high for 10 us after a write, at all five corners and
three temperatures, the headers come back on and stay on (CI 2cb7502, one
schematic column). The value that does not discharge the read bitline was
read correctly under 15 discharging neighbours at ff, 1.32 V, 125 C.

Write window slack
~~~~~~~~~~~~~~~~~~

.. list-table:: CLK fall minus the time VDDC is restored, worst of -40, 27 and 125 C, in ns (CI 2cb7502, schematic columns with the extracted HDR and PDP wire, code 3)
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - 0.75 V
     - 0.70 V
   * - tt
     - 15.54 (-40 C)
     - 12.55 (-40 C)
   * - ss
     - 9.94 (-40 C)
     - 3.12 (-40 C)
   * - sf
     - 15.16 (-40 C)
     - 11.84 (-40 C)
   * - fs
     - 15.55 (-40 C)
     - 12.51 (-40 C)
   * - ff
     - 18.54 (125 C)
     - 17.11 (-40 C)

Power
~~~~~

.. list-table:: Power at tt, 1.2 V, 27 C (power bench on c3c7c3d, extracted core)
   :header-rows: 1
   :widths: 34 16 16 14 20

   * - Parameter
     - Code 0
     - Code 3
     - Limit
     - Condition
   * - Energy drawn from VDD per read
     - 1.546 pJ
     - 1.546 pJ
     - 2 pJ
     - reads of the all-discharge word
   * - Standby current
     - 21.30 nA
     - 21.26 nA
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

.. list-table:: VDDC droop in % of VDD, all-1 to all-0 column (droop runs of the coupled assist on 0cfd6ce, schematic columns with the extracted line loads)
   :header-rows: 1
   :widths: 20 40 40

   * - Code
     - ss, -40 C, 0.75 V
     - ff, -40 C, 1.32 V
   * - 0
     - -0.3
     - -0.4 to -0.5
   * - 1
     - 9.6 to 10.1
     - 8.8 to 9.5
   * - 2
     - 19.5 to 20.5
     - 18.1 to 19.4
   * - 3
     - 29.5 to 31.0
     - 27.4 to 29.3

These two points are the deepest and the shallowest that the single droop
runs found. The other corners and temperatures, run on earlier trees of the
same design (3.7 um unit capacitors, with lighter VDDC wire), gave code 3
droops between 27.9 and 31.8 %, inside the design band of 24 % to 36 %. At
code 0 VDDC rises slightly as HDR turns the headers off. After the window
VDDC rose at most 9.6 mV above VDD in these runs. The droop table of a whole
sign-off run, at every corner and temperature at both supply ends, is still
to come.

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
(code 1) and 0.70 V (code 3), and at sf, 0.66 and 0.65 V (code 2), each at
-40 C and at the code that the model selected there (``make vmin-check`` on
the shmoo of beb2e77, no mismatch, recorded in Model minimum supply against
transistors). 20 mV below each minimum the mechanism that the model names
fails on the schematic column: at ss the write window's slack falls from
6.35 ns at 0.72 V to 3.11 ns at 0.70 V (code 1), and at sf the write margin
from 110.2 to 93.8 mV and the window's slack from 5.99 to 2.30 ns between
0.65 and 0.63 V (code 2). The checkerboard at sf, 0.63 V stopped in the
solver. The checkerboard deck runs at reltol 1e-3 for its run time, which
puts its write up to 1.5 ns late at these supplies, so the window is judged
on the half-select bench.

The model's write margin agrees with the transistors' within 12.34 mV at
0.75 V over codes 0 to 3 at every corner (CI 2cb7502, model bench against the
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
