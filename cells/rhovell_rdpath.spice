* Rhovell read path, one column

.subckt rhovell_rdpath RBL RPH Q VDD VSS

* sense RBL with a high trip point
* Wide pMOS against a narrow nMOS puts the trip above mid-supply, so SO
* rises early as one read stack pulls RBL down.
XPSN SO RBL VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNSN SO RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* hold a high RBL
* Long L keeps it several times weaker than one read stack at ss, -40 C and
* several times stronger than 15 leaking stacks at ff, 125 C.
XPKP RBL SO VDD VDD sg13_lv_pmos w=0.15u l=1.00u ng=1

* invert the read phase
XPRP RPH_N RPH VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNRP RPH_N RPH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* pass SO while RPH is high
XPLD1 PL SO VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPLD2 X RPH_N PL VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XNLD2 X RPH NL VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNLD1 NL SO VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* buffer X for the keeper
XPF Y X VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XNF Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* hold X while RPH is low
* Gated off in the read phase, so it never fights the input stage.
XPK1 PK Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPK2 X RPH PK VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XNK2 X RPH_N NK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNK1 NK Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* drive Q
* A kit inverter and 10 fF of wire.
XPQ Q X VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XNQ Q X VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

.ends rhovell_rdpath
