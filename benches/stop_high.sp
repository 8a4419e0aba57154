Rhovell write with the clock stopped high

.param code=3

Vdd vdd 0 {vdd}

* stimulus, one write of 0 to row 0 with the clock held high for 10 us
Vclk clk_in 0 pwl(0 0 5n 0 5.15n {vdd} 10.005u {vdd} 10.00515u 0)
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
Xdriver dl wde wbl wblb 0 vdd 0 rhovell_wdrv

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

* every cell starts holding 1, so the write flips row 0
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)={vdd} v(xcell15.qb)=0

.option method=gear reltol=1e-4 klu

.control
save v(clk) v(hdr) v(vddc)
+ v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb)
+ v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb)
+ v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb)
+ v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb)
+ v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb)
+ v(xcell15.q) v(xcell15.qb)
set wr_singlescale
set wr_vecnames

* the write and the held clock
* The step limit of 5 ns serves the 10 us hold, where nothing moves. The
* write window is held to fine steps by the edges and the error control.
tran 100p 10.03u 0 5n
wrdata stop_high.txt v(clk) v(hdr) v(vddc)
+ v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb)
+ v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb)
+ v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb)
+ v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb)
+ v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb)
+ v(xcell15.q) v(xcell15.qb)
.endc

.end
