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
