* Rhovell 8T bitcell

.subckt rhovell_bitcell WWL RWL WBL WBLB RBL VDDC VDD VSS

* pull-ups: sources on the column supply, n-well on VDD
* Long and narrow so that a drooped VDDC loses the fight against PG.
XPU0 Q QB VDDC VDD sg13_lv_pmos w=0.15u l=0.20u ng=1
XPU1 QB Q VDDC VDD sg13_lv_pmos w=0.15u l=0.20u ng=1

* pull-downs
* PD 0.30 against PG 0.22 keeps a half-selected read-like state stable.
XPD0 Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPD1 QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* write pass gates
XPG0 WBL WWL Q VSS sg13_lv_nmos w=0.22u l=0.13u ng=1
XPG1 WBLB WWL QB VSS sg13_lv_nmos w=0.22u l=0.13u ng=1

* read stack, decoupled from the storage nodes
* RPD sits on Q, so a stored 1 discharges RBL. 0.40 um sets the read current.
XRPD RS Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XRPG RBL RWL RS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

.ends rhovell_bitcell
