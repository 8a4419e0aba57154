* Rhovell write driver

.subckt rhovell_wdrv D WDE WBL WBLB VSSW VDD VSS

* enable and data inverters
XNE WDEB WDE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPE WDEB WDE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XND DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPD DB D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* gate of the WBL pull-down: NOR(D, WDEB)
* Series pMOS at 0.80 um so that the 1 um pull-down gate rises in under 1 ns at ss.
XNL0 GL D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNL1 GL WDEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPL0 PL D VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XPL1 GL WDEB PL VDD sg13_lv_pmos w=0.80u l=0.13u ng=1

* gate of the WBLB pull-down: NOR(DB, WDEB)
XNR0 GR DB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNR1 GR WDEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPR0 PR DB VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XPR1 GR WDEB PR VDD sg13_lv_pmos w=0.80u l=0.13u ng=1

* bitline drivers
* The 1 um pull-down holds its line within 50 mV of VSSW against the cell
* being written and 15 pass-gate leaks. The pull-up restores the line
* to VDD between writes, so both lines sit high when WDE is low.
XNBL WBL GL VSSW VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPBL WBL GL VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNBLB WBLB GR VSSW VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPBLB WBLB GR VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

.ends rhovell_wdrv
