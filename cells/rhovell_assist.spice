* Rhovell column write assist

.subckt rhovell_assist HDR PDP WA0 WA1 VDDC VDD VSS

* column header
* Off while the cells flip. 2 um pulls VDDC the last few mV back to VDD
* after the K restore, well before CLK falls at ss, -40 C, 0.70 V.
XHDR VDDC HDR VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2

* unit coupling, K0 = NAND(PDP, WA0)
* K0 falls from VDD to VSS while VDDC floats, so VDDC falls by the ratio of
* the coupling capacitor to the column's whole capacitance. The drivers set
* only how fast K moves, so their corner does not enter the droop.
XNK0A K0 PDP NK0 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNK0B NK0 WA0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPK0A K0 PDP VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XPK0B K0 WA0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XCK0 VDDC K0 cap_cmim w=3.70u l=3.70u

* double coupling, K1 = NAND(PDP, WA1), two unit capacitors
XNK1A K1 PDP NK1 VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XNK1B NK1 WA1 VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XPK1A K1 PDP VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2
XPK1B K1 WA1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XCK1A VDDC K1 cap_cmim w=3.70u l=3.70u
XCK1B VDDC K1 cap_cmim w=3.70u l=3.70u

* column supply reservoir
* About 100 fF swamps the cells' share of VDDC, so the droop hardly
* depends on the column's data and the float leakage moves it little.
XCV VDDC VSS cap_cmim w=8.00u l=8.00u

.ends rhovell_assist
