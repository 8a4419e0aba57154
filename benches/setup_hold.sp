Rhovell input setup and hold

.param code=3

* levels of each input in the three spans its two edges cut, and the edge
* offsets from CLK rise
.param a_0=1 a_1=0 a_2=1 a_edge=0
.param d_0=0 d_1=0 d_2=0 d_edge=37.5n
.param cen_0=1 cen_1=1 cen_2=1 cen_edge=37.5n
.param wen_0=0 wen_1=0 wen_2=0 wen_edge=37.5n

* start states of row 0 and Q
.param row0=0 q_start=1

Vdd vdd 0 {vdd}

* stimulus, two accesses at the CLK rises at 5 and 55 ns
* Each input has an edge at its offset after each CLK rise. The input under
* test gets the trial offset, and every other input moves 37.5 ns after the
* first rise, mid low phase, or not at all.
Vclk clk_in 0 pwl(0 0 4.925n 0 5.075n {vdd} 29.925n {vdd} 30.075n 0
+ 54.925n 0 55.075n {vdd} 79.925n {vdd} 80.075n 0)
Vaddress a_in 0 pwl(0 {vdd*a_0} {4.925n+a_edge} {vdd*a_0} {5.075n+a_edge} {vdd*a_1}
+ {54.925n+a_edge} {vdd*a_1} {55.075n+a_edge} {vdd*a_2})
Vdata d_in 0 pwl(0 {vdd*d_0} {4.925n+d_edge} {vdd*d_0} {5.075n+d_edge} {vdd*d_1}
+ {54.925n+d_edge} {vdd*d_1} {55.075n+d_edge} {vdd*d_2})
Vcen cen_in 0 pwl(0 {vdd*cen_0} {4.925n+cen_edge} {vdd*cen_0} {5.075n+cen_edge} {vdd*cen_1}
+ {54.925n+cen_edge} {vdd*cen_1} {55.075n+cen_edge} {vdd*cen_2})
Vwen wen_in 0 pwl(0 {vdd*wen_0} {4.925n+wen_edge} {vdd*wen_0} {5.075n+wen_edge} {vdd*wen_1}
+ {54.925n+wen_edge} {vdd*wen_1} {55.075n+wen_edge} {vdd*wen_2})
Vwa0 wa0_in 0 pwl(0 {vdd*(code - 2*floor(code/2))} 1u {vdd*(code - 2*floor(code/2))})
Vwa1 wa1_in 0 pwl(0 {vdd*floor(code/2)} 1u {vdd*floor(code/2)})

* pin buffers
* The four address bits move together, between row 0 and row 15, so every
* predecoder and both row selects switch.
Xbclk clk clk_in vdd 0 sg13g2_buf_2
Xba0 a0 a_in vdd 0 sg13g2_buf_2
Xba1 a1 a_in vdd 0 sg13g2_buf_2
Xba2 a2 a_in vdd 0 sg13g2_buf_2
Xba3 a3 a_in vdd 0 sg13g2_buf_2
Xbd0 d0 d_in vdd 0 sg13g2_buf_2
Xbcen cen cen_in vdd 0 sg13g2_buf_2
Xbwen wen wen_in vdd 0 sg13g2_buf_2
Xbwa0 wa0 wa0_in vdd 0 sg13g2_buf_2
Xbwa1 wa1 wa1_in vdd 0 sg13g2_buf_2

* input latches of the pins that this column uses
Xla0 a0 le al0 vdd 0 rhovell_inlat
Xla1 a1 le al1 vdd 0 rhovell_inlat
Xla2 a2 le al2 vdd 0 rhovell_inlat
Xla3 a3 le al3 vdd 0 rhovell_inlat
Xld0 d0 le dl0 vdd 0 rhovell_inlat
Xlcen cen le cenl vdd 0 rhovell_inlat
Xlwen wen le wenl vdd 0 rhovell_inlat

* control, decoder, assist, write driver and read path of one column
Xctrl clk cenl wenl le wde wwe rph pre_n hdr pdp vdd 0 rhovell_ctrl
Xdec al0 al1 al2 al3 wwe rph
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 rhovell_rowdec
Xassist hdr pdp wa0 wa1 vddc vdd 0 rhovell_assist
Xdriver dl0 wde wbl wblb 0 vdd 0 rhovell_wdrv
Xprecharge rbl pre_n vdd rhovell_precharge
Xread rbl rph q vdd 0 rhovell_rdpath

* output load
Xload q_load q vdd 0 sg13g2_inv_1
Cq q 0 10f

* column of 16 cells
Xcell0 wwl0 rwl0 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell1 wwl1 rwl1 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell2 wwl2 rwl2 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell3 wwl3 rwl3 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell4 wwl4 rwl4 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell5 wwl5 rwl5 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell6 wwl6 rwl6 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell7 wwl7 rwl7 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell8 wwl8 rwl8 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell9 wwl9 rwl9 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell10 wwl10 rwl10 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell11 wwl11 rwl11 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell12 wwl12 rwl12 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell13 wwl13 rwl13 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell14 wwl14 rwl14 wbl wblb rbl vddc vdd 0 rhovell_bitcell
Xcell15 wwl15 rwl15 wbl wblb rbl vddc vdd 0 rhovell_bitcell

* column wire of the drawn core
Cwbl wbl 0 11f
Cwblb wblb 0 14.5f
Crbl rbl 0 11f
Cvddc vddc 0 17.4f

* the other 15 columns on the shared lines
* Word lines carry 15 more cells' gates and 33 fF of wire, read phase and
* precharge 15 more read paths and their wire. The latch enable carries the
* 15 input latches left out (1.6 fF of gate each at ss, 0.75 V, 1.8 fF at
* ff, 1.32 V) and the macro's 12 fF of wire.
Cwde wde 0 30f
* HDR and PDP carry 15 more columns' gates (2.5 fF of header each, and 10.3 fF
* of K drivers, PDP's charge per column at tt, 1.2 V) and the whole line's wire
* in the extracted core (27.9 and 38.4 fF).
Chdr hdr 0 65.4f
Cpdp pdp 0 193f
Cle le 0 40f
Crph rph 0 30f
Cpre pre_n 0 30f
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
Crwl0 rwl0 0 36f
Crwl1 rwl1 0 36f
Crwl2 rwl2 0 36f
Crwl3 rwl3 0 36f
Crwl4 rwl4 0 36f
Crwl5 rwl5 0 36f
Crwl6 rwl6 0 36f
Crwl7 rwl7 0 36f
Crwl8 rwl8 0 36f
Crwl9 rwl9 0 36f
Crwl10 rwl10 0 36f
Crwl11 rwl11 0 36f
Crwl12 rwl12 0 36f
Crwl13 rwl13 0 36f
Crwl14 rwl14 0 36f
Crwl15 rwl15 0 36f

* start states
* Rows 1 to 15 hold the discharging 1, so a read of 0 in row 0 sees 15
* leaking read stacks on RBL.
.ic v(xcell0.q)={vdd*row0} v(xcell0.qb)={vdd*(1-row0)}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xread.x)={vdd*(1-q_start)} v(rbl)={vdd}

* Default current, voltage and charge tolerances. With the looser ones of
* the column benches the latches resolved differently at ss, 0.75 V, -40 C
* within one bisection step of the boundary, and the hold came out a step
* late.
.option method=gear reltol=1e-4 klu
.csparam supply={vdd}

.control
save v(clk) v(a0) v(d0) v(cen) v(wen) v(q) v(xcell0.q) v(xcell15.q)

* searches
* Each search moves one input through two edges, one against each CLK rise,
* so that both directions of the input are judged in one run. A setup
* search expects each access to take the level after its edge, and a hold
* search the level before it. A step fails unless row 0, row 15 and Q hold
* the expected levels within a fifth of the supply of a rail after each
* access: after the first in the low phase at 42 ns, after the second at
* 83 ns, once the output latch has closed at CLK fall. A fails when the
* wrong row is read, D when the wrong value is written, CEN when a write is
* lost or a spurious one lands, and WEN when a read and a write are swapped.
* The address is judged on reads, because RWL rises with the read phase at
* CLK rise while WWL rises only after the write drivers have set the
* bitlines. A copy that wrote instead, at ss, 0.75 V, -40 C, picked the
* expected row at the read's last passing setup and hold steps.
set searches = ( setup_a hold_a setup_d hold_d setup_cen hold_cen setup_wen hold_wen )
set firsts = ( a_0 a_0 d_0 d_0 cen_0 cen_0 wen_0 wen_0 )
set middles = ( a_1 a_1 d_1 d_1 cen_1 cen_1 wen_1 wen_1 )
set lasts = ( a_2 a_2 d_2 d_2 cen_2 cen_2 wen_2 wen_2 )
set edges = ( a_edge a_edge d_edge d_edge cen_edge cen_edge wen_edge wen_edge )
set pins = ( a0 a0 d0 d0 cen cen wen wen )

* levels of the moving input before, between and after its edges
set level0 = ( 1 1 0 1 0 1 0 0 )
set level1 = ( 0 0 1 0 1 0 1 1 )
set level2 = ( 1 1 0 1 0 1 0 0 )

* levels of the other inputs in the first and second access
set a_first = ( 0 0 0 0 0 0 0 0 )
set a_second = ( 0 0 0 0 0 0 0 0 )
set d_first = ( 0 0 0 0 1 1 1 0 )
set d_second = ( 0 0 0 0 0 0 0 0 )
set cen_first = ( 1 1 1 1 1 1 1 1 )
set cen_second = ( 1 1 1 1 1 1 1 1 )
set wen_first = ( 0 0 1 1 1 1 0 0 )
set wen_second = ( 0 0 1 1 1 1 0 0 )

* start states and expected levels after each access
set row0_start = ( 0 0 0 0 0 0 0 1 )
set q_start = ( 1 0 0 0 1 1 0 0 )
set row0_first = ( 0 0 1 1 1 1 1 1 )
set row0_second = ( 0 0 0 0 1 1 1 0 )
set q_first = ( 0 1 0 0 1 1 0 1 )
set q_second = ( 1 0 0 0 1 1 1 1 )

* bisection ends, passing end first
* The range holds every boundary seen at ss, 0.75 V, -40 C (up to 1.19 ns)
* and at ff, 1.32 V, 125 C. Five steps leave 62.5 ps between the last pass
* and fail, and a search whose steps all pass or all fail gives no figure.
set goods = ( -0.5e-9 1.5e-9 -0.5e-9 1.5e-9 -0.5e-9 1.5e-9 -0.5e-9 1.5e-9 )
set bads = ( 1.5e-9 -0.5e-9 1.5e-9 -0.5e-9 1.5e-9 -0.5e-9 1.5e-9 -0.5e-9 )

* bisect each search, one two-access run a step
set index = 1
foreach search $searches
  set pin = $pins[$index]
  set first = $firsts[$index]
  set middle = $middles[$index]
  set last = $lasts[$index]
  set edge = $edges[$index]
  set good = $goods[$index]
  set bad = $bads[$index]

  * set the other inputs and the start states
  alterparam a_0 = $a_first[$index]
  alterparam a_1 = $a_second[$index]
  alterparam a_2 = $a_second[$index]
  alterparam a_edge = 37.5n
  alterparam d_0 = $d_first[$index]
  alterparam d_1 = $d_second[$index]
  alterparam d_2 = $d_second[$index]
  alterparam d_edge = 37.5n
  alterparam cen_0 = $cen_first[$index]
  alterparam cen_1 = $cen_second[$index]
  alterparam cen_2 = $cen_second[$index]
  alterparam cen_edge = 37.5n
  alterparam wen_0 = $wen_first[$index]
  alterparam wen_1 = $wen_second[$index]
  alterparam wen_2 = $wen_second[$index]
  alterparam wen_edge = 37.5n
  alterparam row0 = $row0_start[$index]
  alterparam q_start = $q_start[$index]

  * set the levels of the moving input
  alterparam $first = $level0[$index]
  alterparam $middle = $level1[$index]
  alterparam $last = $level2[$index]

  set step = 1
  while $step <= 5
    let trial = ($good + $bad) / 2
    set trial = "$&trial"
    alterparam $edge = $trial
    reset
    tran 100p 83.5n 0 1n

    * edges at the pins and levels after each access
    meas tran t_clock1 when v(clk)=$&supply/2 rise=1
    meas tran t_clock2 when v(clk)=$&supply/2 rise=2
    meas tran t_pin1 when v($pin)=$&supply/2 cross=1
    meas tran t_pin2 when v($pin)=$&supply/2 cross=2
    meas tran row0_1 find v(xcell0.q) at=42n
    meas tran row0_2 find v(xcell0.q) at=83n
    meas tran row15_1 find v(xcell15.q) at=42n
    meas tran row15_2 find v(xcell15.q) at=83n
    meas tran q_1 find v(q) at=42n
    meas tran q_2 find v(q) at=83n
    let edge1 = t_pin1 - t_clock1
    let edge2 = t_pin2 - t_clock2

    * judge the six levels
    let high = 0.8 * supply
    let low = 0.2 * supply
    let expect = $row0_first[$index]
    let pass = expect * (row0_1 gt high) + (1 - expect) * (row0_1 lt low)
    let expect = $row0_second[$index]
    let pass = pass * (expect * (row0_2 gt high) + (1 - expect) * (row0_2 lt low))
    let pass = pass * (row15_1 gt high) * (row15_2 gt high)
    let expect = $q_first[$index]
    let pass = pass * (expect * (q_1 gt high) + (1 - expect) * (q_1 lt low))
    let expect = $q_second[$index]
    let pass = pass * (expect * (q_2 gt high) + (1 - expect) * (q_2 lt low))
    if pass gt 0.5
      set good = "$trial"
    else
      set bad = "$trial"
    end
    echo "setup_hold_step $search $step offset $trial edge1 $&edge1 edge2 $&edge2 pass $&pass row0 $&row0_1 $&row0_2 row15 $&row15_1 $&row15_2 q $&q_1 $&q_2 expect $row0_first[$index] $row0_second[$index] 1 1 $q_first[$index] $q_second[$index]"
    let next = $step + 1
    set step = "$&next"
  end
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
