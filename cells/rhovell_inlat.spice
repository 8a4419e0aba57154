* Rhovell input latch

.subckt rhovell_inlat D EN Q VDD VSS

* invert the clock
* Drives one input-stage gate and one keeper gate.
XPC ENB EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNC ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* pass D while EN is low
* Stacked pair sized so X follows D well inside the low phase at ss.
XPD1 PD D VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPD2 X EN PD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XND2 X ENB ND VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XND1 ND D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* buffer X for the keeper
* Minimum size, it sees only the keeper gates.
XPF Y X VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XNF Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* hold X while EN is high
* Gated off while transparent, so it never fights the input stage.
XPK1 PK Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPK2 X ENB PK VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XNK2 X EN NK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNK1 NK Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* drive Q
* Edges under 1 ns into 15 fF at ss, 0.75 V, -40 C.
XPQ Q X VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XNQ Q X VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1

.ends rhovell_inlat
