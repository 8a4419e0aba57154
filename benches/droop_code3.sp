Rhovell column supply droop at code 3

.param code=3

.include droop_column.inc

.option method=gear reltol=1e-4 klu

.control
save v(hdr) v(pdp) v(vddc_a) v(vddc_b)
set wr_singlescale
set wr_vecnames
set numdgt=8

* one write at code 3
tran 100p 30n 0 1n
wrdata droop_code3.txt v(hdr) v(pdp) v(vddc_a) v(vddc_b)
.endc

.end
