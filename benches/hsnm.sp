Rhovell hold static noise margin

* cell in hold
Xc 0 0 vdd vdd vdd vdd vdd 0 rhovell_bitcell
Vdd vdd 0 {vdd}

* forcing sources on the storage nodes
* Each reaches its node through a resistor that alter switches between a short
* and an open, so the cell stays closed and both curves come from the same
* mismatch draw.
Rq xc.q forceq 1e15
Vq forceq 0 0
Rqb xc.qb forceqb 1e15
Vqb forceqb 0 0

.csparam supply={vdd}

.control
save v(xc.q) v(xc.qb)
set wr_singlescale
set wr_vecnames
set numdgt=10

* curve of the QB inverter: force Q
alter rq 1e-3
dc vq 0 $&supply 2m
wrdata hsnm_q_to_qb.txt v(xc.qb)

* curve of the Q inverter: force QB
alter rq 1e15
alter rqb 1e-3
dc vqb 0 $&supply 2m
wrdata hsnm_qb_to_q.txt v(xc.q)
.endc

.end
