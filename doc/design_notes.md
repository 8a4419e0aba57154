# Design notes

Each entry is a design failure seen in simulation, with its cause and the fix.
Figures come from schematic runs of one column (ctrl, assist, write driver and
16 cells, with lumped loads for the other 15 columns on the shared lines)
outside the sign-off benches, unless stated.

## Droop pulse ran away at slow corners

The first timer detected the end of the droop with an inverter on the timer
node, then a NOR2 and a two-inverter buffer to PDP (80 fF of leg gates). At
tt, 1.2 V the loop took 0.5 ns against a 0.4 ns trip time, the timer node
reached ground before PDP fell, and code 3 drooped VDDC by 75 %. At ss,
-40 C, 0.75 V the loop took 2.3 ns and VDDC fell to 0.05 V.

Cause: once the timer node is near ground it stops tracking the legs, which
go on pulling VDDC down for the rest of the loop delay. At 0.75 V every gate
of the loop switches with both devices near threshold, so the loop is long.

Fix: the timer node drives the NAND2 that makes PDP directly (a two-gate
loop, with a wide pMOS on the timer input to raise its trip), the legs and the
timer copy use W/L = 0.15/0.60 um to lengthen the pulse against the loop, and
the PDP load dropped to about 40 fF.

## Droop at code 3 still above the band at ss, -40 C

After that fix, code 3 droops VDDC by 25 % (tt, 1.2 V), 23 % (ff, 1.32 V,
125 C), 33 % (fs, 0.75 V, 125 C) and 30 % (sf, 0.75 V, -40 C), inside the
24 to 36 % band of the plan, but by 44.5 % at ss, 0.75 V, -40 C. Code 1 gives
7.5 % at tt and 14.5 % at ss.

Cause: at ss, -40 C and 0.75 V the threshold is about 0.55 V, so the timer
node must fall to about 0.05 V before the NAND2 turns PDP off. The timer's
charge is then nearly its whole C_t times VDD, where at tt it stops near a
quarter of VDD.

Status: open. The model selects the code per corner, so a larger step at ss
means a lower code there. The band is to be shown by the model bench's droop
figures (pending). A detector that trips at a fixed share of VDD near
threshold needs a reference, which this first cut does not have.

## Input latch output fall near its limit

The first input latch drove Q with a 0.50 um nMOS and a 1.00 um pMOS. Into
15 fF, Q fell in 0.96 ns at ss, 0.75 V, -40 C against a 1 ns budget. The
driver is now 0.70/1.20 um, and Q falls in 0.76 ns there.

## Word-line fall slow at ss

With 0.30 um pMOS in the gating NAND2 and a 0.80 um nMOS in the driver, WWE
to WWL fall took 1.42 ns at ss, 0.75 V, -40 C and the edge took 0.80 ns,
because the weak NAND2 pull-up was slow to charge the driver's gate. The NAND2
pMOS is now 0.60 um and the driver nMOS 1.00 um, giving 0.99 ns and 0.56 ns.

## Headers turned off again with the clock held high

With CLK held high after a write at sf, 0.75 V, 125 C, the droop timer node
(TN), left floating near 0.2 V after the pulse, was recharged by the off reset
pMOS in about 2.4 us. The TDONE inverter flipped back, the word-line window
restarted, the headers turned off and stayed off, and VDDC floated down to
0.43 V within 10 us (half_select bench, case with CLK held high).

Cause: nothing held TN low once the pulse had ended.

Fix: an nMOS keeper (0.15/1.00 um) gated by TD1 holds TN low from the end of
the word-line window until CLK falls. It never adds to the timed charge, so
the droop is unchanged (tt code 3: 25.4 % before, 25.4 % after). The project
row stop_high_headers now holds the case at every corner, and the planted
fault ctrl_timer_keeper_missing removes the keeper again.

## Checkerboard bench stops in the solver at one corner

The trimmed_array bench stops with 'timestep too small' at sf, 0.75 V, -40 C
with KLU (in the bench's clock buffer, 1.03 us into the run), and at
tt, 0.75 V with the sparse solver (on CLK, 12 ns into the run). The macro
itself works at sf, 0.75 V: the sparse-solver run gave 0 bit errors and a
5.13 ns access. The cause is not found yet. The cells start from the
operating point, which may leave some of them near their metastable point,
and setting their states with .ic is the next thing to try. The bench keeps
KLU, and array_0v75 and read_access are pending on the sf run.
