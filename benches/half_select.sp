Rhovell half-selected cells on drooped columns

.param code=3

Vdd vdd 0 {vdd}

* stimulus
* Three cycles at 20 MHz on row 0: write 1, write 0, then read. Data and
* write enable move mid low phase.
Vclk clk_in 0 pwl(0 0 5n 0 5.15n {vdd} 30n {vdd} 30.15n 0
+ 55n 0 55.15n {vdd} 80n {vdd} 80.15n 0
+ 105n 0 105.15n {vdd} 130n {vdd} 130.15n 0)
Vcen cen_in 0 pwl(0 {vdd} 1u {vdd})
Vwen wen_in 0 pwl(0 {vdd} 92.5n {vdd} 92.65n 0)
Vdata d_in 0 pwl(0 {vdd} 42.5n {vdd} 42.65n 0)
Vaddress a_in 0 pwl(0 0 1u 0)
Vwa0 wa0_in 0 pwl(0 {vdd*(code - 2*floor(code/2))} 1u {vdd*(code - 2*floor(code/2))})
Vwa1 wa1_in 0 pwl(0 {vdd*floor(code/2)} 1u {vdd*floor(code/2)})

* input buffers
* They drive the latched inputs directly, and every input moves only in the
* low phase, so the input latches are left out to save run time.
Xbclk clk clk_in vdd 0 sg13g2_buf_2
Xbcen cenl cen_in vdd 0 sg13g2_buf_2
Xbwen wenl wen_in vdd 0 sg13g2_buf_2
Xbdata dl d_in vdd 0 sg13g2_buf_2
Xbaddress al a_in vdd 0 sg13g2_buf_2
Xbwa0 wa0 wa0_in vdd 0 sg13g2_buf_2
Xbwa1 wa1 wa1_in vdd 0 sg13g2_buf_2

* control and decoder
Xctrl clk cenl wenl le wde wwe rph pre_n hdr pdp vdd 0 rhovell_ctrl
Xdec al al al al wwe rph
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 rhovell_rowdec

* column of ones
* Rows 1 to 15 hold the discharging 1. A write of 0 pulls WBL low under 15
* high Q nodes, and the read of row 0 sees 15 leaking read stacks.
Xassist_one hdr pdp wa0 wa1 vddc_one vdd 0 rhovell_assist
Xdriver_one dl wde wbl_one wblb_one 0 vdd 0 rhovell_wdrv
Xprecharge_one rbl_one pre_n vdd rhovell_precharge
Xread_one rbl_one rph q_one vdd 0 rhovell_rdpath
Xone0 wwl0 rwl0 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone1 wwl1 rwl1 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone2 wwl2 rwl2 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone3 wwl3 rwl3 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone4 wwl4 rwl4 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone5 wwl5 rwl5 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone6 wwl6 rwl6 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone7 wwl7 rwl7 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone8 wwl8 rwl8 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone9 wwl9 rwl9 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone10 wwl10 rwl10 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone11 wwl11 rwl11 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone12 wwl12 rwl12 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone13 wwl13 rwl13 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone14 wwl14 rwl14 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell
Xone15 wwl15 rwl15 wbl_one wblb_one rbl_one vddc_one vdd 0 rhovell_bitcell

* column of zeros
* Rows 1 to 15 hold 0, the deeper-drooping pattern. A write of 1 pulls WBLB
* low under 15 high QB nodes.
Xassist_zero hdr pdp wa0 wa1 vddc_zero vdd 0 rhovell_assist
Xdriver_zero dl wde wbl_zero wblb_zero 0 vdd 0 rhovell_wdrv
Xprecharge_zero rbl_zero pre_n vdd rhovell_precharge
Xread_zero rbl_zero rph q_zero vdd 0 rhovell_rdpath
Xzero0 wwl0 rwl0 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero1 wwl1 rwl1 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero2 wwl2 rwl2 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero3 wwl3 rwl3 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero4 wwl4 rwl4 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero5 wwl5 rwl5 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero6 wwl6 rwl6 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero7 wwl7 rwl7 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero8 wwl8 rwl8 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero9 wwl9 rwl9 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero10 wwl10 rwl10 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero11 wwl11 rwl11 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero12 wwl12 rwl12 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero13 wwl13 rwl13 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero14 wwl14 rwl14 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell
Xzero15 wwl15 rwl15 wbl_zero wblb_zero rbl_zero vddc_zero vdd 0 rhovell_bitcell

* output loads
Xload_one qload_one q_one vdd 0 sg13g2_inv_1
Cq_one q_one 0 10f
Xload_zero qload_zero q_zero vdd 0 sg13g2_inv_1
Cq_zero q_zero 0 10f

* column wire of the drawn core
Cwbl_one wbl_one 0 11f
Cwblb_one wblb_one 0 14.5f
Crbl_one rbl_one 0 11f
Cvddc_one vddc_one 0 17.4f
Cwbl_zero wbl_zero 0 11f
Cwblb_zero wblb_zero 0 14.5f
Crbl_zero rbl_zero 0 11f
Cvddc_zero vddc_zero 0 17.4f

* the other 14 columns on the shared lines
* Word lines carry 14 more cells' gates and the whole row's wire (33 fF on
* WWL, 27 fF on RWL). Read phase and precharge carry 14 more read paths.
Cwde wde 0 28f
* HDR and PDP carry 14 more columns' gates (2.5 fF of header each, and 10.3 fF
* of K drivers, PDP's charge per column at tt, 1.2 V) and the whole line's wire
* in the extracted core (27.9 and 38.4 fF).
Chdr hdr 0 62.9f
Cpdp pdp 0 183f
Cle le 0 50f
Crph rph 0 28f
Cpre pre_n 0 28f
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
Crwl0 rwl0 0 35f
Crwl1 rwl1 0 35f
Crwl2 rwl2 0 35f
Crwl3 rwl3 0 35f
Crwl4 rwl4 0 35f
Crwl5 rwl5 0 35f
Crwl6 rwl6 0 35f
Crwl7 rwl7 0 35f
Crwl8 rwl8 0 35f
Crwl9 rwl9 0 35f
Crwl10 rwl10 0 35f
Crwl11 rwl11 0 35f
Crwl12 rwl12 0 35f
Crwl13 rwl13 0 35f
Crwl14 rwl14 0 35f
Crwl15 rwl15 0 35f

* row 0 starts at 0 in both columns
.ic v(xone0.q)=0 v(xone0.qb)={vdd} v(xzero0.q)=0 v(xzero0.qb)={vdd}
.ic v(xone1.q)={vdd} v(xone1.qb)=0 v(xone2.q)={vdd} v(xone2.qb)=0
.ic v(xone3.q)={vdd} v(xone3.qb)=0 v(xone4.q)={vdd} v(xone4.qb)=0
.ic v(xone5.q)={vdd} v(xone5.qb)=0 v(xone6.q)={vdd} v(xone6.qb)=0
.ic v(xone7.q)={vdd} v(xone7.qb)=0 v(xone8.q)={vdd} v(xone8.qb)=0
.ic v(xone9.q)={vdd} v(xone9.qb)=0 v(xone10.q)={vdd} v(xone10.qb)=0
.ic v(xone11.q)={vdd} v(xone11.qb)=0 v(xone12.q)={vdd} v(xone12.qb)=0
.ic v(xone13.q)={vdd} v(xone13.qb)=0 v(xone14.q)={vdd} v(xone14.qb)=0
.ic v(xone15.q)={vdd} v(xone15.qb)=0
.ic v(xzero1.q)=0 v(xzero1.qb)={vdd} v(xzero2.q)=0 v(xzero2.qb)={vdd}
.ic v(xzero3.q)=0 v(xzero3.qb)={vdd} v(xzero4.q)=0 v(xzero4.qb)={vdd}
.ic v(xzero5.q)=0 v(xzero5.qb)={vdd} v(xzero6.q)=0 v(xzero6.qb)={vdd}
.ic v(xzero7.q)=0 v(xzero7.qb)={vdd} v(xzero8.q)=0 v(xzero8.qb)={vdd}
.ic v(xzero9.q)=0 v(xzero9.qb)={vdd} v(xzero10.q)=0 v(xzero10.qb)={vdd}
.ic v(xzero11.q)=0 v(xzero11.qb)={vdd} v(xzero12.q)=0 v(xzero12.qb)={vdd}
.ic v(xzero13.q)=0 v(xzero13.qb)={vdd} v(xzero14.q)=0 v(xzero14.qb)={vdd}
.ic v(xzero15.q)=0 v(xzero15.qb)={vdd}
.ic v(rbl_one)={vdd} v(rbl_zero)={vdd}

* output latches start at 1, so the read of 0 must move them
.ic v(xread_one.x)=0 v(xread_zero.x)=0

* Default current, voltage and charge tolerances. Looser ones (abstol 1e-10,
* vntol 1e-5, chgtol 1e-13) ran a third faster, but let one step cross several
* control-chain edges: they put the headers' return 0.77 ns late at sf, -40 C,
* 0.64 V, and stopped one mismatch sample in the solver at fs, -40 C, 0.75 V.
.option method=gear reltol=1e-4 klu

.control
save v(clk) v(hdr) v(vddc_one) v(vddc_zero) v(rbl_one) v(rbl_zero) v(q_one) v(q_zero)
+ v(xone0.q) v(xone0.qb) v(xone1.q) v(xone1.qb) v(xone2.q) v(xone2.qb) v(xone3.q) v(xone3.qb)
+ v(xone4.q) v(xone4.qb) v(xone5.q) v(xone5.qb) v(xone6.q) v(xone6.qb) v(xone7.q) v(xone7.qb)
+ v(xone8.q) v(xone8.qb) v(xone9.q) v(xone9.qb) v(xone10.q) v(xone10.qb) v(xone11.q) v(xone11.qb)
+ v(xone12.q) v(xone12.qb) v(xone13.q) v(xone13.qb) v(xone14.q) v(xone14.qb) v(xone15.q) v(xone15.qb)
+ v(xzero0.q) v(xzero0.qb) v(xzero1.q) v(xzero1.qb) v(xzero2.q) v(xzero2.qb) v(xzero3.q) v(xzero3.qb)
+ v(xzero4.q) v(xzero4.qb) v(xzero5.q) v(xzero5.qb) v(xzero6.q) v(xzero6.qb) v(xzero7.q) v(xzero7.qb)
+ v(xzero8.q) v(xzero8.qb) v(xzero9.q) v(xzero9.qb) v(xzero10.q) v(xzero10.qb) v(xzero11.q) v(xzero11.qb)
+ v(xzero12.q) v(xzero12.qb) v(xzero13.q) v(xzero13.qb) v(xzero14.q) v(xzero14.qb) v(xzero15.q) v(xzero15.qb)
set wr_singlescale
set wr_vecnames

* three cycles
tran 100p 156n 0 1n
wrdata half_select.txt v(clk) v(hdr) v(vddc_one) v(vddc_zero) v(rbl_one) v(rbl_zero) v(q_one) v(q_zero)
+ v(xone0.q) v(xone0.qb) v(xone1.q) v(xone1.qb) v(xone2.q) v(xone2.qb) v(xone3.q) v(xone3.qb)
+ v(xone4.q) v(xone4.qb) v(xone5.q) v(xone5.qb) v(xone6.q) v(xone6.qb) v(xone7.q) v(xone7.qb)
+ v(xone8.q) v(xone8.qb) v(xone9.q) v(xone9.qb) v(xone10.q) v(xone10.qb) v(xone11.q) v(xone11.qb)
+ v(xone12.q) v(xone12.qb) v(xone13.q) v(xone13.qb) v(xone14.q) v(xone14.qb) v(xone15.q) v(xone15.qb)
+ v(xzero0.q) v(xzero0.qb) v(xzero1.q) v(xzero1.qb) v(xzero2.q) v(xzero2.qb) v(xzero3.q) v(xzero3.qb)
+ v(xzero4.q) v(xzero4.qb) v(xzero5.q) v(xzero5.qb) v(xzero6.q) v(xzero6.qb) v(xzero7.q) v(xzero7.qb)
+ v(xzero8.q) v(xzero8.qb) v(xzero9.q) v(xzero9.qb) v(xzero10.q) v(xzero10.qb) v(xzero11.q) v(xzero11.qb)
+ v(xzero12.q) v(xzero12.qb) v(xzero13.q) v(xzero13.qb) v(xzero14.q) v(xzero14.qb) v(xzero15.q) v(xzero15.qb)
.endc

.end
