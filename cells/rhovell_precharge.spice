* Rhovell read bitline precharge

.subckt rhovell_precharge RBL PRE_N VDD

* precharge RBL
* Restores a fully discharged RBL to 95 % within 5 ns at ss, 0.75 V, -40 C.
XPPRE RBL PRE_N VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1

.ends rhovell_precharge
