Rhovell write margin

.param code=3
.param level=0
* A shunt from every node to ground, in ohm (0 for none), only for the
* stand-in run of a sample where ngspice stops.
.param rshunt=0

* supplies
* The write driver's pull-down source sits at the trial level for the whole
* run, so WBL reaches it as soon as WDE rises and before WWL does.
Vdd vdd 0 {vdd}
Vlevel vssw 0 {level}

* stimulus, one write of 0 to row 0
Vclk clk_in 0 pwl(0 0 2n 0 2.15n {vdd} 27n {vdd} 27.15n 0)
Vcen cen_in 0 pwl(0 {vdd} 1u {vdd})
Vwen wen_in 0 pwl(0 {vdd} 1u {vdd})
Vdata d_in 0 pwl(0 0 1u 0)
Vaddress a_in 0 pwl(0 0 1u 0)
Vwa0 wa0_in 0 pwl(0 {vdd*(code - 2*floor(code/2))} 1u {vdd*(code - 2*floor(code/2))})
Vwa1 wa1_in 0 pwl(0 {vdd*floor(code/2)} 1u {vdd*floor(code/2)})

* input buffers
* They drive the latched inputs directly. Every input is static through
* the write, so the input latches are left out to save run time.
Xbclk clk clk_in vdd 0 sg13g2_buf_2
Xbcen cenl cen_in vdd 0 sg13g2_buf_2
Xbwen wenl wen_in vdd 0 sg13g2_buf_2
Xbdata dl d_in vdd 0 sg13g2_buf_2
Xbaddress al a_in vdd 0 sg13g2_buf_2
Xbwa0 wa0 wa0_in vdd 0 sg13g2_buf_2
Xbwa1 wa1 wa1_in vdd 0 sg13g2_buf_2

* control, decoder, assist and write driver of one column
Xctrl clk cenl wenl le wde wwe rph pre_n hdr pdp vdd 0 rhovell_ctrl
Xdec al al al al wwe rph
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 rhovell_rowdec
Xassist hdr pdp wa0 wa1 vddc vdd 0 rhovell_assist
Xdriver dl wde wbl wblb vssw vdd 0 rhovell_wdrv

* column of 16 cells
* The read bitline is tied to VDD, its precharged level. No read happens here.
Xcell0 wwl0 rwl0 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell1 wwl1 rwl1 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell2 wwl2 rwl2 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell3 wwl3 rwl3 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell4 wwl4 rwl4 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell5 wwl5 rwl5 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell6 wwl6 rwl6 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell7 wwl7 rwl7 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell8 wwl8 rwl8 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell9 wwl9 rwl9 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell10 wwl10 rwl10 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell11 wwl11 rwl11 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell12 wwl12 rwl12 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell13 wwl13 rwl13 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell14 wwl14 rwl14 wbl wblb vdd vddc vdd 0 rhovell_bitcell
Xcell15 wwl15 rwl15 wbl wblb vdd vddc vdd 0 rhovell_bitcell

* column wire of the drawn core
Cwbl wbl 0 11f
Cwblb wblb 0 14.5f
Cvddc vddc 0 17.4f

* the other 15 columns on the shared lines
* Word lines carry 15 more cells' gates and 33 fF of wire, latch enable the
* 22 input latches and their wire.
Cwde wde 0 30f
* HDR and PDP carry 15 more columns' gates (2.5 fF of header each, and 10.3 fF
* of K drivers, PDP's charge per column at tt, 1.2 V) and the whole line's wire
* in the extracted core (27.9 and 38.4 fF).
Chdr hdr 0 65.4f
Cpdp pdp 0 193f
Cle le 0 50f
Cwwl0 wwl0 0 43f
Cwwl1 wwl1 0 43f
Cwwl2 wwl2 0 43f
Cwwl3 wwl3 0 43f
Cwwl4 wwl4 0 43f
Cwwl5 wwl5 0 43f
Cwwl6 wwl6 0 43f
Cwwl7 wwl7 0 43f
Cwwl8 wwl8 0 43f
Cwwl9 wwl9 0 43f
Cwwl10 wwl10 0 43f
Cwwl11 wwl11 0 43f
Cwwl12 wwl12 0 43f
Cwwl13 wwl13 0 43f
Cwwl14 wwl14 0 43f
Cwwl15 wwl15 0 43f

* every cell starts holding 1
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)={vdd} v(xcell15.qb)=0

.option method=gear reltol=1e-4 klu
.csparam supply={vdd}
.csparam shunt={rshunt}

.control
save v(xcell0.q) v(xcell0.qb) v(hdr)
if $&shunt > 0
  option rshunt = $&shunt
end
set lo = -0.3
set hi = "$&supply"
set step = 1

* bisect the trial level, one write cycle a step
* A step passes when the cell holds 0 within a fifth of the supply of each
* rail at the end of the cycle, long after the headers are back on. Near the
* trip a write can leave both nodes below threshold, where the cell resolves
* over tens of ns, and such a step fails. The level source is altered in
* place, because a reset re-parses the whole column and costs a quarter of
* the run.
while $step <= 8
  let trial = ($lo + $hi) / 2
  set level = "$&trial"
  alter vlevel dc = $level
  tran 100p 52n 0 1n
  meas tran t_hdr_off when v(hdr)=$&supply/2 fall=1
  let late = t_hdr_off + 5n
  if late > 51n
    echo "Error: headers back on at $&t_hdr_off s, too late to judge the write"
    quit 1
  end
  meas tran q_end find v(xcell0.q) at=51n
  meas tran qb_end find v(xcell0.qb) at=51n
  if q_end < 0.2 * $&supply and qb_end > 0.8 * $&supply
    set pass = 1
    set lo = "$level"
    meas tran t_flip when v(xcell0.q)=$&supply/2 fall=1
    set probe = "$&t_flip"
    meas tran q_first find v(xcell0.q) at=$probe
    let first_mv = 1000 * q_first
    let first_whole = floor(first_mv)
    let first_rest = first_mv - first_whole
    set first_whole = "$&first_whole"
    set first_rest = "$&first_rest"
  else
    set pass = 0
    set hi = "$level"
  end
  echo "wm_step $step level $level pass $pass q $&q_end qb $&qb_end"
  let next = $step + 1
  set step = "$&next"
end

* rerun the last passing level after a reset
* Q is probed where it crossed mid-supply in that level's bisection step. A
* fresh mismatch draw would move that steep edge, so an equal reading shows
* that the sample was kept. The first reading is carried between plots as
* whole and fractional millivolts to keep its digits.
alterparam level = $lo
reset
if $&shunt > 0
  option rshunt = $&shunt
end
tran 100p 52n 0 1n
meas tran q_second find v(xcell0.q) at=$probe
let error = abs(1000 * q_second - $first_whole - $first_rest)
echo "wm_repeat level $lo q_first_mv $first_whole + $first_rest q_second $&q_second"
echo "repeat_error_mv = $&error"
.endc

.end
