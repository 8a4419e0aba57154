* Rhovell droop bench, two columns and their shared lines

Vdd vdd 0 {vdd}

* stimulus, one write to row 0
* Column A is written 0 and column B 1, so each keeps its solid pattern.
Vclk clk_in 0 pwl(0 0 2n 0 2.15n {vdd} 27n {vdd} 27.15n 0)
Vcen cen_in 0 pwl(0 {vdd} 1u {vdd})
Vwen wen_in 0 pwl(0 {vdd} 1u {vdd})
Vzero zero_in 0 pwl(0 0 1u 0)
Vone one_in 0 pwl(0 {vdd} 1u {vdd})
Vaddress a_in 0 pwl(0 0 1u 0)
Vwa0 wa0_in 0 pwl(0 {vdd*(code - 2*floor(code/2))} 1u {vdd*(code - 2*floor(code/2))})
Vwa1 wa1_in 0 pwl(0 {vdd*floor(code/2)} 1u {vdd*floor(code/2)})

* input buffers
Xbclk clk clk_in vdd 0 sg13g2_buf_2
Xbcen cenl cen_in vdd 0 sg13g2_buf_2
Xbwen wenl wen_in vdd 0 sg13g2_buf_2
Xbzero dzero zero_in vdd 0 sg13g2_buf_2
Xbone done one_in vdd 0 sg13g2_buf_2
Xbaddress al a_in vdd 0 sg13g2_buf_2
Xbwa0 wa0 wa0_in vdd 0 sg13g2_buf_2
Xbwa1 wa1 wa1_in vdd 0 sg13g2_buf_2

* control and decoder
Xctrl clk cenl wenl le wde wwe rph pre_n hdr pdp vdd 0 rhovell_ctrl
Xdec al al al al wwe rph
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 rhovell_rowdec

* column A, all cells 0
Xassist_a hdr pdp wa0 wa1 vddc_a vdd 0 rhovell_assist
Xdriver_a dzero wde wbl_a wblb_a 0 vdd 0 rhovell_wdrv
Xcell_a0 wwl0 rwl0 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a1 wwl1 rwl1 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a2 wwl2 rwl2 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a3 wwl3 rwl3 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a4 wwl4 rwl4 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a5 wwl5 rwl5 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a6 wwl6 rwl6 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a7 wwl7 rwl7 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a8 wwl8 rwl8 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a9 wwl9 rwl9 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a10 wwl10 rwl10 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a11 wwl11 rwl11 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a12 wwl12 rwl12 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a13 wwl13 rwl13 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a14 wwl14 rwl14 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Xcell_a15 wwl15 rwl15 wbl_a wblb_a vdd vddc_a vdd 0 rhovell_bitcell
Cwbl_a wbl_a 0 11f
Cwblb_a wblb_a 0 14.5f
Cvddc_a vddc_a 0 17.4f

* column B, all cells 1
Xassist_b hdr pdp wa0 wa1 vddc_b vdd 0 rhovell_assist
Xdriver_b done wde wbl_b wblb_b 0 vdd 0 rhovell_wdrv
Xcell_b0 wwl0 rwl0 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b1 wwl1 rwl1 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b2 wwl2 rwl2 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b3 wwl3 rwl3 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b4 wwl4 rwl4 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b5 wwl5 rwl5 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b6 wwl6 rwl6 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b7 wwl7 rwl7 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b8 wwl8 rwl8 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b9 wwl9 rwl9 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b10 wwl10 rwl10 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b11 wwl11 rwl11 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b12 wwl12 rwl12 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b13 wwl13 rwl13 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b14 wwl14 rwl14 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Xcell_b15 wwl15 rwl15 wbl_b wblb_b vdd vddc_b vdd 0 rhovell_bitcell
Cwbl_b wbl_b 0 11f
Cwblb_b wblb_b 0 14.5f
Cvddc_b vddc_b 0 17.4f

* the other 14 columns on the shared lines
* Word lines carry 14 more cells' gates and 33 fF of wire, latch enable the
* 22 input latches and their wire.
Cwde wde 0 28f
* HDR and PDP carry 14 more columns' gates (2.5 fF of header each, and 10.3 fF
* of K drivers, PDP's charge per column at tt, 1.2 V) and the whole line's wire
* in the extracted core (27.9 and 38.4 fF).
Chdr hdr 0 62.9f
Cpdp pdp 0 183f
Cle le 0 50f
Cwwl0 wwl0 0 42f
Cwwl1 wwl1 0 42f
Cwwl2 wwl2 0 42f
Cwwl3 wwl3 0 42f
Cwwl4 wwl4 0 42f
Cwwl5 wwl5 0 42f
Cwwl6 wwl6 0 42f
Cwwl7 wwl7 0 42f
Cwwl8 wwl8 0 42f
Cwwl9 wwl9 0 42f
Cwwl10 wwl10 0 42f
Cwwl11 wwl11 0 42f
Cwwl12 wwl12 0 42f
Cwwl13 wwl13 0 42f
Cwwl14 wwl14 0 42f
Cwwl15 wwl15 0 42f

* solid patterns
.ic v(xcell_a0.q)=0 v(xcell_a0.qb)={vdd} v(xcell_a1.q)=0 v(xcell_a1.qb)={vdd}
.ic v(xcell_a2.q)=0 v(xcell_a2.qb)={vdd} v(xcell_a3.q)=0 v(xcell_a3.qb)={vdd}
.ic v(xcell_a4.q)=0 v(xcell_a4.qb)={vdd} v(xcell_a5.q)=0 v(xcell_a5.qb)={vdd}
.ic v(xcell_a6.q)=0 v(xcell_a6.qb)={vdd} v(xcell_a7.q)=0 v(xcell_a7.qb)={vdd}
.ic v(xcell_a8.q)=0 v(xcell_a8.qb)={vdd} v(xcell_a9.q)=0 v(xcell_a9.qb)={vdd}
.ic v(xcell_a10.q)=0 v(xcell_a10.qb)={vdd} v(xcell_a11.q)=0 v(xcell_a11.qb)={vdd}
.ic v(xcell_a12.q)=0 v(xcell_a12.qb)={vdd} v(xcell_a13.q)=0 v(xcell_a13.qb)={vdd}
.ic v(xcell_a14.q)=0 v(xcell_a14.qb)={vdd} v(xcell_a15.q)=0 v(xcell_a15.qb)={vdd}
.ic v(xcell_b0.q)={vdd} v(xcell_b0.qb)=0 v(xcell_b1.q)={vdd} v(xcell_b1.qb)=0
.ic v(xcell_b2.q)={vdd} v(xcell_b2.qb)=0 v(xcell_b3.q)={vdd} v(xcell_b3.qb)=0
.ic v(xcell_b4.q)={vdd} v(xcell_b4.qb)=0 v(xcell_b5.q)={vdd} v(xcell_b5.qb)=0
.ic v(xcell_b6.q)={vdd} v(xcell_b6.qb)=0 v(xcell_b7.q)={vdd} v(xcell_b7.qb)=0
.ic v(xcell_b8.q)={vdd} v(xcell_b8.qb)=0 v(xcell_b9.q)={vdd} v(xcell_b9.qb)=0
.ic v(xcell_b10.q)={vdd} v(xcell_b10.qb)=0 v(xcell_b11.q)={vdd} v(xcell_b11.qb)=0
.ic v(xcell_b12.q)={vdd} v(xcell_b12.qb)=0 v(xcell_b13.q)={vdd} v(xcell_b13.qb)=0
.ic v(xcell_b14.q)={vdd} v(xcell_b14.qb)=0 v(xcell_b15.q)={vdd} v(xcell_b15.qb)=0
