Rhovell column supply droop at each assist code

.param code=3

.include droop_column.inc

.option method=gear reltol=1e-4 klu

.control
save v(hdr) v(pdp) v(vddc_a) v(vddc_b)
set wr_singlescale
set wr_vecnames
set numdgt=8

* one write at each code
alterparam code = 0
reset
tran 100p 30n 0 1n
wrdata droop_code0.txt v(hdr) v(pdp) v(vddc_a) v(vddc_b)

alterparam code = 1
reset
tran 100p 30n 0 1n
wrdata droop_code1.txt v(hdr) v(pdp) v(vddc_a) v(vddc_b)

alterparam code = 2
reset
tran 100p 30n 0 1n
wrdata droop_code2.txt v(hdr) v(pdp) v(vddc_a) v(vddc_b)

alterparam code = 3
reset
tran 100p 30n 0 1n
wrdata droop_code3.txt v(hdr) v(pdp) v(vddc_a) v(vddc_b)
.endc

.end
