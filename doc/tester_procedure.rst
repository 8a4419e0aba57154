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

The shift is rounded up to the 10 mV grid. It is never taken as negative, so a
test at the worst temperature still keeps one step of margin. A code whose
minimum supply the model does not give at some temperature gets no guard band
and is never programmed.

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

rhovell/tester.py applies the rule to one die's CSV file. Give it the shift
from the model in V:

.. code-block:: console

   $ python3 -m rhovell.tester die.csv --shift 0.02
   tester: 183 self-test runs read from die.csv
   code 0: minimum supply 0.90 V, must pass at 0.72 V
   code 1: minimum supply 0.77 V, must pass at 0.72 V
   code 2: minimum supply 0.70 V, must pass at 0.72 V
   code 3: minimum supply 0.68 V, must pass at 0.72 V
   PROGRAM: code 2

It exits 0 with ``PROGRAM: code N``, 1 with ``REJECT: no code passes``, and 2
with ``REJECT: no code`` when the file cannot be read as a complete sweep (a
missing code, a skipped or repeated step, a sweep that does not start at
1.20 V, or a field that is not a number in its range). Such a die is rejected
until it is tested again.

From Python, the same steps are:

.. code-block:: python

   from rhovell import tester

   runs = tester.read_results("die.csv")
   shift = tester.temperature_shift(shmoo_by_temperature, test_temperature=27)
   verdict = tester.program_code(runs, shift)
   verdict.code          # 2, or None for a rejected die
   verdict.minimum_mv    # {0: 900, 1: 770, 2: 700, 3: 680}
   verdict.guard_mv      # {0: 30, 1: 30, 2: 30, 3: 30}

temperature_shift takes the model's minimum supply of each code in V at each
temperature, as ``{temperature: {code: vmin}}``, with -40 C, 125 C and the
test temperature among them. It returns the worst shift of each code.
program_code accepts that map or one shift for every code.

The map comes from the model. ``make shmoo`` characterises each of the five
corners at every supply that its search judges, with the model's block
simulations of the schematic column at that supply, and writes
build/shmoo/shmoo.json. It holds each corner's minimum supply of each code at
-40, 27 and 125 C alone, in 10 mV steps, and the mechanism that sets it. These
are programmed minimums: the array's own minimum raised to 0.66 V, where the
sweep ends, so they are what the sweep can find. The file also holds the
array's own minimums over the three temperatures, which the tester does not
use. The
corner of a die is not known at test, so the tester takes each code's worst
shift over the five corners. Give the file to the command in place of
``--shift``, with the test temperature:

.. code-block:: console

   $ python3 -m rhovell.tester die.csv --shmoo build/shmoo/shmoo.json --test-temperature 27

The model shmoo on commit 0f73489 (the coupled assist) gives the guard bands
below for a test at 27 C. Every figure in the table is the model's. The
worst shift of code 0 comes from sf and of codes 1 to 3 from ss, each at
-40 C. Code 3 now has a minimum supply at every corner and temperature, so
program_code may program it from this map (see the datasheet's Minimum
supply section).

.. list-table:: Guard band from the model shmoo, test at 27 C
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - Worst shift
     - Guard band
     - Must pass at
   * - 0
     - 60 mV (sf)
     - 70 mV
     - 0.68 V
   * - 1
     - 10 mV (ss)
     - 20 mV
     - 0.73 V
   * - 2
     - 10 mV (ss)
     - 20 mV
     - 0.73 V
   * - 3
     - 10 mV (ss)
     - 20 mV
     - 0.73 V
