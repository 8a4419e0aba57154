Rhovell drawn core, one column written and read through its ports

Vdd vdd 0 {vdd}

* stimulus
* Row 0 of column 0 is written with 1 and read, then written with 0 and
* read. The headers are off and PDP pulses during each write with WA0 and
* WA1 low, so K stays at VDD and the column supply floats at VDD. Every other
* word line is low and every other write bit line is high.
Vwbl wbl_in 0 pwl(0 {vdd} 60n {vdd} 60.15n 0 76n 0 76.15n {vdd})
Vwblb wblb_in 0 pwl(0 {vdd} 10n {vdd} 10.15n 0 26n 0 26.15n {vdd})
Vwwl wwl_in 0 pwl(0 0 13n 0 13.15n {vdd} 23n {vdd} 23.15n 0
+ 63n 0 63.15n {vdd} 73n {vdd} 73.15n 0)
Vhdr hdr_in 0 pwl(0 0 11n 0 11.15n {vdd} 25n {vdd} 25.15n 0
+ 61n 0 61.15n {vdd} 75n {vdd} 75.15n 0)
Vpdp pdp_in 0 pwl(0 0 15n 0 15.15n {vdd} 20n {vdd} 20.15n 0
+ 65n 0 65.15n {vdd} 70n {vdd} 70.15n 0)
Vpre pre_in 0 pwl(0 0 30n 0 30.15n {vdd} 54n {vdd} 54.15n 0
+ 80n 0 80.15n {vdd} 104n {vdd} 104.15n 0)
Vrwl rwl_in 0 pwl(0 0 32n 0 32.15n {vdd} 52n {vdd} 52.15n 0
+ 82n 0 82.15n {vdd} 102n {vdd} 102.15n 0)
Vlow low_in 0 pwl(0 0 110n 0)
Vhigh high_in 0 pwl(0 {vdd} 110n {vdd})

* input buffers
Xbwbl wbl0 wbl_in vdd 0 sg13g2_buf_2
Xbwblb wblb0 wblb_in vdd 0 sg13g2_buf_2
Xbwwl wwl0 wwl_in vdd 0 sg13g2_buf_2
Xbrwl rwl0 rwl_in vdd 0 sg13g2_buf_2
Xbhdr hdr hdr_in vdd 0 sg13g2_buf_2
Xbpdp pdp pdp_in vdd 0 sg13g2_buf_2
Xbpre pre_n pre_in vdd 0 sg13g2_buf_2
Xbwa0 wa0 low_in vdd 0 sg13g2_buf_2
Xbwa1 wa1 low_in vdd 0 sg13g2_buf_2
Xbwl wl_off low_in vdd 0 sg13g2_buf_2
Xbbl bl_idle high_in vdd 0 sg13g2_buf_2

* core
Xcore wwl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off rwl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wbl0 bl_idle bl_idle bl_idle
+ bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ bl_idle bl_idle wblb0 bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle
+ bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle bl_idle rbl0 rbl1 rbl2 rbl3 rbl4 rbl5
+ rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 hdr pdp wa0 wa1 pre_n vdd 0 rhovell_core

* sense RBL0
Xsense sensed rbl0 vdd 0 sg13g2_inv_1
Xload sensed_n sensed vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4 klu

.control
save v(rbl0) v(sensed) v(vdd)
tran 100p 110n
* A stored 1 discharges RBL0, so the sense inverter reads high.
meas tran read_one find v(sensed) at=50n
meas tran read_zero find v(sensed) at=100n
meas tran supply find v(vdd) at=100n
let errors = (read_one lt supply / 2) + (read_zero gt supply / 2)
print errors
.endc

.end
