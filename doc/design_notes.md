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

## Droop at code 3 outside the band

The droop bench (benches/droop.sp, one write on two columns, one holding all
0 and one all 1) measures VDD minus VDDC at the end of the write window. At
code 3 it gives 20.9 % (sf, 125 C, 1.32 V, all 1) to 39.7 % (fs, -40 C,
0.75 V, all 0) over every corner and -40, 27 and 125 C at both supply ends,
against the plan's 24 to 36 % (`signoff sim signoff/rhovell.toml droop`, 30
runs, schematic). The low side misses at 10 of the 30 points, mostly at
1.32 V, and the high side at fs, -40 C, 0.75 V. The all-1 column droops
about 8 % less than the all-0 one, because the read pull-down's gate adds to
the cells' charge on Q. With the extracted core's wire loads on the column
(14 fF more on VDDC, 11 fF more on HDR), the last whole CI run gave 19.9 %
(sf, 125 C, 1.32 V) to 37.3 % (fs, -40 C, 0.75 V), with the low side missed
at 15 of the 30 points.

The 44.5 % that an earlier one-column run gave at ss, -40 C, 0.75 V was not
reproduced. The droop bench gives 36.0 % (all 0) and 33.4 % (all 1) there,
in line with the 34.3 % of the first sign-off run's half_select waveforms.
A PDP load of 80 fF in place of 37 fF (38.0 %), typical capacitors and
resistors (36.7 %), a write-driver source between -0.3 and 0.16 V (35.9 to
36.1 %) and the minimum of VDDC in place of its value at the window's end
(0.5 points deeper) were each tried there, and none comes near 44.5 %. The
deck of that run was never kept, so its cause is unknown.

Cause: the droop timer ends the pulse when its node TN trips the NAND2 that
makes PDP. That trip moves with the p/n skew, the supply and the
temperature. TN reaches about 0.05 VDD before PDP falls at fs, -40 C,
0.75 V, where the copy leg is already in its linear region and the pulse
stretches, and only 0.375 VDD at sf, 125 C, 1.32 V.

Attempts, each a code-3 run of the droop bench on copies of the run folders:

1. The NAND2's pMOS on TN cut to 0.30 um: the loop tail returned, 54.8 % at
   fs, -40 C.
2. The same pMOS at 0.15 um: 56.2 %.
3. A pseudo-nMOS detector on TN (a weak pMOS gated by the assist start and a
   1.2 um nMOS on TN) into a NOR2 that makes PDP. The supply and temperature
   trends went, but the process spread stayed (15.6 to 27.3 %). At ss,
   -40 C, 0.75 V TN stopped 0.30 V above the TDONE inverter's trip, so the
   word line never rose.
4. The same with TDONE taken from the detector: no hang, 15.6 to 28.2 %.
5. Attempt 4 with a pMOS from VDD to TN gated by TDONE (0.15/2.0 and
   0.15/1.0 um): about 17 % more droop everywhere (18.3 to 33.2 %), with the
   same spread.

Status: closed by the coupled droop of the next entry. Before it, the
band's rows droop_code3_low and droop_code3_high were on the pending list. The band allows a ratio of 1.5 between the deepest and the
shallowest droop, and every detector that trips on a device threshold gave
about 1.8. A detector whose trip does not follow the threshold, for example
a comparator against a fraction of VDD set by a capacitor ratio, is an
architecture change and needs its own review. The circuit keeps the NAND2
detector. The misses are on the safe side for the binding rows: the
shallowest droops are at 1.32 V, where the write margin is widest, and the
deepest at fs, -40 C, where the hold margin is widest.

## Droop set by a ratio of capacitors

The legs and the timer gave way to a coupled droop. The header turns off,
VDDC floats, and NAND(PDP, WA[i]) takes the selected K nodes from VDD to
VSS. Each K is the bottom plate of kit MIM capacitors whose top plate is
VDDC (one unit for WA[0], two for WA[1]), so VDDC falls by
VDD * C_sel / C_total, where C_total is all of VDDC's capacitance. The K
drivers set only how fast K moves, and every K is driven at every moment.

Sizing: PDP now carries 10.3 fF a column (charge into PDP over a full swing
at tt, 1.2 V, one rhovell_assist alone), so the column decks load it with
196 fF (14 more columns) or 206 fF (15), wire included. With 3.5 um unit
capacitors (18.9 fF) code 3 drooped 25.7 % (ff, -40 C, 1.32 V, all 1) to
29.2 % (ss, -40 C, 0.75 V, all 0) in single droop runs (`signoff sim
signoff/rhovell.toml droop --corner C --at vdd=V --at temp=T`, schematic,
at tt and ss, sf, fs and ff points), which puts C_total near 206 fF. The unit
went to 3.7 um (21.1 fF), and the same runs gave 27.9 % (ff, -40 C,
1.32 V, all 1) to 31.8 % (ss, -40 C, 0.70 V, all 0).

Edges: PDP stays four gates after X. Taken two gates earlier, PDP crossed
half supply only 60 ps after HDR at ff, -40 C, 1.32 V, with the header
still partly on. WWL's start chain off XS has two inverters of L = 1.0 um.
With 0.8 um, K reached 10 % of VDD 0.16 ns after WWL0 crossed half supply
at ss, -40 C, 0.70 V.

The window at ss, -40 C, code 3, from a copy of the droop bench's code-3
run that saves the control's nodes (times after t = 0 in ns, half-supply
crossings unless stated, working tree of cb9b6ed):

| Event | 0.75 V | 0.70 V |
|---|---|---|
| CLK rises | 2.44 | 2.63 |
| HDR rises, headers off | 5.76 | 7.91 |
| PDP rises | 6.82 | 9.60 |
| K1 falls from 90 % to 10 % of VDD | 7.68 to 8.66 | 11.00 to 12.50 |
| WWL0 rises | 9.37 | 13.11 |
| WDE falls | 12.98 | 17.49 |
| WWL0 falls | 13.33 | 18.30 |
| PDP falls | 14.72 | 20.09 |
| WBL of the written 0 rises, bitlines released | 15.04 | 20.81 |
| K1 rises from 10 % to 90 % of VDD | 15.83 to 16.99 | 21.97 to 23.71 |
| HDR falls, headers on | 18.31 | 24.41 |
| CLK falls | 27.45 | 27.62 |

WDE falls before WWL0 at the control, but the written bitline rises only
1.7 ns (0.75 V) and 2.5 ns (0.70 V) after WWL0 has fallen, so the write still
ends in the order of the design review's F4. The headers return 1.3 and
0.7 ns after K has passed 90 %. VDDC floats for 12.6 ns at 0.75 V and 16.5 ns
at 0.70 V, against 23 ns of high phase, and rose at most 9.6 mV above VDD
after the window in these runs. The half-select bench at the same corner
and 0.75 V (no mismatch) gave 9.126 ns of write-window slack, VDDC back
within 0.157 ns of the headers' return, and 512.5 mV of least held
differential.

The planted fault ctrl_restore_stage_missing drops one stage of the restore
delay line, so the headers stay on through the droop and turn off when the
window ends. With the clock held high it gave hold_headers_off = 1 at tt,
27 C, 0.75 V (stop_high on a patched copy), where the product gives 0. A
first choice, the start chain driven from PDP, closed a loop that repeats
the window while the clock is held high. That run had not finished after
10 minutes, against 27 s for the product at fs, 125 C, so it was not taken
for a row that CI runs at fifteen points.

## Column foot redrawn for the coupling capacitors

The column foot now holds the two NAND2 K drivers, the header and the RBL
precharge, and the three 3.7 um coupling MIM capacitors sit over it on two
Metal5 bottom plates (K0, and K1 for the pair) under one TopMetal1 plate on
VDDC. K0 and K1 reach their plates through via stacks clear of the Metal3
bitline tracks, and Metal4 strips on VSS under the plates shield RBL, WBL
and WBLB, which brought K1 to WBL0 under 0.1 fF. The foot grew from 7.60 to
16.50 um and the core to 90.27 x 58.37 um.

The kit's 3.7 um cmim draws its TopMetal1 3.78 um wide, which leaves
1.62 um between columns at the 5.40 um pitch, under the 1.64 um of TM1.b, so
the capacitors sit at a 5.43 um pitch about the core's centre, up to
0.23 um off their columns.

The extraction of the drawn core (`make layout`, then `signoff run
signoff/rhovell_core.toml` on 88420ff: DRC 0, LVS match of 2272 devices,
core_column_errors 0 at tt, ss and ff, core_header_narrow caught) gives:

| Net, column 0 | C (fF) | Parts |
|---|---|---|
| VDDC, all | 190.6 | reservoir 97.3, coupling 63.4, wire 17.4, devices about 12.5 |
| K0 | 29.1 | capacitor 21.1, wire 6.3 |
| K1 | 54.6 | capacitors 42.3, wire 9.8 |
| PDP wire | 38.4 | (51.3 with the old second PDP line) |
| HDR wire | 27.9 | |
| WWL0 wire | 33.3 | |

VDDC's figure is a small-signal AC reading at 1 MHz, tt, of the flattened
extracted core with K held at VDD, and its wire part is the sum of the
extracted capacitors on the net. On it alone the ratio C_sel / C_total gives
11.4, 22.8 and 34.2 % at codes 1 to 3 (counting the 0.5 and 1.3 fF of wire
from K0 and K1 to VDDC), against about 30 % in the droop bench at code 3.
The difference was not split up here. A likely part is each cell's high
storage node, which follows VDDC down through its on pull-up in a large swing
and so adds its own capacitance. The rows judge the droop bench, not this
ratio. The column decks now take the
extracted wire (VDDC 17.4 fF, PDP 38.4 fF, WBL 11 fF, WBLB 14.5 fF, RBL
11 fF).

## Write window at 0.70 V, ss, -40 C

half_select prints the slack from the headers' return to CLK fall. At 0.75 V
the worst is 10.05 ns (ss, -40 C, schematic with the extracted core's wire
loads). At 0.70 V it is 3.27 ns at ss, -40 C (last whole CI run), because
the headers return about 22 ns after CLK rise there, 1.47 times the 0.75 V figure where the review
had expected 1.14 to 1.25. The 0.70 V row is a stretch row, so this is
recorded and not mended: the window's long-L delay stages slow down faster
than the clock period allows near threshold.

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
row stop_high_headers now holds the case at every corner. The timer and
its keeper went with the coupled droop, whose window is a feed-forward delay
line from XS with no dynamic node, and the row's planted fault is now
ctrl_restore_stage_missing (see 'Droop set by a ratio of capacitors').

## Checkerboard bench stops in the solver at one corner

The trimmed_array bench stopped with 'timestep too small' at sf, 0.75 V,
-40 C with KLU (in the bench's clock buffer, 1.03 us into the run), and at
tt, 0.75 V with the sparse solver (on CLK, 12 ns into the run).

Cause: the cells and latches started from the operating point, which left
some of them near their metastable point.

Fix: scripts/gen_stimulus.py sets both storage nodes of every cell and the
X and Y nodes of every input and output latch with .ic, in the state that the
first cycles expect, and each run prints five of those nodes at time zero.
With KLU the bench then ran through at sf, 0.75 V (0 bit errors, 5.11 ns),
tt, 0.75 V (3.81 ns) and tt, 0.70 V (5.17 ns) on the schematic core
(`signoff sim signoff/rhovell.toml trimmed_array`, no mismatch).

## Macro benches stop in the solver on the extracted core

With the extracted core in place of the schematic, KLU stopped with
'timestep too small' in trimmed_array at tt, 1.2 V (702 ns, in the bench's
clock buffer), ss, 0.75 V (413 ns, on D0) and ff, 1.32 V (302 ns, on D2), and
in march at tt, 1.2 V (1.803 us). With gmin raised to 1e-11 the checkerboard
went further and stopped at 1.85 us (tt) and 1.96 us (ss), and the march
stopped at the same 1.803 us. The sparse solver stopped at the same 702 ns
as KLU at tt, 1.2 V. With reltol at 1e-4, as in the power and column benches,
the checkerboard at tt, 1.2 V ran past that point but had not finished after
its 30 minutes. Looser charge tolerances and the trapezoidal
method had already failed on the schematic core. power ran through on the
extracted core (1.84 pJ a read, 21.1 nA standby) at its reltol of 1e-4.
The extracted netlist has no floating node, no zero or negative capacitor and
no device without junction areas, so the cause is not found.

With the extracted core's flat node names in the stimulus
generator (CELL_NODE = "{macro}.xcore.xb{row}_{column}_{side}"), so that
every cell's .ic lands on its storage nodes, the checkerboard ran through on
the extracted core at ff, 1.32 V (0 bit errors, 0.869 ns, 935 s), tt, 1.2 V
(0 errors, 1.198 ns) and ss, 0.75 V (0 errors, 12.05 ns)
(`signoff sim signoff/rhovell.toml trimmed_array`, no mismatch). These three
runs still carried the extraction's wire figures at the core's lines as well,
so their line loads were counted twice, and power gave 2.25 pJ a read that
way. Those capacitors are now gone from gen_levels.py, every macro bench
simulates the extracted core alone, and power then gave 1.84 pJ a read and
21.1 nA at tt.

The whole CI run on fbe3f2f, with the extracted core alone, stopped again:
'timestep too small' in 5 of the 16 checkerboard runs (fs 0.75 V at 507 ns,
ff 0.75 V at 905 ns, ff 0.70 V at 806 ns, tt 1.32 V at 302 ns and fs 1.32 V
at 2.00 us) and in the march at 1.803 us, the same point as before. The
other 11 checkerboard runs gave 0 bit errors (ss, 0.75 V: 9.64 ns at the
model's code 0). Every run that had the line figures counted twice went
through, so the stops follow the small capacitance to ground of the
extracted core's lines (much of their wire is coupling to the next line).

Status: closed. The checkerboard stops at code 0 came from the floating leg
node, and the march stop at 1.803 us came 2.8 ns after CLK rise in a write
that followed a read, 2 ns after the glitch that the input latches made
there (both in the sections below). With both mended the march ran through,
and every macro bench simulates the extracted core alone.

## Layout rule faults in the first drawn core

The first drawn core failed these rules of the kit's deck, and each was
mended in layout/core.py:

- NBL.a: an ntap1 with l = 0.3 um gives an nBuLay only 0.78 um tall. The
  taps are now 1 um wide and 0.55 um long.
- NBL.b: the column foot's n-well is over 3 um tall, so the deck derives its
  own nBuLay 0.16 um from the tap's. The foot's edge now sits where the two
  overlap and merge.
- Act.d and pSD.k: the substrate tap was below the minimum areas. It is now
  0.42 x 0.48 um.
- pSD.j: pSD must stay 0.3 um from every nMOS gate. That moved the
  substrate tap into the gap between PG1 and the next cell, and the foot's
  leg row lower.
- pSD.b: mirrored rows left the pull-ups' pSD 0.25 um apart. One pSD box now
  spans the shared rail.
- M1.b, Gat.b and M1.d: notches in metal and poly at the joints, and a small
  Metal1 area on the read stack's middle contact, were filled or widened.

## Word lines heavier than estimated

The drawn core has 32.6 to 33.3 fF of wire on each WWL and 26.4 to 27.1 fF on
each RWL (`signoff extract signoff/rhovell_core.toml rhovell_core`), against
the 8 fF of the schematic estimate. About half of a WWL's figure is coupling
to the RWL of the same row, whose Metal2 line runs 0.26 um away. The column
lines came out near the estimate (WBL 9.5 fF, WBLB up to 12.5 fF, RBL up to
13.3 fF, VDDC 13.7 fF beside its MIM). The column benches now carry these
loads. With them the write margin at ss, -40 C, 0.75 V, code 3 moved from
163.5 to 155.3 mV and the write window slack there from 10.07 to 10.05 ns
(`signoff sim signoff/rhovell.toml wm` and `half_select`, no mismatch).

## Read energy above 1.8 pJ on the extracted core

The power bench gave 1.84 pJ a read on the extracted core, against 1.62 pJ on
the schematic with the first estimated wire loads (`signoff sim
signoff/rhovell.toml power --corner tt`). A copy of that run's deck was run by
hand in ngspice with each block of rhovell_macro on its own supply source, and
the read paths split further by device group. The charge of the five reads
(2.1 to 2.35 us) over five, at tt, 1.2 V, 27 C, reading the all-discharge word
that the write left in row 0:

| supply branch | pJ a read |
|---|---|
| core: RBL precharge, headers, wells | 0.582 |
| control: clock, latch enable, RPH, PRE_N | 0.390 |
| read paths: Q drivers | 0.364 |
| read paths: output latch and RPH inverter | 0.172 |
| read paths: sense inverter and half-keeper | 0.103 |
| write drivers | 0.114 |
| row decoder | 0.079 |
| input latches | 0.038 |
| sum | 1.842 |

Cause: the Q drivers draw 22.7 fJ a bit a read, one full charge of Q and its
load, although the word does not change. The output latch opens at RPH rise
while SO still shows the precharged RBL, so Q falls to the precharged value
and rises again once the RBL has discharged. The RBL precharge, the next
largest share, is the full swing of 16 RBLs of about 20 fF each.

Attempt: the output latches were opened on a delayed read phase (RPHD) that a
replica of one column's read makes in rhovell_ctrl: a replica word-line
driver loaded like one RWL, the cell's read stack with its RPD gate at VDD
discharging a 40 fF MIM (about twice one RBL), and copies of the column's
high-trip sense and half-keeper, with RPHD closing from CK as RPH does. On the
extracted core it gave 1.60 pJ a read, and Q stayed above 0.999 VDD through
the repeated reads, where the unchanged design dropped it to -0.014 V. The
worst read access at ss, 0.75 V became 15.25 ns, against 9.76 ns for the
unchanged design with the extraction's wire loads, and trimmed_array at ff,
1.32 V stopped in the solver (the same stop as in the section above), so the
change could not be shown at every corner. It is not taken: the read_energy
row (at most 2 pJ) holds, and the cut waits for a replica timing that costs
less access time and for a solver setting that runs the extracted core.

## Larger time steps in the checkerboard

The checkerboard's `tran 1n` sets ngspice's largest step to 1 ns, and a run
takes about 7,700 time points. On the extracted core at ff, 1.32 V a largest
step of 10 ns took 7,675 points, 37,699 iterations and 788 s against 935 s,
a saving of 16 %. A largest step of 5 ns stopped with 'timestep too small'
on the address buffer's output at 202 ns. A setting that stops at one value
and runs at a larger one is not safe to take, so the bench keeps its 1 ns.

## Write margin model read high with one storage node

The first model integrated the write race on the storage node alone
(C_Q dV/dt = I_PU - I_PG, trip at the static inverter threshold). At ss,
-40 C, 0.75 V it gave 52, 101, 149 and 170 mV at codes 0 to 3 against the
wm deck's 110, 147, 155 and 155 mV, a gap of 58.4 mV (`signoff sim
signoff/rhovell.toml model --corner ss`, no mismatch).

Cause: QB rises while Q falls, the bitline sits on the driver's 1 um
pull-down, and the word line couples onto both nodes. A single node with a
fixed trip misses all three.

Fix: the model integrates Q, QB and WBL together with the Q-QB Miller
capacitance and the word-line coupling, each taken from the kit's DC tables
or an AC run on the netlist's devices. The write passes when Q is below QB
once the cell has settled. The gap became 10.4 mV at ss and 22.5 mV at tt.
The form was changed after the ss and tt comparisons had been seen, although
no parameter was fitted to them.

The hot corners still read high: at 125 C the model gave 381.7 mV at code 3
against 339.8 mV at fs (41.9 mV) and 388.1 against 352.2 mV at ff (36.0 mV),
while sf gave 11.6 mV.

Cause: the model started the write bitline at the trial level, but in the
wm deck WBL starts at VDD on the driver's pull-up and falls only when the
pull-down's gate rises, about 3.5 ns into the window. The pull-down's source
sits at the trial level, so at levels of 0.3 V and more it has little gate
drive and a higher threshold, and WBL comes down slowly. At fs, 125 C,
code 3 and a failing level of 0.36 V the deck's WBL was still 0.57 V when
WWL rose at 6.2 ns, while the model held it at 0.36 V. The higher the margin,
the weaker the pull-down, which is why the transistors' margin flattens at
deep droop.

Fix: the model's own column transient also saves the pull-down's gate, and
the race starts at the earlier of that gate's rise and WWL's rise, with WBL
at VDD and the pull-down following its gate through the driver's current
table. No constant was added or fitted. The comparisons seen before the
change were the five corners above and the fs and ff runs with the leg
keepers; ss, sf and tt with the keepers were first seen after it. With the
leg keepers and this model the largest gaps at 0.75 V are 9.7 (ss), 8.5
(tt), 10.2 (sf), 10.4 (fs) and 10.0 mV (ff) (`signoff sim
signoff/rhovell.toml model --corner C --at vdd=0.75`, no mismatch). The
coupling kick of about 40 mV on WBL as the pull-down's gate rises is left
out, and moved the fs code-3 margin by about 2 mV when tried.

## Self-test at the tester's lowest supply

The self-test's critical paths from the routed stock flow were simulated as
chains of the kit's cells with the routed net loads at ss, -40 C
(`signoff sim signoff/rhovell.toml bist_low_supply --corner ss --at vdd=0.7
--at temp=-40`). The worst slack is 5.64 ns at 0.70 V, on the capture of Q
into the self-test's register at CLK fall. Q's arrival is the checkerboard's
access time at ss, -40 C, 0.70 V from the whole CI run on a44a389 (16.15 ns,
schematic core with extracted wire loads), which the deck names. At 0.66 V
the worst slack is 3.85 ns. At 0.65 V the capturing flop (sg13g2_dfrbpq_1)
no longer takes a 0 even 20 ns late, so the self-test's own minimum supply
at ss, -40 C is 0.66 V, below the tester's 0.70 V.

## Checkerboard stops at the model's code 0

In the whole CI run on fbe3f2f the model selected code 0 almost everywhere,
and 5 of the 16 checkerboard runs stopped with 'timestep too small'. A rerun
on the schematic core at fs, 0.75 V stopped the same way at 857 ns, with a
singular matrix at the code switch of leg 0 and trouble on WA0, so the stops
belong to code 0 and not to the extracted core. With WA low, the node between
a leg's switch and its leg device floated between two off devices.

Two fixes were tried on the schematic core at fs, 0.75 V, code 0 (`signoff
sim signoff/rhovell.toml trimmed_array --corner fs --at vdd=0.75`):

1. The switch moved to the VSS side of the leg device, with a minimum pMOS
   from the middle node to VDDC gated by WA, so that the switch and the pMOS
   drive the node as an inverter of WA. The checkerboard ran through (0 bit
   errors, 3.434 ns), but the droop bench at code 3 gave 40.5 % at fs, -40 C,
   0.75 V, against 37.3 % before, because the leg device no longer has the
   switch as a cascode above it.
2. The switch kept on VDDC, with a minimum pMOS keeper from the middle node to
   VDDC gated by PDP. The node sits at VDDC while PDP is low and is pulled low
   by the leg while PDP is high. The checkerboard ran through (0 bit errors,
   3.434 ns), and the droop bench at code 3 gave 36.9 % (fs, -40 C, 0.75 V)
   and 19.7 % (sf, 125 C, 1.32 V), close to the 37.3 and 19.9 % before. An
   unused leg now takes about 1 fF of charge from VDDC at each write, when
   its keeper recharges the node after PDP falls, so codes 0 to 2 droop 1.3
   to 1.9 % of VDD more than before.

Fix: the second, drawn in the column foot with the keepers' gates on a
second PDP line (the foot grew from 6.50 to 7.60 um; DRC, LVS, core_column
and the layout fault pass in `signoff run signoff/rhovell_core.toml`). The
checkerboard runs at the model's code again.

## Input latches open in the high phase

A march run on the extracted core still stopped at 1.803 us after the leg
fix. The waveforms of a copy of its deck that saved the control's nodes
showed the cause of a wider fault: the latch enable LE was the inverse of
CLK, so the input latches were transparent while CLK was high and held
while it was low, the opposite of the timing plan. At each CLK rise the
decode started the high phase on the previous cycle's CEN, WEN and address,
and switched to the new ones about 0.5 ns later, when the latches had
passed them. A write after a read raised the old row's RWL for about 0.5 ns
and discharged the RBLs (RBL5 fell to 0.88 V at tt, 1.2 V), and a read after
a write started the write phase, the headers and the droop pulse for as
long. The schematic core showed the same glitch at the same point.

Fix: the latch-enable buffer takes CK in place of CKB, so LE follows CLK and
the latches are transparent while CLK is low and hold from CLK rise, as the
datasheet says. The inputs settle through the low phase, and the decode sees
the new cycle's values at CLK rise. On the extracted core the power bench
then gave 1.55 pJ a read (1.84 pJ before) and 21.3 nA standby at tt, 1.2 V,
and the checkerboard gave 0 bit errors at ss, 0.75 V (9.69 ns) and tt,
1.2 V (0.98 ns) at the model's code 0 (`signoff sim signoff/rhovell.toml
power --corner tt` and `trimmed_array`, no mismatch).

## Model shmoo stopped at fs, 1.0 V

The model's shmoo at fs (`python3 -m rhovell.model --shmoo` in a copy of
the model bench at 0.75 V) stopped with 'write margin outside its bracket
around 1.000 V at code 3'. At that supply and droop the model's cell
writes even with its low-going bitline at VDD, because the other pass gate
lifts QB above the trip of the drooped inverter. The nominal crossing sat
on the top of the scan, and the fine scan above it found no failing level.

Fix: the scan ends exactly at the supply, and a cell that writes there
gets a margin equal to the supply. The shmoo then gave 0.57, 0.56, 0.56
and 0.56 V for codes 0 to 3 at fs.

## Solver stops at single points on the extracted core

The whole CI run on a25f169 (extracted core, latch-enable fix, model's
codes) gave 0 bit errors in 12 of the 16 checkerboard runs, but ngspice
stopped with 'timestep too small' at tt, 1.32 V (652 ns, on the bench's
clock buffer), tt, 0.70 V (828 ns) and ff, 0.70 V (456 ns), and the model
part at ss, 0.70 V gave 'WWL never falls after its rise'. The march ran
through on the extracted core (DONE at 8.225 us, FAIL 0).

A copy of the tt, 1.32 V deck run to 0.9 us stopped at the same 652.294 ns
with ITL4 raised to 100 and with Gear order 2, so the step is not limited by
the Newton loop or the integration order. Its log holds a singular-matrix
warning at the noise node of a header's PSP103 instance, a node whose only
conductance is the model's own. With a 1 Tohm shunt on every node
(`rshunt=1e12`, 1.3 pA at 1.32 V) the copy ran through, and the bench gave
0 bit errors at tt, 1.32 V (0.818 ns) and tt, 0.70 V (5.992 ns), and the
same figures as the CI run at ss, 0.75 V (9.691 ns) and ff, 1.32 V
(0.706 ns). ff, 0.70 V still stopped at 456 ns, on the buffer of WA0. In the
whole CI run on 6be2924, which took the shunt, fs, 0.75 V then stopped at
707 ns on the clock buffer, a point that had run through without it. The
shunt moves the stops and does not remove them, so it is not taken, and the
tt, 1.32 V point of array_1v32 stays on the pending list.

The model's column transient ended at 20 ns, 2 ns before the headers came
back on at ss, -40 C, 0.70 V. It now runs to CLK fall (27 ns in its deck),
and the checkerboard at ss, 0.70 V then ran at the model's code 0 with
0 bit errors and 15.95 ns (`signoff sim signoff/rhovell.toml trimmed_array`,
no mismatch, for every figure of this section).

## Half-select bench held one column pattern

The half_select bench simulated one column with rows 1 to 15 holding 1. A
write of 0 pulls WBL low under their high Q nodes, but no cell ever saw a
write of 1 pull WBLB low under a high QB, which is the stress on the all-0
column. That column droops deeper (36.9 % at fs, -40 C, 0.75 V in the droop
bench), so the worst half-selected cell was never simulated.

Fix: the bench now has two columns on one control and decoder, one holding 1
and one holding 0 in rows 1 to 15, each with its own assist, write driver,
precharge, read path and 16 cells. Both take the same D, as a solid word
would, so each column gets one write that pulls a bitline low under its 15
high nodes and one that does not, and the all-1 column still reads the
non-discharging 0 under 15 discharging neighbours. The lumped loads on WDE,
HDR, PDP, RPH, PRE_N and the word lines now stand for 14 columns, and the
word lines keep the whole row's wire. Every figure of the post is the worst
of the two columns (flips and errors add), and each column's own figures are
printed beside it. A run takes about 14 s of CPU against 10 s before.

At code 3 and 0.75 V, on the schematic (`signoff sim signoff/rhovell.toml
half_select`), no cell flipped at any of the five corners at -40, 27 and
125 C. The smallest held differential is always on the all-0 column:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| ss | 500.2 mV | 509.3 mV | 536.8 mV |
| tt | 496.6 mV | 513.7 mV | 542.0 mV |
| sf | 517.5 mV | 534.6 mV | 558.4 mV |
| fs | 476.5 mV | 490.7 mV | 521.3 mV |
| ff | 496.9 mV | 515.6 mV | 542.5 mV |

With 32 fixed-seed mismatch samples no cell flipped at ss, -40 C (smallest
466.1 mV), fs, -40 C (447.0 mV, in the sample where VDDC of the all-0 column
fell to 424 mV), fs, 125 C (502.6 mV) or ff, 125 C (530.2 mV). Row 0 was
written and read correctly in every run, and at ff, 1.32 V, 125 C the all-1
column's RBL stayed above 1316.6 mV while it read 0. The write window slack
is 10.07 ns at ss, -40 C, 0.75 V and 3.38 ns at 0.70 V, where the stretch
row still misses.

The deck's loose current, voltage and charge tolerances were checked again
on the two columns at ss and ff at -40, 27 and 125 C against the default
ones (abstol, vntol and chgtol at their defaults, reltol 1e-4 in both). The
flips agree, the held differential of either column moves by at most
1.48 mV (ss, 125 C), and the headers come back up to 0.61 ns later (ss,
-40 C), which only lowers the slack. A run takes 11.8 to 12.4 s of ngspice
CPU against 18.5 to 21.0 s at the default tolerances.

## Solver stop at the end of the write window

A one-column copy of the old bench with rows 1 to 15 holding 0 stopped with
'timestep too small' at fs, -40 C, 0.75 V, code 3 and mismatch seed 11, at
13.574 ns (step 1.25e-21 s, trouble with node clk). The same deck, rerun by
hand with the same seed and every node saved, stops at the same point.

What the nodes do there: the accepted steps had grown to 0.25 to 0.45 ns,
and the last one (13.127 to 13.574 ns) took the end of the word-line window
in one step. In it WWE fell from 0.33 to 0.04 V, the word-line driver's
input rose from -0.06 to 0.43 V, WDEI fell from 0.67 to 0.13 V and TD3 rose
from 0.02 to 0.52 V. CLK sat at 0.75 V. The stopped run lagged the accurate
waveform at that instant (WWL0 0.755 V against 0.46 V with default
tolerances, HDRI 0.65 V against 0.10 V). The same copy at default tolerances
runs through, with steps of 50 to 100 ps at the window's end, and shows no
node beyond a rail by more than these coupling kicks:

- CLK, -143 mV at each rise and +123 mV at the fall, because the kit buffer's
  output stage drives only the control's first inverter and its gate-drain
  charge moves the light net.
- TD1 between -108 and +84 mV beyond the rails, at the long-L delay stages.
- WDEI +71 mV as TD2 turns off its series pMOS.
- QB of the written cell -69 mV as WWL0 falls.

No node floated or was fought, and the write ends in order: WWL0 falls
through half VDD at 13.60 ns, WDE at 13.76 ns and HDR at 14.13 ns, and WBLB
rises through 50 mV only at 14.70 ns, with WWL0 at 0.2 mV.

Cause: at reltol 1e-4 the deck's chgtol of 1e-13 C is larger than the
charge of any control-chain node, so the truncation-error check hardly limits
the step near the chain's edges, and a step that spans four edges lands on a
point from which no smaller step converges. Each setting was tried alone on
the stopped copy. The default chgtol (1e-14) ran through with 822 time
points and 16.8 s. vntol 1e-6 also ran through, but with 438 points, about
as many as the stopped run, so its steps stay as long and it only moves the
stop. abstol 1e-12 stopped at the same point.

The two-column bench first kept the deck's tolerances, since its figures
agreed with the default ones at 0.75 V. Its steps also reached 0.49 to
0.51 ns just before the first window's end at fs, -40 C, so the exposure
stayed. Below 0.75 V the figures no longer agree: at sf, -40 C, 0.64 V,
code 3 (`make vmin-check`) the looser tolerances put the headers' return
0.77 ns late and gave a window slack of 4.17 ns, against 4.96 ns at the
default tolerances on the same deck, and at ss, -40 C, 0.70 V, code 3 3.39
against 4.25 ns. A copy with only chgtol at its default gave the same
return as the default tolerances within 0.2 ns.

Fix: the half-select bench runs at the default abstol, vntol and chgtol
(reltol 1e-4, Gear, KLU). A run at sf, 0.64 V took 20.2 s of CPU against
about 17 s before.

## Latch-enable load in the column benches

The column benches (wm, droop, half_select, stop_high and the model's copy)
load LE with 70 fF for the 22 input latches and their wire. The enable gate
of one input latch takes 1.6 fF at ss, 0.75 V and 1.8 fF at ff, 1.32 V
(charge into EN over a full swing, one latch alone), so the macro's LE
carries 35 to 40 fF of gates and its estimated 12 fF of wire, about 50 fF.

Cause: the 70 fF estimate predates the current latch sizes.

Fix: benches/setup_hold.sp, where LE sets the capture point, holds seven
latches as transistors and 40 fF for the other 15 and the wire. The other
benches leave the latches out and hold every input static through CLK
rise, so LE drives nothing that they measure, and their 70 fF stays.

## Setup and hold moved with the solver tolerances

The first setup_hold runs used the column benches' looser tolerances
(abstol 1e-10, vntol 1e-5, chgtol 1e-13). Each search's last passing and
first failing step, rerun at the default tolerances, agreed at all 16
points at ff, 1.32 V, 125 C but at only 12 of 16 at ss, 0.75 V, -40 C: the
setup of D passed at 0.5625 ns and the holds of A, D and CEN at 1.1875 ns,
where the looser runs had failed, so those runs gave a hold of 1.248 ns.

Cause: near its capture point the input latch is only partly closed, and
the short glitch that it passes on to the decoder or the control decides
the access. Such an outcome turns on tens of ps and follows the error
control.

Fix: the bench runs at the default tolerances (Gear, reltol 1e-4, KLU) and
gives a hold of 1.196 ns there. A step takes about 14 s of CPU in place of
9 s, about 10 CPU-minutes a corner.

## Write-margin sigma per code

The model took one sigma factor (0.50), fitted at ss, -40 C, 0.75 V and
code 3, at every code. Its sensitivity sigma does not scale alike over the
codes, because the write driver flattens the margin at codes 2 and 3: the
raw sigma at ss, -40 C, 0.75 V is 21.6, 17.7, 28.2 and 27.0 mV at codes 0
to 3, against 14.65, 13.72, 13.75 and 13.0 mV in the wm bench's mismatch
runs. The code 0 figure comes from the design review's runs, code 3 from the
whole sign-off run on a25f169 (64 samples), and codes 1 and 2 from
`signoff sim signoff/rhovell.toml wm --corner ss --at vdd=0.75 --at temp=-40
--at code=N --samples 32` (code 1: mean 148.9 mV, 31 samples; code 2: mean
154.6 mV, 32 samples). Sample 32 at code 1 stopped in the solver at 25.29 ns
('trouble with node xbdata.net1', the bench's data buffer) in bisection
step 7, after step 4 had passed at 159.4 mV. Its margin lies between 159.4
and 167.6 mV, so leaving it out lowers the code 1 sigma a little.

Fix: `make sigma-fit` fits one factor per code at ss and checks the code 0
factor at sf, -40 C, 0.75 V, where it was not fitted. The rule raises each
factor by the standard error of its own sample count (13 % at 32 samples,
9 % at 64).

The first fit (0.678, 0.777, 0.488 and 0.481) took one-sided VT slopes on a
2 mV scan of the margin. The race ends settled on one side, so its end state
is nearly binary in the level, each margin was quantised to the scan step,
and each slope to 0.2 V/V. Near the lowest supplies the margin also bends
within one 10 mV VT step: at ss, -40 C, 0.71 V, code 0 the PG0 slope was
-0.56 above the nominal and -1.03 below it. The model's sigma at ss, -40 C,
code 0 then jumped from 12.7 mV at 0.71 V to 19.7 mV at 0.74 V, and the
checkerboard's own characterisation at ss, 0.71 V passed code 0 with
51.1 mV at mean minus 4 sigma where the shmoo's failed it with 49.4 mV.

Fix: the nominal case is bracketed on a 10 mV scan, every case is solved
on a 0.5 mV scan within 20 mV of it, and the slopes are central
differences. A rescan of each case inside its 2 mV step gave the same raw
sigma but took a third race. The fit then gives 0.730, 0.638, 0.559 and
0.554 for codes 0 to 3 (raw sigma 20.1, 21.5, 24.6 and 23.5 mV at ss), and
the check at sf, code 0 gives 17.46 mV against the measured 14.57 mV, an
error of +2.89 mV (+20 %), inside two standard errors of a 32-sample sigma
(3.70 mV). At ss, -40 C, code 0 the raw sigma is still 16.2, 20.7, 24.8,
21.3 and 20.1 mV at 0.70, 0.71, 0.72, 0.74 and 0.75 V, so near its lowest
supplies the margin is not Gaussian in the VT shifts, and a minimum supply
set by the write is uncertain by about 20 mV.

With this rule the model's mean minus 4 sigma at code 0, -40 C, 0.75 V is
59.9 mV at ss and 29.1 mV at sf, so it selects code 1 at sf (88.0 mV) and
code 0 at the other corners (shmoo on e79ee7d). The wm bench at ss, -40 C,
0.75 V, code 0 gave 120.0 mV, sigma 14.65 mV over 32 samples, 61.4 mV at
mean minus 4 sigma.

With the central slopes the checkerboard's model part takes 77.9 s of CPU
at ss (code 0) and 78.5 s at sf (code 1), against 49.4 and 50.5 s before
this work, the all-0 columns and the read path included (the model part
alone, run outside signoff on the same loaded machine).

## Hold check on the deeper pattern

The model's hold SNM was taken at the all-1 column's VDDC. The all-0 column
droops deeper (33.8 % against 31.5 % at ss, -40 C, 0.75 V, code 3, in the
model bench's own transient). The column transient now carries both
patterns, and the hold SNM is taken at the lower of the two VDDC.

Carrying all eight columns doubled the transient's CPU time (72 s against
35 s at ss, three temperatures, on a loaded machine), which would add about
40 s to each of the 16 checkerboard runs. The default reltol of 1e-3 was
tried on the eight-column deck and moved the write window's slack by
0.86 ns at ss, -40 C, so it was not taken. The checkerboard's model part now
carries the all-0 columns of codes 0 and 1 only, the codes it selects at
0.75 V, and a higher code runs its own all-0 column when the rule first
judges it.

## Minimum supply characterised at each supply

The shmoo scaled the 0.75 V column transient in amplitude to each lower
supply on the 0.75 V time axis, and held no timing. It gave 0.67 V at ss for
codes 1 to 3, where the model's own transient at ss, -40 C, 0.68 V, stopped
at 27 ns, ended with WWL still high.

Fix: the model is characterised at every supply it judges (device tables,
capacitances, both patterns' column transients and a DC sweep of the read
path), and write_margin refuses a supply it was not characterised at. The
column transient runs to 29 ns, 2 ns past the clock's fall at the input, so
the window's slack is read at the lowest supplies too. A code passes only
where the write, hold, window, read and self-test rules all hold at -40, 27
and 125 C, and the shmoo names what fails one step below each minimum. At
ss, -40 C the window sets the minimum at 0.71 V for codes 1 to 3. At 0.65 V
the model's transient ends with the headers still off and WWL only starting
to rise, which first stopped the shmoo with 'WWL never rises'. Headers still
off at the end of the run are now a failing window. Because the search
bisects from 1.0 V, each corner is characterised at 4 to 13 supplies. A
`make shmoo` from nothing took about 96 CPU-minutes (25 minutes on 4 cores,
the run that stopped on that error). The shmoo keeps its block simulations
in build/shmoo/work and takes a finished deck of the same text again, so the
last run on e79ee7d, which changed only the model's equations, took 32.3
CPU-minutes (9.9 minutes).

## Minimum supply against the checkerboard

`make vmin-check` ran the checkerboard (extracted core) at ss and sf, -40 C,
at the minimum supplies of the shmoo on 6588b0f and 20 mV below them, with
the bench of the mechanism that the shmoo named at both supplies. It read
0 bit errors at ss, 0.71 and 0.69 V and at sf, 0.66 and 0.64 V. At ss the
half-select bench's window slack (code 1) was 5.02 ns at 0.71 V and 1.20 ns
at 0.69 V, and the wm bench gave 118.4 and 106.1 mV, so the window fails
first, as the model named it. At sf the bist_low_supply bench kept 7.19 ns
at 0.66 V and 7.02 ns at 0.64 V: the self-test floor of 0.66 V comes from
ss, where the capturing flop fails at 0.65 V, and does not bind at sf. The
floor stays the same at every corner, because the corner of a die is not
known at test, and the disagreement at sf is kept in the record. The check
took about 91 CPU-minutes (26 minutes on 4 cores).

The checkerboard's own model part at ss, 0.71 V selected code 0 (51.1 mV at
mean minus 4 sigma, -40 C), where the shmoo's characterisation of the same
point failed it (49.4 mV), because the one-sided slopes jittered between
the two transients. The central slopes above remove most of that jitter,
and the shmoo on e79ee7d puts code 0 at ss at 0.74 V.

## Self-test floor judged as a mechanism of the array

The check above found at sf that the self-test's floor, which the model
named as what sets the minimum of codes 2 and 3, does not fail 20 mV below
it: the floor comes from the slowest logic, and a checkerboard cannot show
it at all. The model had folded the floor into its rule for the array, so
it neither knew nor named what the array itself would fail on there.

Fix: the rule for the array holds the write, the hold, the window and the
read alone, and the shmoo searches each code's array minimum down to
0.55 V. Each code's programmed minimum, which the tester finds and the
guard band is taken from, is the array's own raised to 0.66 V, and the
shmoo records both with what sets each. `make vmin-check` checks the
programmed minimum with the checkerboard and, where the floor alone sets
it, checks the array's own minimum and 20 mV below it. On 7b3dfe1 the
programmed minimums are unchanged; the array's own are 0.67, 0.63, 0.63
and 0.63 V at tt, 0.78, 0.68, 0.65 and 0.64 V at sf, 0.63 V for every code
at fs, and at ff 0.62 V for code 0 and at or below 0.55 V for codes 1 to 3
(the model's shmoo).

## Write window lighter in the column decks than in the macro

The first `make vmin-check` after the floor was kept apart (shmoo on
7b3dfe1) ran the half-select bench at sf, -40 C, code 3: 4.96 ns of window
slack at 0.64 V, the array's own minimum, where the model gave 5.17 ns. A
short copy of the checkerboard deck (extracted core, first write only,
headers and PDP saved) then gave 2.45 ns at sf, 0.64 V, 6.19 ns at sf,
0.66 V, 3.18 ns at ss, 0.71 V, code 1, and 8.69 ns at ss, 0.75 V, code 0,
each at -40 C: the macro's write ran 1.5 to 2.7 ns later than both the
column bench and the model.

Two causes, each measured alone at ss, -40 C, 0.71 V, code 1:

- Loads. PDP crosses every column foot, and the extracted core gives it
  51.3 fF of wire besides the legs' gates (2.8 fF a column, AC run), while
  the column decks carried 37 to 40 fF in all for the columns they leave
  out, and the model's transient only 21 fF. HDR has 27.9 fF of wire
  besides 2.5 fF of header gate a column. With PDP at 90.5 fF and HDR at
  62.9 fF the half-select deck's headers return 1.0 ns later (5.02 ns of
  slack against 6.05 ns, both at converged settings). The model's own
  transient, with 8 columns simulated, was lighter still; adding 13 fF to
  its HDR alone moved its headers' return onto the half-select deck's.
- Solver tolerance. The same half-select deck gives 4.59 ns at reltol 1e-3,
  5.88 ns at 1e-4, 6.05 ns at 1e-5, and 6.05 ns at 1e-4 with a 50 ps
  largest step. The checkerboard runs at reltol 1e-3, so its write is late
  by about 1.5 ns at this supply: the copy of the checkerboard at reltol
  1e-4 gave 4.75 ns, within 0.3 ns of the half-select deck with the
  extracted loads.

Fix: every column deck and the model's transient carry, for each column
they leave out, its gates, and the whole line's extracted wire on HDR and
PDP (half-select and droop: 62.9 and 90.5 fF; wm, model_wm, stop_high
and setup_hold: 65.4 and 93.3 fF; the model: 8 columns' gates and the
wire). The checkerboard keeps reltol 1e-3, which the run-time budget
needs, so its timing near the window's edge is pessimistic; it judges bit
errors and access time, and the window is judged on the half-select bench.

With the loads, the shmoo on beb2e77 puts ss at 0.72 V for codes 1 to 3
(the window) and the array's own minimum at sf at 0.65 V for codes 2 and 3.
`make vmin-check` on it read 0 bit errors at ss, 0.72 and 0.70 V and at sf,
0.66 and 0.65 V, and the named mechanisms fail 20 mV below: the window's
slack at ss, code 1 fell from 6.35 to 3.11 ns, and at sf, code 2 the write
margin from 110.2 to 93.8 mV (against 105 mV, 50 mV plus 4 measured sigmas)
and the window's slack from 5.99 to 2.30 ns. The checkerboard at sf, 0.63 V
stopped with 'timestep too small' at 531 ns (trouble with node clk), which
the next round of solver stops takes up; the check first stopped on it,
and now records such a run as a stop, and reads the finished runs back with
`--reuse`.

Two model findings stay open. The model's write-margin sigma is not smooth
in the supply near a code's minimum: at sf, -40 C, code 1 it is 9.9 mV at
0.64 V against 17.3 and 17.8 mV at 0.66 and 0.67 V, so the rule passes
code 1 at 0.64 V and fails it just above; the shmoo's bisection did not
land there, but the checkerboard's own model picked code 1 at sf, 0.64 V.
And at fs and ff, 125 C, code 3, VT-shifted cases failed code 3 at every
supply. That finding is closed in 'Code 3 at the fast corners, hot', where it
turned out that the cases took the supply and not the scan's floor.

## Model shmoo stopped at fs, 0.55 V

The first shmoo with the array searched below the floor stopped at fs with
'the column transient ends before CLK falls'. At fs, -40 C, 0.55 V the
column's buffered CLK rose at 3.2 ns and had not fallen by the transient's
end at 29 ns, the headers went off at 17.6 ns and WWL never rose: the
write was still open at the end. The window was read as an error because
the clock fall was looked for before the write's end.

Fix: a write still open at the transient's end is a failing window before
any clock fall is looked for. The search by temperature, which the guard
band takes, also ends at the floor now, since no programmed minimum lies
below it.

With the extracted wire on PDP the shmoo stopped again at fs and ff with
'write margin outside its bracket around 0.545 V at code 3'. Near 0.55 V
the nominal cell at code 3 writes with its bitline only 5 mV under VDD, and
the fine scan around it ran 20 mV past VDD, where one shifted case still
wrote at the scan's top. The bracket already ended at the supply and gave
a cell that writes there the supply as its margin; the fine scan now ends
there too and does the same for each case.

## Checkerboard stops come from a NaN iterate that ngspice retries

The whole CI run on beb2e77 stopped the checkerboard with 'timestep too
small' (step 1.25e-21 s) at tt, 1.32 V (652.294 ns), tt, 0.70 V
(827.687 ns) and ff, 0.70 V (456.325 ns), and the minimum-supply check
stopped it at sf, 0.63 V (531.309 ns). Copies of those rendered decks
(extracted core, the model's code 0) were rerun in ngspice with every node
saved from a few ns before each stop. A copy with the CI's `tran` line stops
at exactly the same time point, so the runs are deterministic.

What the circuit does in the last accepted step:

| stop | event | last accepted steps |
|---|---|---|
| tt, 1.32 V, 652.294 ns | end of a write's word-line window, 2.37 ns after CLK rise: TD1 rises from 0.396 to 0.776 V, WD4 falls from 1.358 to 0.838 V, WWEI from 1.340 to 0.894 V | 141, 149, 144 ps |
| ff, 0.70 V, 456.325 ns | the same event, 6.4 ns after CLK rise: TD1 0.244 to 0.496 V, WD4 0.688 to 0.142 V, WWEI 0.709 to 0.306 V | 372, 463, 531 ps |
| tt, 0.70 V, 827.687 ns | 2.76 ns after CLK fall: LE falls and the input latches open (DL1 0.612 to 0.092 V, DL0 -0.050 to 0.417 V), PRE_N falls, TN recharges | 312, 314, 349 ps |
| sf, 0.63 V, 531.309 ns | the same event as tt, 0.70 V, 6.38 ns after CLK fall | 676, 732, 762 ps |

Nothing in the circuit is out of order there:

- No node is beyond a rail by more than 0.18 V. The largest excursions in
  the 13 ns before the tt, 1.32 V stop are WD1 at 1.499 V and WD3 at
  1.446 V, kicked over the rail as the long-L stages switch. The read
  stacks' middle nodes in cells that hold 0 and the decoder's NR9 float
  between two off devices at -0.08 to -0.14 V.
- At 0.70 V the kit buffers' outputs, CLK among them, overshoot to about
  0.80 V at each fall of their input.
- At code 0 the rise of PDP pulls the 48 leg nodes from VDDC to ground and
  its fall lets the keepers recharge them. This kicks WA0 by -23.7 and
  +23.6 mV and WA1 by -37.1 and +41.5 mV at tt, 1.32 V (650.57 and
  651.35 ns), and the WA0 buffer's inner node stays between 1.318 and
  1.322 V. It comes about 1 ns before the stop.
- No two drivers fight. TN and TS float after the droop pulse until the
  keeper turns on with TD1, as designed.
- The singular-matrix warning at the operating point is on the induced-gate
  noise node of a header's PSP103 instance, whose only DC conductance is the
  model's own. All 3,618 such nodes stay at exactly 0 V in the transient.

The accepted point is sound. Copies whose end time cut the next step short
(457 ns at ff, 0.70 V, 828 ns at tt, 0.70 V, 652.4 ns at tt, 1.32 V)
followed the CI run's time points exactly and then converged with steps of
0.373, 0.313 and 0.106 ns. The write at 600 ns at tt, 1.32 V passes through
the same state (every control node within 16 mV) and its run goes on.

Cause: from that point the CI run tries a longer step, up to the largest
step of 1 ns, and its Newton iteration ends in NaN. After each stop `show
all` gives NaN for the operating point of every MOS instance. ngspice 45
does not go back to the last accepted solution before it retries a smaller
step, and the kit's MOS models are OSDI devices, which evaluate at the
solver's last iterate (ngspice's OSDI load passes the previous iterate as
the solution and has no predictor of its own, where the built-in MOS models
extrapolate from their stored state). Every retry down to 1e-20 s therefore
starts from NaN. The node named in the message is left over from the last
iteration that was not NaN. Any change in the sequence of steps changes
which trial step, if any, ends in NaN, which is why the stops moved with
the shunt, gmin, ITL4, Gear order 2 and the largest step before.

Three mends were tried on copies of the stopped decks with the CI's `tran`
line:

1. A minimum inverter pair after the long-L stage that drives TD1, so that
   WD4, WWEI and the TN keeper see a restored edge at the end of the
   word-line window. tt, 1.32 V ran through (0 bit errors, 0.818 ns), but
   ff, 0.70 V then stopped at 1127.0 ns, 2.1 ns after a read's CLK rise.
2. An estimated 10 fF of wire on CLK in the macro, against the buffer's
   overshoot on the light pin. tt, 0.70 V (0 bit errors, 6.009 ns) and tt,
   1.32 V (0 bit errors, 0.827 ns) ran through, but ff, 0.70 V stopped
   earlier, at 406.083 ns, at the end of a write's window.
3. A second kit sg13g2_buf_2 in front of every bench input, so that the
   bench buffers see a kit edge. tt, 1.32 V stopped earlier, at 252.352 ns,
   at the end of a write's window.

Each moved the stop and none is taken. The fix lies in the simulator: a
retry from the last accepted solution, or MOS models that never return NaN
at a wild iterate. array_1v32 at tt stays on the pending list with this
cause, and array_0v70 has no figure at tt and ff.

## Where the macro benches spend their time

A checkerboard run and the march spend about 70 % of their transient in
the PSP103 evaluation, about 15 % in the KLU factorisation and the rest in
ngspice's own loading, so the Newton iteration count sets the run time. The
table gives the profile of 400 ns copies of the checkerboard decks
(8 cycles, 6 of them writes) and a 1.3 us copy of the march deck, taken
with `rusage all` and, at ss, with `perf record`, against the whole runs of
the CI on beb2e77 (extracted core).

| | checkerboard, ss, 0.75 V, -40 C | checkerboard, ff, 1.32 V, 125 C | march, tt, 1.2 V |
|---|---|---|---|
| time points a cycle | 96 | 125 | 131 |
| rejected points | 16 % | 17 % | 15 % |
| Newton iterations an accepted point | 6.5 | 5.2 | 5.1 |
| CPU an iteration | 22.7 ms | 22.9 ms | 25.2 ms |
| device load, factor, solve | 81, 15, 1.2 % | 81, 15, 1.2 % | 82, 14, 1.1 % |
| operating point | 332 iterations, 47 s | 42 s | 308 iterations, 49 s |
| whole run in CI | 6,440 points, 976 s | 8,369 points, 976 s | 20,725 points, 2,309 s |

In the transient `perf` put 58 % of the samples in psp103.osdi, 12 % in the
maths library that it calls and 28 % in ngspice. In the operating point
ngspice clamps each of the 588 nodes that have an .ic by a search of its
whole matrix row on every iteration, about 37 of the 47 s at ss.

Time points a cycle by phase, from the CLK source's rise:

| phase | ss, 0.75 V | ff, 1.32 V | march, tt, 1.2 V |
|---|---|---|---|
| 0 to 0.5 ns (CLK rise) | 8.5 | 18.0 | 14.6 |
| 0.5 to 5 ns (decode, word line, read) | 14.1 | 31.8 | 38.0 |
| 5 to 24.85 ns | 28.4 | 19.8 | 20.2 |
| 24.85 to 26 ns (CLK fall, new inputs) | 12.1 | 25.2 | 27.0 |
| 26 to 30 ns (write end, precharge) | 10.3 | 9.8 | 11.4 |
| 30 to 50 ns | 22.7 | 20.3 | 20.4 |

At 1.2 V and above the 40 points a cycle between the edges sit at the
largest step of 1 ns and cost about 4.3 iterations each (2.0 in a quiet
chain of 40 kit inverters), because the nodes' slow leakage at 125 C keeps
the Newton loop busy. At ss, 0.75 V the read holds the step near 0.4 to
0.6 ns up to 20 ns after CLK rise. The smallest steps, 2.7 to 6 ps, follow
the corners of the source ramps, where ngspice cuts the step to a tenth of
the gap. The march has a second group at each CLK fall, where the
self-test's outputs change 0.11 ns after the fall (the bridge's 10 ps and
d_cosim's 100 ps), about 10 points a cycle more than the checkerboard at tt.
The bench's source edges do not set the macro's edges: the kit buffer gives
CLK 165 ps rising and 154 ps falling at ss, 0.75 V and 13 and 23 ps at ff,
1.32 V from a 120 ps source edge.

Attempts to shorten the runs, on copies of the CI decks:

1. Gear order 3 (`maxord=3`): the same points, rejections and iterations at
   ss and ff (4,440 and 4,916 iterations in 400 ns), because ngspice's step
   control raises the order only to 2.
2. Source edges of 0.5 ns on CLK and every input (ss, 400 ns): CLK at the
   macro stayed at 167 and 156 ps, and the run took 4,619 iterations against
   4,440. Not taken.
3. One .ic on each bistable pair (Q of each cell and X of each latch, 294
   nodes in place of 588), the other node set by the pair's own inverter in
   the operating point. Whole copies gave the CI's figures at ss, 0.75 V
   (0 bit errors, 9.691 ns) and ff, 1.32 V (0 bit errors, 0.706 ns) with the
   operating point at 23 s in place of 44 s (the march's 23.0 s against
   48.9 s), but fs, 0.75 V then stopped at 557.18 ns, where the CI run went
   through (the NaN retry above). Not taken.
4. The model part of trimmed_array.py took 64 to 173 s a run in the CI, of
   which the write race in Python took 85 to 112 s at 1.32 V. Gathering each
   current table's eight corners from its flat array gives the same
   judgements to the last bit, and through `signoff sim` the model part took
   136 s at ff, 1.32 V (163 s in the CI) and 123 s at sf, 1.32 V (143 s),
   with code 0 and the CI's checkerboard figures (0 bit errors, 0.706 and
   0.777 ns). Taken. It saves about 4 CPU-minutes over the 16 runs.

A larger largest step was not tried again (see 'Larger time steps in the
checkerboard'). About 125 points a cycle at 1.2 V and above, 5 iterations
a point and 23 ms an iteration give about 14 s a cycle, and the
checkerboard has 67 cycles and the march 166. Halving a run needs half the
iterations, which no setting tried here gives at reltol 1e-3 and the
default tolerances, so neither a checkerboard run under 8 CPU-minutes nor a
march under 20 minutes was reached.

## Read path at ff, 1.32 V

Looser tolerances (abstol 1e-10, vntol 1e-5, chgtol 1e-13) once gave 8 bit
errors at ff, 1.32 V. A copy of the CI's ff, 1.32 V deck with every
column's RBL, SO, X and Y and every RWL saved, at the default tolerances
(0 bit errors, 0.706 ns), shows wide margins. Over the 256 bits read as 0,
RBL stayed at 1,317 mV or more and SO at 7 mV or less, against a half
supply of 660 mV. Over the 256 bits read as 1, SO rose through half supply
at most 571 ps after CLK (with RBL at 478 to 504 mV) and Q at most 706 ps
after CLK, about 23.7 ns before the bench samples it. The closest approach
is the end of a read: SO falls back as the precharge lifts RBL at least
312 ps after RPH closes the output latch (cycle 26, Q0).

The same looser tolerances give 0 bit errors on the present circuit
(0.747 ns, the latch closing 297 ps ahead of SO), so the 8 errors belonged
to an earlier state of the design and the node that decided them can't be
traced on this one. None of the read path's margins above is near a
decision.

## Code 3 at the fast corners, hot

The model shmoo found no minimum supply for code 3 at fs and ff. On the
previous assist (dc7810e), at fs, 125 C, 1.0 V, the model's nominal case
wrote up to 548.37 mV. Two cases of its sigma, PD0 10 mV lower and PD1 10 mV
higher, wrote at every bitline level up to the supply and read 1000 mV, so
the judged sigma came to 384.6 mV. On the coupled assist the nominal case at
fs and ff, 1.0 V read 1000 mV as well.

A copy of the rendered wm deck at 1.0 V, 125 C, code 3, with its bisection
taken up to the supply and delvto on the written cell's devices, decided
it (`ngspice -b` on copies of `signoff sim signoff/rhovell.toml wm` decks,
schematic, coupled assist):

| Corner | Case | Transistors (mV) | Mended model (mV) |
|---|---|---|---|
| fs | nominal | 532.81 | 544.31 |
| fs | PD0 -10 mV | 537.89 | 550.31 |
| fs | PD1 +10 mV | 537.89 | 548.80 |
| ff | nominal | 558.20 | 575.81 |
| ff | PD0 -10 mV | 568.36 | 598.37 |

The cell writes at an ordinary level, and with the bitline at VDD it keeps
its 1 (QB peaks at 0.26 V and falls back), so the circuit is sound and the
model was at fault.

Cause: the model's pass-gate and driver tables had source planes from
-0.3 V in 50 mV steps up to 0.6 V only. WBL, which starts each race at VDD,
was looked up on the 0.6 V plane whenever it was higher, so a case whose
margin lies near 0.6 V wrote at every level.

Fix: the source planes run from -0.3 V to the grid's top of 1.0 V, and the
model refuses a supply above its last plane. At fs, 125 C, 1.0 V the model
then gives 544.31 mV with a judged sigma of 8.52 mV, and at ff 575.81 mV
with 26.02 mV, so code 3 meets the rule there. At 0.75 V the model's margins
moved by at most 1.2 mV (model bench at the five corners, one run each).

## Planted fault of the coupled assist

The planted fault assist_legs_long drew the droop legs long, and the legs
are gone. Its place is taken by coupling_unit_half, which draws every
coupling capacitor of rhovell_assist (XCK0, XCK1A and XCK1B, all of the
unit) at 3.70 x 1.85 um, half the unit's area. On a patched copy the model
bench at ss, 0.75 V read 17.45 % at code 3 on the all-1 column (18.56 %
all-0) against 29.98 % on the product (on a962016, before the extracted
wire loads), so model_droop_code3 (at least 24 %) fails. Codes 1 and 2 fell
from 9.71 and 19.76 % to 5.53 and 11.47 %.

## Column nodes without a DC path in the write window

The solver stops were traced to the write window (see 'Checkerboard stops come
from a NaN iterate that ngspice retries'), so the coupled assist was read for
nodes left without a DC path. VDDC floats from the headers' turn-off to their
return: 12.6 ns at ss, -40 C, 0.75 V (5.76 to 18.31 ns in the window table
of 'Droop set by a ratio of capacitors'), of which K's fall and restore take
7.68 to 16.99 ns. The 1.9 ns before K falls keeps K off a header that is
still on at ff, and the 1.3 ns after keeps the header off until K is up.
The float is what sets the droop, so it cannot be shorter by much. Every K is
driven by its NAND2 at every moment. The node between each NAND2's series
nMOS floats while PDP and WA are both low, as in any stacked gate, and holds
only its own junctions. No change was made to the circuit for the stops.

## Checkerboard stops after the coupled assist

The coupled assist and the model's new tables changed the checkerboard's
decks, and with them its steps. A whole CI run on 7966ab4, stopped early
because the model then refused every supply above 1.0 V (its tables ended
there, mended by taking them to 1.35 V), had its checkerboard stop with
'timestep too small' at ss, 0.75 V (528.25 ns) and sf, 0.75 V (927.635 ns),
both at the model's code 1. array_0v75 is a binding row, so both stops were
taken apart on copies of the rendered decks (extracted core, the CI's `tran`
line, every node saved from 6 ns before the stop):

- Both stops come 0.75 ns (ss) and 2.48 ns (sf) after a CLK fall, as LE
  falls and the input latches open. PDP, WDE and HDR sit at ground: the
  assist is idle, and no write is under way.
- The accepted points hold no NaN. The largest excursions are floating stack
  nodes between two off devices in the decoder (NPL0 at -0.27 V at ss) and in
  the input latches (ND and NK between -0.27 and 0.15 V), and CLK from the
  bench's buffer overshoots to 0.85 and 0.87 V. No two drivers fight.
- After each stop `show all` gives NaN for the operating points of the MOS
  instances, the signature of 'Checkerboard stops come from a NaN iterate
  that ngspice retries'.
- Copies whose end time is 0.1 ns after the stop follow the same steps and
  converge there.

Both are listed as 'tool:' on the pending list, with stand-in rows that run
the same points with a shunt from every node to ground. At sf a 1 Tohm shunt
read 0 bit errors (5.981 ns) in a single run, and the row
array_0v75_shunt_sf holds it. At ss every shunted copy stopped with the same
signature: 1 Tohm at 909.8 ns (on the WA0 bench buffer), 0.1 Tohm at
1707.3 ns and 10 Tohm at 2708.7 ns (on the CLK bench buffer). The shunt only
re-rolls the steps, as before. A copy of the ss deck with a largest step
of 0.5 ns in place of the default ran through at the model's code 1 and read
0 bit errors (9.805 ns), and a copy at reltol 1e-4 had not ended after
27 minutes when it was stopped. The 0.5 ns copy is the ss point's stand-in
run. It is not a row yet, because the bench takes no largest step, so that
part stays open.
With the tables mended, the checkerboard at ff, 1.32 V read 0 bit errors
(0.719 ns) and tt, 1.32 V with the 1 Tohm shunt 0 bit errors (0.832 ns)
(`signoff sim signoff/rhovell.toml trimmed_array` on the tree of 2b72617,
single points).

## Whole CI on the coupled assist not finished

Three whole CI runs were started on the coupled assist (`CI=true
HOME=$(mktemp -d) bash .ci/run` on clean clones), and none ended:

- On 7966ab4 the model refused every checkerboard at 1.2 and 1.32 V,
  because its tables ended at 1.0 V (mended on 2b72617, 'Checkerboard stops
  after the coupled assist'), and the checkerboard stopped at ss and sf,
  0.75 V. It was stopped after 20 minutes.
- On a6f595d the ss stand-in row was found to stop in a single run, and the
  CI was stopped after 6 minutes.
- On 7ae221a (started at 00:29) the checkerboards at ff, fs and tt, 0.75 V,
  tt, 1.2 V and tt and ss, 1.32 V ended with no result about 30 minutes
  after they began, the bench's limit (minutes = 30), so they were most
  likely ended as time-outs (the sign-off report was not read, since the run
  did not end), the march had taken 32
  CPU-minutes in 54 minutes of wall time, and the model part of the 1.32 V
  checkerboards took 18 to 28 minutes before its deck started. The run
  shared the 8 cores with this work's own single runs and a model shmoo for
  its first 45 minutes, so each ngspice run had about 60 % of a core.
  It was left to run on, and it could not end within the hour that was
  left.

Cause, as far as it was read: the checkerboard runs of the coupled assist
are slower than the 14.5 minutes each of the CI run on 2cb7502. A copy of
the ss, 0.75 V deck with a 0.5 ns largest step took 21 minutes of wall time
at nice 5 beside the CI. The model's tables now reach 1.35 V (34 bias planes
and 55 gate points in place of 27 and 41), which lengthens the model part
at 1.32 V. The redrawn core's extraction holds 12,444 capacitors. None of
these was timed alone, so their shares are not known, and the 30-minute
limit of the trimmed_array bench was not raised.

Of the benches that the run on 7ae221a reached, the write margin at ss,
-40 C, 0.75 V, code 3 had 49 of its 64 samples: mean 145.6 mV, sigma
10.4 mV, 104.1 mV at mean minus 4 sigma (157.6, 13.5 and 103.8 mV with the
earlier assist on 2cb7502, whose code 3 drooped about 40 % there). The run
was stopped at 01:23, with the march still running.

After the run was stopped, single checkerboard runs on an idle machine
(`signoff sim signoff/rhovell.toml trimmed_array`, one point at a time, on
the tree of 7ae221a's successors, whose benches and cells are the same) timed
the model part at 1.5 minutes at tt, 0.75 V and 1.8 minutes at ss, 1.32 V,
so the tables to 1.35 V cost little. The checkerboard itself took 21.2
minutes at tt, 0.75 V with the 1 Tohm shunt (code 0, 0 bit errors,
4.483 ns), against about 11.5 minutes a checkerboard in the CI run on
2cb7502, and 22.9 minutes at ss, 1.32 V (code 0, 0 bit errors, 0.966 ns).
The macro runs on the redrawn core are therefore about 1.9 times slower,
which alone
puts the checkerboard near its 30-minute limit and the whole CI well over
the 10 % that a change may add. Which part of the change costs the time (the
extraction's added capacitors on K, the shields and VDDC, or the coupled
column's own steps in each write) was not measured.

Next: time one checkerboard alone on the redrawn core and one on the
previous core, and the model part at 0.75 and 1.32 V, before the next whole
CI run, and run that CI with nothing else on the machine.


## Write-margin stop in one sample

The whole CI run on 117ca99 (the first that ended on the coupled assist, 5503 s)
ended SIGNOFF FAIL: the write margin at ss, -40 C, 0.75 V, code 3 had no
figure, and so neither had the goal wm_4sigma_mv. Run alone (`signoff sim
signoff/rhovell.toml wm --corner ss --at vdd=0.75 --at temp=-40 --at code=3
--samples 64`, 11.7 minutes of wall time on 6 jobs, 67 CPU-minutes), mismatch
sample 12 stopped with 'timestep too small' at 26.16 ns, reported on a node of
the data input's kit buffer, whose input is static. The run was taken apart on
a copy of its deck with signoff's start-up file and every node saved:

- The stop is in the sixth bisection step (level 0.142968 V), and a copy that
  runs that step alone stops at the same time, so it is not carried over from
  the earlier steps. A copy at 0.142969 V, the level rounded the other way,
  runs through.
- At the last accepted point the written cell sits at Q 0.524 V, QB 0.194 V,
  resolving back to its old value at about 33 mV/ns, with the headers on
  (HDR at 0), VDDC at 0.7498 V, both K at VDD, WWL0 at 0 and both bit lines
  precharged. The step is next to the trip point, where the deck's comment
  says the cell resolves over tens of ns; the step size is the 1 ns limit.
- The accepted points hold no NaN and no node beyond a rail by more than
  50 mV. After the stop `show all` gives NaN for the MOS operating points,
  the signature of 'Checkerboard stops come from a NaN iterate that ngspice
  retries'.
- The same step with a 1 Tohm shunt from every node to ground, or with a
  0.5 ns largest step, runs through.

Nothing in the circuit is out of order there, so the row is listed as 'tool:'
on the pending list with its stand-in rows wm_shunt and wm_shunt_repeatable.
The wm deck takes a shunt (rshunt, 0 for none), set by `option rshunt` before
the bisection and again after the reset, since the reset drops it: with the
shunt set once, the repeat check read 1.4 to 3.5 mV. Run as rows (`--at
rshunt=1e12 --samples 12`, 2.2 minutes of wall time on 6 jobs, 13
CPU-minutes), the first 12 samples gave the same write margin as the runs
without the shunt in samples 1 to 11, 138.87 mV in sample 12, a mean of
144.0 mV, and repeat errors below 1e-13 mV. The other 63 samples of the
unshunted row give a mean of 145.96 mV, sigma 10.32 mV and 104.69 mV at mean
minus 4 sigma.

The same run also timed the checkerboard at ss, 1.32 V on the tree of dc7810e,
the last before the coupled assist and the redrawn foot (`signoff sim
signoff/rhovell.toml trimmed_array --corner ss --at vdd=1.32 -j 1`, alone
but for 6 jobs of the write-margin run): 23.9 minutes of wall time, 1285.8 s
of ngspice analysis and 8599 time points, against 1363.6 s and 9129 time
points on the coupled assist (117ca99's tree, 'Whole CI on the coupled assist
not finished'). The coupled assist costs about 6 % of a checkerboard (a write
cycle takes 164 time points in place of 148, a read cycle the same 113). The
rest of the difference from the 14.5 minutes a checkerboard of the CI run on
2cb7502 is this machine's speed, not the design: the tree of dc7810e takes as
long as the coupled assist does here.

## Model's column wires from the redrawn core

The model kept its own write and read bitline wires (10 and 13 fF, the
earlier core's) beside the column decks' 11 fF (WBL), 14.5 fF (WBLB), 11 fF
(RBL) and 17.4 fF (VDDC) of the redrawn core's extraction, and its assist deck
typed the latter in as literals. The four are now named constants of the
model at the extracted figures, and the assist deck takes them from there.
The model's code was run at each checkerboard point of the macro
configuration (16 points, corners ss, sf, fs, ff and tt at 0.70, 0.75 and
1.32 V and tt at 1.2 V, with the headers of a sign-off run and the extracted
core's netlist, `rhovell.trim.choose_code` on the tree after the change; at
0.70 V also on the tree before, and at 0.75 and 1.32 V against the codes
that the checkerboards of the CI run on 7ae221a logged) and is the same at
every point: code 1 at ss and sf, 0.75 V and at sf, 0.70 V,
code 3 at ss, 0.70 V (no code meets the model's rule there), code 0
elsewhere.

## Stand-ins for the checkerboard stops at 0.75 V

The checkerboard stops at ss and sf, 0.75 V ('Checkerboard stops after the
coupled assist') void every row that reads those runs, not only array_0v75:
read_access and array_code_from_model had no figure in the CI run on
117ca99 either, and neither was on the pending list, which is part of why
that run ended SIGNOFF FAIL. Both are now listed as 'tool:' with the same
cause, and project rows read their figures from the stand-in runs:
read_access_shunt_sf and code_from_model_shunt_sf from array_0v75_shunt_sf,
read_access_step_ss and code_from_model_step_ss from array_0v75_step_ss.
They share those runs, so they cost no run time.

The checkerboard bench takes a largest time step (tmax, in s, at most the
deck's own 1 ns), and the row array_0v75_step_ss runs the ss point with
0.5 ns, the copy that ran through when every shunted copy stopped. Run as a
row (`signoff sim signoff/rhovell.toml trimmed_array --corner ss --at
vdd=0.75 --at tmax=5e-10` on the tree after 29bc97f): the model's code 1,
0 bit errors, 9.805 ns worst access, 8511 time points and 1214 s of ngspice
analysis (22.0 minutes of wall time in all).

## The stop at tt, 1.32 V gone with the coupled assist

The CI run on 117ca99 measured a figure for array_1v32, so its tt, 1.32 V
point, which had stopped at 652.294 ns on the earlier assist, ran through.
Run alone (`signoff sim signoff/rhovell.toml trimmed_array --corner tt --at
vdd=1.32` on the tree after 29bc97f) it read 0 bit errors at the model's
code 0 (0.832 ns worst access), as its shunted stand-in had. The 'tool:'
row of array_1v32 is removed from the pending list, since nothing fails
under it, and with it the stand-in row array_1v32_shunt, which would run the
same checkerboard a second time (about 22 CPU-minutes on this machine) with
nothing left to stand in for.

## vmin-check beside the stand-in rows

`signoff sim` runs a bench at every at-point of its rows, so with the
stand-in rows the checkerboard of `make vmin-check` made three run folders
(plain, shunted and with the 0.5 ns step) and the wm run two, and the script
refused them after running all three. The checkerboard bench now reads a
shunt or a largest step of 0 as none, as the wm deck does, and vmin-check
passes `--at rshunt=0 --at tmax=0` to the checkerboard and `--at rshunt=0`
to wm, so each makes one run folder.

## Whole CI on b0cf52e

The whole CI run on b0cf52e (`CI=true HOME=$(mktemp -d) bash .ci/run` on a
clean clone, nothing else on the machine) ended green in 95.8 minutes on 8
cores: SIGNOFF OPEN for the macro, with its five failed items (array_0v75,
read_access, array_code_from_model, wm_mean, wm_repeatable) and the goal
wm_4sigma_mv all on the pending list, and SIGNOFF PASS for the core, whose
configuration ran beside the macro's and ended after about 10 minutes. Its
solver stops, all with 'timestep too small' at a timestep of 1.25e-21 s:

- the checkerboard at ss, 0.75 V at 528.25 ns and at sf, 0.75 V at
  927.635 ns, the same points and times as in the single runs ('Checkerboard
  stops after the coupled assist'); their stand-ins ran through (ss with a
  0.5 ns largest step: 0 bit errors, 9.805 ns; sf with a 1 Tohm shunt: 0 bit
  errors, 5.981 ns);
- the checkerboard at ff, 0.70 V (stretch) at 255.404 ns, reported on the WA0
  bench buffer, as on 2cb7502;
- mismatch sample 12 of the write margin at code 3 at 26.16 ns of its sixth
  bisection step ('Write-margin stop in one sample'); its stand-in rows ran
  through.

Against the CI run on 2cb7502 (earlier assist) the tt, 1.32 V and tt, 0.70 V
checkerboards now run to their end with 0 bit errors, and the stops at ss and
sf, 0.75 V are new. The core extracted with the coupling capacitors, DRC,
LVS and core_column at tt, ss and ff passed, and all four planted faults
were caught. Per-bench CPU-minutes are in the README's run-time section.

## Model minimum supply against transistors, coupled assist

`make vmin-check SHMOO_JOBS=6` on the model shmoo of 0f73489 (62.3
CPU-minutes, 20.3 minutes of wall time, after the whole CI run had ended)
read 0 bit errors on the extracted core at ss, -40 C, 0.72 V (code 1) and
0.70 V (code 3), and the window's slack on the schematic column fell from
6.00 to 3.22 ns there, so the model's ss minimum of 0.72 V holds. At sf the
checkerboards at 0.66, 0.65 and 0.63 V (code 1, 1 and 3) all stopped with
'timestep too small', at 429.9, 330.6 and 1981.8 ns; these stops were not
taken apart. The half-select bench gave the window's slack at sf, 5.57 ns at
0.65 V and 2.43 ns at 0.63 V, as the model says.

The script's first report of that run wrote 'None bit errors' for the
stopped runs and said the model disagreed at sf: a stopped checkerboard was
read as a result. A stop at or above the checked minimum now leaves the
corner undecided, with its own test, and the report was written again from
the same run folders (`scripts/vmin_check.py --reuse`, which marks their CPU
time as not recorded).

## Write-margin bisection from the run's own supply

The wm and model_wm decks began their bisection at a top level of 0.75 V
whatever the supply, so at any other supply their first bracket was wrong
(found in a review of the coupled assist's changes; no row runs them above
0.75 V). Both now start from the run's supply. At 0.75 V the steps are the
same: three samples of wm at ss, -40 C, code 3 (`signoff sim ... --samples 3`)
gave the same bisection steps as the CI run on b0cf52e and the same write
margins (142.97, 155.27 and 114.26 mV). The model bench, whose model_wm deck
runs at 0.75 V only, was rerun at ss (`signoff sim signoff/rhovell.toml model
--corner ss --at vdd=0.75`) and gave the CI run's figures (wm_error_mv 7.88,
droop at code 3 29.53 %); the other four corners were not rerun.

## Guard band of codes 1 to 3 against a weak die

The tester's guard band of each code was the worst temperature shift of the
model's programmed minimum supply. At codes 1 to 3 that minimum is set by the
self-test's floor or, at ss, by the write window, and it moved by 10 mV at
most, so the band was 20 mV and each code had to pass at 0.73 V. A die whose
own write sets its minimum moves much more with temperature, but for the
nominal die of every corner the write's limit lies under the floor, so its
shift never entered the band. The project row guard_die_writes (bench
guard_die) raises one schematic column's write-driver low level until the
write sets the die's 27 C minimum at a code's pass line, applies the tester's
rule, and writes at 0.75 V at -40 and 125 C at the programmed code. On the
guard bands of the model shmoo on 8074960 it failed at -40 C at ss and sf at
each of codes 1 to 3 (low levels of 162.54 to 191.05 mV at 0.73 V,
`signoff sim`), and every die wrote at 125 C.

Fix, at the first attempt: the shmoo also takes, at every pass line from 0.66
to 0.74 V, a die whose bitline low level is the model's nominal write margin
at that line at 27 C, and finds its minimum at -40 and 125 C from its write
alone, without the floor. The tester steps each code's band up from the
programmed minimum's until the die at the band's own pass line is covered.
In the shmoo on 4e58b21 that die needs 0.73 to 0.74 V at -40 C at every
corner and code when it passes at 0.68 V, so the band is 70 mV at every code
and code 0 keeps its band. guard_die then read no failed write at ss and sf,
codes 1 to 3 (low levels of 130.16 to 156.72 mV at 0.68 V, `signoff sim`).
At ss the code-3 die was programmed to code 2, which also passed its line.
At ss, code 1 the model put the nominal write margin at 0.68 V, 27 C at
137.9 mV against the bench's 130.16 mV.

The shmoo with the weak die, run on the block simulations that the shmoo on
8074960 had left (139.5 CPU-minutes, 32.4 minutes on 5 jobs), took 81.0
CPU-minutes (21.6 minutes) and characterised 17 to 24 supplies a corner; the
rerun on 4e58b21 took 39.2 CPU-minutes. At ss the model's programmed minimum
at 27 C (0.71 V, window) now lies above the 0.68 V pass line. The
half-select bench at ss, 27 C, 0.68 V, code 1 wrote and read without error
with 2.40 ns of window slack (`signoff sim`, no mismatch), so the window rule
of 5 ns, which the self-test cannot see, is what puts the model's minimum
there.

The whole CI on 82a0b6c (clean clone) ended green in 97.2 minutes on 8
cores, with the same solver stops and figures as the run on b0cf52e.
guard_die took 8.8 CPU-minutes over its six runs and read the figures of the
single runs above.
