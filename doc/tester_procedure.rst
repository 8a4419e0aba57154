Tester procedure
================

Every Rhovell die carries its own March C- self-test (rhovell_bist), which
shares VDD with the macro. At wafer test you run the self-test at each write
assist code while you step VDD down, which gives the die's minimum supply at
each code. You then program the smallest code that passes at a supply below
the 0.75 V floor of the specification by a guard band, so that the test is
harder than use at any temperature from -40 to 125 C. A die with no such code
is rejected.

Test pins
---------

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Use at test
   * - VDD, VSS
     - supply
     - The swept supply. It feeds the macro and the self-test alike.
   * - CLK
     - in
     - 20 MHz, 50 % duty cycle, as in use.
   * - RST_N
     - in
     - Asynchronous reset, active low. Release it before the first run.
   * - WA[1:0]
     - in
     - Assist code under test (0 to 3), static for the whole run.
   * - TEST
     - in
     - High to run March C- on the macro. Low clears the status.
   * - DONE
     - out
     - Rises once the last compare is made, on the 163rd CLK fall after TEST
       rises.
   * - FAIL
     - out
     - High from the first read that misses, then held.
   * - FAIL_ADDR[3:0]
     - out
     - Word address of the first miss, held with FAIL.

One self-test run
-----------------

A run is one March C- over the 16 words on a solid background, which is 160
operations: up(w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0), up(r0).
The controller issues one operation a cycle and needs three more cycles to
capture and compare the last read, so DONE rises on the 163rd CLK fall after
TEST rises. To run it:

1. Set VDD and WA, with RST_N high and TEST low.
2. Raise TEST in a CLK high phase.
3. Clock 163 cycles and strobe DONE, FAIL and FAIL_ADDR after the 163rd CLK
   fall.
4. Lower TEST, which clears the status for the next run.

The run passes only when DONE = 1 and FAIL = 0 at the strobe. FAIL = 0 alone
also holds while the test is still running, and a controller that has hung at
a low supply never raises DONE, so a missing DONE counts as a fail. Log
FAIL_ADDR with every failing run. It does not enter the code decision, but it
shows whether one word or the whole array sets the die's minimum supply.

Supply and code sweep
---------------------

For each code from 0 to 3, start at 1.20 V and step VDD down by 10 mV, one
self-test run a step, until a run fails. The die's minimum supply at that code
is the lowest step that passed before the first fail. A code that already
fails at 1.20 V has no minimum supply. Steps below the first fail are not
needed, and the procedure ignores them if you log them.

Record every run as one row of a CSV file with these columns:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Column
     - Content
   * - code
     - WA code of the run, 0 to 3.
   * - vdd_v
     - VDD in V, on the 10 mV grid (1.20, 1.19, ...).
   * - done_cycle
     - The CLK fall after TEST rose on which DONE was first seen high. Leave
       it empty (or write none) when DONE never rose.
   * - fail
     - FAIL at the strobe, 0 or 1.
   * - fail_addr
     - FAIL_ADDR at the strobe, 0 to 15.

A run whose done_cycle is later than 163 is a fail.

Guard band and the code to program
----------------------------------

The minimum supply at test differs from the minimum supply at the coldest or
hottest point of use. The guard band covers that difference and the
resolution of the sweep:

   guard band = worst shift of the minimum supply from the test temperature to
   any temperature from -40 to 125 C, from the model, plus 10 mV

The worst shift is taken over two dice at every corner. The first is the
nominal die, whose minimum supply is the model's programmed minimum at each
temperature. The second is a weak die whose own write sets its minimum supply
at the code's pass line (0.75 V less the guard band) at the test temperature.
Its write driver pulls the bitline down only to the nominal write margin at
the pass line, so it passes the test there and fails one step lower, and its
minimum at -40 C and 125 C is taken from its write alone. This is the die that
the test must screen. At codes 1 to 3 the nominal die's minimum is set by the
self-test's floor or by the write window, which hardly move with
temperature, while a write-limited minimum rises by about 60 mV from 27 C to
-40 C.

The weak die depends on the pass line, and the pass line on the guard band,
so the band is stepped up from the nominal die's in 10 mV steps until it also
covers the weak die at its own pass line. The shift is rounded up to the
10 mV grid. It is never taken as negative, so a test at the worst temperature
still keeps one step of margin. A code whose minimum supply the model does
not give at some temperature, or whose weak die no pass line down to 0.66 V
covers, gets no guard band and is never programmed.

Program the smallest code whose minimum supply is at most 0.75 V minus the
guard band. For example, with a shift of 20 mV the guard band is 30 mV, and a
die with a minimum supply of 0.77 V at code 1 and 0.70 V at code 2 is
programmed to code 2. A die with no code that meets the rule is rejected.

Note that the guard band lowers the supply at which the die must pass, so the
test is harder than use. A pass required only at 0.75 V, or at 0.75 V plus a
margin, would be easier than use at the worst temperature and could program a
code that fails there at 0.75 V.

Running the procedure
---------------------

rhovell/tester.py applies the rule to one die's CSV file. In production, give
it the guard band file that ships, rhovell/guard_band.json, which holds each
code's worst shift for a test at 27 C:

.. code-block:: console

   $ python3 -m rhovell.tester die.csv --guard rhovell/guard_band.json
   tester: shift from rhovell/guard_band.json, in V: {0: 0.06, 1: 0.06, 2: 0.06, 3: 0.06}
   tester: 183 self-test runs read from die.csv
   code 0: minimum supply 0.90 V, must pass at 0.68 V
   code 1: minimum supply 0.77 V, must pass at 0.68 V
   code 2: minimum supply 0.70 V, must pass at 0.68 V
   code 3: minimum supply 0.68 V, must pass at 0.68 V
   PROGRAM: code 3

You can also give one shift in V for every code, for example ``--shift
0.02``, which gives a 30 mV guard band and a pass at 0.72 V.

It exits 0 with ``PROGRAM: code N``, 1 with ``REJECT: no code passes``, and 2
with ``REJECT: no code`` when a file cannot be read as a complete sweep (a
missing code, a skipped or repeated step, a sweep that does not start at
1.20 V, or a field that is not a number in its range) or as a guard band. Such
a die is rejected until it is tested again.

From Python, the same steps are:

.. code-block:: python

   from rhovell import tester

   runs = tester.read_results("die.csv")
   shift = tester.read_guard_band()      # rhovell/guard_band.json
   verdict = tester.program_code(runs, shift)
   verdict.code          # 3, or None for a rejected die
   verdict.minimum_mv    # {0: 900, 1: 770, 2: 700, 3: 680}
   verdict.guard_mv      # {0: 70, 1: 70, 2: 70, 3: 70}

program_code accepts a ``{code: shift}`` map or one shift for every code.

Guard bands from the model
--------------------------

The shifts come from the model. ``make shmoo`` characterises each of the five
corners at every supply that its searches judge, with the model's block
simulations of the schematic column at that supply, and writes
build/shmoo/shmoo.json and the guard band file. For each corner the JSON file
holds each code's programmed minimum supply at -40, 27 and 125 C alone, in
10 mV steps, with the mechanism that sets it, and the weak die's shift at
each pass line from 0.66 to 0.74 V. A programmed minimum is the array's own
raised to 0.66 V, where the sweep ends. The file also holds the array's own
minimums over the three temperatures, which the tester does not use. The
corner of a die is not known at test, so each code's shift is the worst over
the five corners. You can give the JSON file to the command in place of the
guard band file, with the test temperature:

.. code-block:: console

   $ python3 -m rhovell.tester die.csv --shmoo build/shmoo/shmoo.json --test-temperature 27

The weak die's shifts are taken for a test at 27 C only, so the command
refuses the file for any other test temperature.

The model shmoo on commit 4e58b21 (the coupled assist) gives the guard bands
below for a test at 27 C, which rhovell/guard_band.json holds. Every figure in
the table is the model's. At the 0.68 V pass line the weak die sets the
shift at every code, at -40 C: its write needs 0.73 to 0.74 V there when it passes at
0.68 V at 27 C, and it writes at 0.68 V at 125 C. The nominal die's worst
shift is 60 mV at code 0 (sf) and 10 mV at codes 1 to 3 (ss), so code 0
keeps the band it had.

.. list-table:: Guard band from the model shmoo, test at 27 C
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - Worst shift
     - Guard band
     - Must pass at
   * - 0
     - 60 mV (weak die at every corner, nominal die at sf)
     - 70 mV
     - 0.68 V
   * - 1
     - 60 mV (weak die at tt, ss, fs and ff)
     - 70 mV
     - 0.68 V
   * - 2
     - 60 mV (weak die at every corner)
     - 70 mV
     - 0.68 V
   * - 3
     - 60 mV (weak die at every corner)
     - 70 mV
     - 0.68 V

The project row guard_die_writes checks the weak die in transistors at ss
and sf, codes 1 to 3, on one schematic column with the extracted wire loads:
at each code's pass line its write driver's low level is raised to the
highest level that still writes at 27 C, the tester's rule picks the code,
and that code must write at 0.75 V at -40 and 125 C. With the bands above
every such die wrote (``signoff sim``, low levels of 130.16 to 156.72 mV).

At ss the model's programmed minimum at 27 C is 0.71 V, above the 0.68 V
pass line, because the model holds the write window to 5 ns of slack. The
self-test sees only whether each write and read ended right. At ss, 27 C,
0.68 V and code 1 the half-select bench (two schematic columns with the
macro's control and decoder, ``signoff sim``, no mismatch) wrote and read
without error with 2.40 ns of window slack, so an ss die is expected to pass
at 0.68 V on its own self-test. No checkerboard was run there.
