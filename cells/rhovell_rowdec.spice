* Rhovell row decoder and word line drivers

.subckt rhovell_rowdec A0 A1 A2 A3 WWE RPH WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS

* invert the address
* Each rail feeds two predecoder gates.
XPA0 A0_N A0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNA0 A0_N A0 VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPA1 A1_N A1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNA1 A1_N A1 VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPA2 A2_N A2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNA2 A2_N A2 VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XPA3 A3_N A3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNA3 A3_N A3 VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1

* predecode A1:A0 to active-low lines
* Series nMOS at 0.40 um pull each line down across four NOR inputs.
XPPL0A PL0_N A0_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPPL0B PL0_N A1_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNPL0B PL0_N A1_N NPL0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNPL0A NPL0 A0_N VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPPL1A PL1_N A0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPPL1B PL1_N A1_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNPL1B PL1_N A1_N NPL1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNPL1A NPL1 A0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPPL2A PL2_N A0_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPPL2B PL2_N A1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNPL2B PL2_N A1 NPL2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNPL2A NPL2 A0_N VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPPL3A PL3_N A0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPPL3B PL3_N A1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNPL3B PL3_N A1 NPL3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNPL3A NPL3 A0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* predecode A3:A2 to active-low lines
* Series nMOS at 0.40 um pull each line down across four NOR inputs.
XPPH0A PH0_N A2_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPPH0B PH0_N A3_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNPH0B PH0_N A3_N NPH0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNPH0A NPH0 A2_N VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPPH1A PH1_N A2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPPH1B PH1_N A3_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNPH1B PH1_N A3_N NPH1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNPH1A NPH1 A2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPPH2A PH2_N A2_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPPH2B PH2_N A3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNPH2B PH2_N A3 NPH2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNPH2A NPH2 A2_N VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XPPH3A PH3_N A2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XPPH3B PH3_N A3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XNPH3B PH3_N A3 NPH3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XNPH3A NPH3 A2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1

* select rows, a NOR2 of one line from each group
* Series pMOS at 0.40 um, the select is settled long before WWE or RPH.
XPS0A PS0 PH0_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS0B SEL0 PL0_N PS0 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS0A SEL0 PL0_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS0B SEL0 PH0_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS1A PS1 PH0_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS1B SEL1 PL1_N PS1 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS1A SEL1 PL1_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS1B SEL1 PH0_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS2A PS2 PH0_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS2B SEL2 PL2_N PS2 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS2A SEL2 PL2_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS2B SEL2 PH0_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS3A PS3 PH0_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS3B SEL3 PL3_N PS3 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS3A SEL3 PL3_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS3B SEL3 PH0_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS4A PS4 PH1_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS4B SEL4 PL0_N PS4 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS4A SEL4 PL0_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS4B SEL4 PH1_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS5A PS5 PH1_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS5B SEL5 PL1_N PS5 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS5A SEL5 PL1_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS5B SEL5 PH1_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS6A PS6 PH1_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS6B SEL6 PL2_N PS6 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS6A SEL6 PL2_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS6B SEL6 PH1_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS7A PS7 PH1_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS7B SEL7 PL3_N PS7 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS7A SEL7 PL3_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS7B SEL7 PH1_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS8A PS8 PH2_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS8B SEL8 PL0_N PS8 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS8A SEL8 PL0_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS8B SEL8 PH2_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS9A PS9 PH2_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS9B SEL9 PL1_N PS9 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS9A SEL9 PL1_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS9B SEL9 PH2_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS10A PS10 PH2_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS10B SEL10 PL2_N PS10 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS10A SEL10 PL2_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS10B SEL10 PH2_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS11A PS11 PH2_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS11B SEL11 PL3_N PS11 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS11A SEL11 PL3_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS11B SEL11 PH2_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS12A PS12 PH3_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS12B SEL12 PL0_N PS12 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS12A SEL12 PL0_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS12B SEL12 PH3_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS13A PS13 PH3_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS13B SEL13 PL1_N PS13 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS13A SEL13 PL1_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS13B SEL13 PH3_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS14A PS14 PH3_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS14B SEL14 PL2_N PS14 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS14A SEL14 PL2_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS14B SEL14 PH3_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPS15A PS15 PH3_N VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XPS15B SEL15 PL3_N PS15 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XNS15A SEL15 PL3_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS15B SEL15 PH3_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* gate WWL with WWE, then one inverter
* The NAND2 is active low, so exactly one inverter follows it. WWE is
* the late input and sits next to the output. The driver gives edges
* under 1 ns into 20 fF at ss, 0.75 V, -40 C.
XPW0A WWN0 SEL0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW0B WWN0 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW0B WWN0 WWE NW0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW0A NW0 SEL0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u0 WWL0 WWN0 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u0 WWL0 WWN0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW1A WWN1 SEL1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW1B WWN1 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW1B WWN1 WWE NW1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW1A NW1 SEL1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u1 WWL1 WWN1 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u1 WWL1 WWN1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW2A WWN2 SEL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW2B WWN2 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW2B WWN2 WWE NW2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW2A NW2 SEL2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u2 WWL2 WWN2 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u2 WWL2 WWN2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW3A WWN3 SEL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW3B WWN3 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW3B WWN3 WWE NW3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW3A NW3 SEL3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u3 WWL3 WWN3 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u3 WWL3 WWN3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW4A WWN4 SEL4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW4B WWN4 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW4B WWN4 WWE NW4 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW4A NW4 SEL4 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u4 WWL4 WWN4 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u4 WWL4 WWN4 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW5A WWN5 SEL5 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW5B WWN5 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW5B WWN5 WWE NW5 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW5A NW5 SEL5 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u5 WWL5 WWN5 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u5 WWL5 WWN5 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW6A WWN6 SEL6 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW6B WWN6 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW6B WWN6 WWE NW6 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW6A NW6 SEL6 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u6 WWL6 WWN6 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u6 WWL6 WWN6 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW7A WWN7 SEL7 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW7B WWN7 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW7B WWN7 WWE NW7 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW7A NW7 SEL7 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u7 WWL7 WWN7 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u7 WWL7 WWN7 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW8A WWN8 SEL8 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW8B WWN8 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW8B WWN8 WWE NW8 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW8A NW8 SEL8 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u8 WWL8 WWN8 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u8 WWL8 WWN8 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW9A WWN9 SEL9 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW9B WWN9 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW9B WWN9 WWE NW9 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW9A NW9 SEL9 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u9 WWL9 WWN9 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u9 WWL9 WWN9 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW10A WWN10 SEL10 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW10B WWN10 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW10B WWN10 WWE NW10 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW10A NW10 SEL10 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u10 WWL10 WWN10 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u10 WWL10 WWN10 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW11A WWN11 SEL11 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW11B WWN11 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW11B WWN11 WWE NW11 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW11A NW11 SEL11 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u11 WWL11 WWN11 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u11 WWL11 WWN11 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW12A WWN12 SEL12 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW12B WWN12 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW12B WWN12 WWE NW12 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW12A NW12 SEL12 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u12 WWL12 WWN12 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u12 WWL12 WWN12 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW13A WWN13 SEL13 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW13B WWN13 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW13B WWN13 WWE NW13 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW13A NW13 SEL13 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u13 WWL13 WWN13 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u13 WWL13 WWN13 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW14A WWN14 SEL14 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW14B WWN14 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW14B WWN14 WWE NW14 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW14A NW14 SEL14 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u14 WWL14 WWN14 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u14 WWL14 WWN14 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPW15A WWN15 SEL15 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPW15B WWN15 WWE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNW15B WWN15 WWE NW15 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW15A NW15 SEL15 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
X1.60u15 WWL15 WWN15 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
X1.00u15 WWL15 WWN15 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* gate RWL with RPH, then one inverter
* The NAND2 is active low, so exactly one inverter follows it. RPH is
* the late input and sits next to the output. The driver gives edges
* under 1 ns into 20 fF at ss, 0.75 V, -40 C.
XPR0A RWN0 SEL0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR0B RWN0 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR0B RWN0 RPH NR0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR0A NR0 SEL0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD0 RWL0 RWN0 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD0 RWL0 RWN0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR1A RWN1 SEL1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR1B RWN1 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR1B RWN1 RPH NR1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR1A NR1 SEL1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD1 RWL1 RWN1 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD1 RWL1 RWN1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR2A RWN2 SEL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR2B RWN2 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR2B RWN2 RPH NR2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR2A NR2 SEL2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD2 RWL2 RWN2 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD2 RWL2 RWN2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR3A RWN3 SEL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR3B RWN3 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR3B RWN3 RPH NR3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR3A NR3 SEL3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD3 RWL3 RWN3 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD3 RWL3 RWN3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR4A RWN4 SEL4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR4B RWN4 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR4B RWN4 RPH NR4 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR4A NR4 SEL4 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD4 RWL4 RWN4 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD4 RWL4 RWN4 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR5A RWN5 SEL5 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR5B RWN5 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR5B RWN5 RPH NR5 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR5A NR5 SEL5 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD5 RWL5 RWN5 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD5 RWL5 RWN5 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR6A RWN6 SEL6 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR6B RWN6 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR6B RWN6 RPH NR6 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR6A NR6 SEL6 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD6 RWL6 RWN6 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD6 RWL6 RWN6 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR7A RWN7 SEL7 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR7B RWN7 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR7B RWN7 RPH NR7 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR7A NR7 SEL7 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD7 RWL7 RWN7 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD7 RWL7 RWN7 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR8A RWN8 SEL8 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR8B RWN8 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR8B RWN8 RPH NR8 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR8A NR8 SEL8 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD8 RWL8 RWN8 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD8 RWL8 RWN8 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR9A RWN9 SEL9 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR9B RWN9 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR9B RWN9 RPH NR9 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR9A NR9 SEL9 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD9 RWL9 RWN9 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD9 RWL9 RWN9 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR10A RWN10 SEL10 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR10B RWN10 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR10B RWN10 RPH NR10 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR10A NR10 SEL10 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD10 RWL10 RWN10 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD10 RWL10 RWN10 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR11A RWN11 SEL11 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR11B RWN11 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR11B RWN11 RPH NR11 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR11A NR11 SEL11 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD11 RWL11 RWN11 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD11 RWL11 RWN11 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR12A RWN12 SEL12 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR12B RWN12 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR12B RWN12 RPH NR12 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR12A NR12 SEL12 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD12 RWL12 RWN12 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD12 RWL12 RWN12 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR13A RWN13 SEL13 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR13B RWN13 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR13B RWN13 RPH NR13 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR13A NR13 SEL13 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD13 RWL13 RWN13 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD13 RWL13 RWN13 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR14A RWN14 SEL14 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR14B RWN14 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR14B RWN14 RPH NR14 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR14A NR14 SEL14 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD14 RWL14 RWN14 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD14 RWL14 RWN14 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPR15A RWN15 SEL15 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XPR15B RWN15 RPH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNR15B RWN15 RPH NR15 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNR15A NR15 SEL15 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPRD15 RWL15 RWN15 VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
XNRD15 RWL15 RWN15 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

.ends rhovell_rowdec
