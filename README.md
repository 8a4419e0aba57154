# Rhovell

Rhovell is a 16-word by 16-bit 8T SRAM macro for a low-power microcontroller on
IHP SG13G2, built from sg13_lv_nmos and sg13_lv_pmos alone. It writes and reads
from 0.75 V to 1.32 V and from -40 C to 125 C at 20 MHz. A write assist droops
each column's cell supply by a 2-bit code, so that slow dice still write at
0.75 V, and a March C- self-test lets a tester find each die's minimum supply
and the code to program. The circuit is hand-written SPICE, the self-test is
SystemVerilog, and every figure below comes from ngspice on the kit's models.

## Block diagram

```
            A[3:0] CEN WEN  CLK          WA[1:0]   D[15:0]
              |     |   |    |              |         |
        +-----v-----v---v----v---+          |    +----v--------------+
        | input latches (22)     |          |    | write drivers x16 |--WBL/WBLB--+
        | rhovell_ctrl: phases,  |--WDE-----+--->|                   |            |
        | write window, droop    |--HDR/PDP----->| column assist x16 |--VDDC------+
        | timer                  |               +-------------------+            |
        +---+---------------+----+                                                v
            | A latched     | WWE, RPH     WWL[15:0]  +------------------------------+
        +---v-------------+ |  +-------------------->|     bitcell array 16 x 16    |
        | NAND-NOR rowdec |-+  |   RWL[15:0]          |  8T: 6T write core and a     |
        | and WL drivers  |----+--------------------->|  two-device read stack       |
        +-----------------+                          +--------------+---------------+
                                                                    | RBL[15:0]
                                  PRE_N, RPH  +---------------------v---------------+
                                 ------------>| rdpath x16: precharge, half-keeper, |--> Q[15:0]
                                              | high-trip sense, output latch       |
                                              +-------------------------------------+
```

## Results

Every figure is from a schematic simulation (no layout is drawn yet), at the
code 3 that the benches use until the model selects one. A row of the
specification that is not met, or whose bench or part does not exist yet, is
listed in `signoff/pending` with its reason.

RESULTS_TABLE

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
make demo    # the checkerboard bench at typical, 1.2 V: bit errors, access time, code
make test    # generated files, Python tests, then signoff run on every configuration
```

`make test` is what CI runs (`.ci/run`). It prints `signoff/pending` before the
sign-off runs.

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
lines, and the legs selected by WA pull VDDC down for the width of a pulse that
a copy of one leg times on a MIM capacitor. The word line then rises, falls
again, the drivers release the bit lines, and the headers restore VDDC, in that
order.

## Self-test

`rtl/rhovell_bist.sv` runs March C- over the 16 words on a solid background
(160 operations) while TEST is high. Its outputs launch on CLK fall. A read's Q
is captured at the CLK fall of its own cycle and compared one cycle later.
FAIL and FAIL_ADDR hold the first miss, and DONE rises at the end. Only
DONE = 1 with FAIL = 0 is a pass. The status clears while TEST is low, so you
must read it before you release TEST.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file; rhovell_core, rhovell_macro and rhovell_rowdec are generated by scripts/gen_levels.py |
| benches/ | ngspice decks and their measurement scripts |
| rtl/, tb/ | the self-test and its testbenches |
| flow/bist/ | the stock-flow configuration of the self-test |
| rhovell/ | the Python measurements that the benches use |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | Python tests, and the planted faults under tests/faults |

## Run time

RUN_TIME
