* Rhovell column write assist

.subckt rhovell_assist HDR PDP WA0 WA1 VDDC VDD VSS

* column header
* 2 um keeps the drop under 20 mV while a cell flips; off while HDR is high.
XHDR VDDC HDR VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2

* unit leg, WA0
* The leg device is a copy of the one in the control timer, which
* discharges a MIM capacitor with the same PDP waveform, so the pulse width
* tracks the legs' current over corners. Long L makes the pulse long
* against the two-gate loop that ends it. The minimum pMOS keeper holds the
* middle node at VDDC while PDP is low, so that an unused leg's node never
* floats between its two off devices.
XSW0 LEG0 WA0 VDDC VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XLEG0 LEG0 PDP VSS VSS sg13_lv_nmos w=0.15u l=0.60u ng=1
XKP0 LEG0 PDP VDDC VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* double leg, WA1: two unit legs
XSW1A LEG1A WA1 VDDC VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XLEG1A LEG1A PDP VSS VSS sg13_lv_nmos w=0.15u l=0.60u ng=1
XKP1A LEG1A PDP VDDC VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSW1B LEG1B WA1 VDDC VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XLEG1B LEG1B PDP VSS VSS sg13_lv_nmos w=0.15u l=0.60u ng=1
XKP1B LEG1B PDP VDDC VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* column supply reservoir
* About 100 fF swamps the cells' share of VDDC, so the droop hardly
* depends on the column's data and the float leakage moves it little.
XCV VDDC VSS cap_cmim w=8.00u l=8.00u

.ends rhovell_assist
