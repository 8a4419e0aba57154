* Rhovell control

.subckt rhovell_ctrl CLK CENL WENL LE WDE WWE RPH PRE_N HDR PDP VDD VSS

* clock buffers
XN1 CKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP1 CKB CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN2 CK CKB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP2 CK CKB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
* 22 latch enables and about 60 um of wire on LE
* LE follows CLK, so the input latches are transparent while CLK is low and
* hold through the high phase, and the decode never starts a phase on the
* previous cycle's CEN, WEN or address.
XN3 LEB CK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP3 LEB CK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN4 LE LEB VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
XP4 LE LEB VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2

* write and read decode
XN5A NW CENL N5 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN5B N5 WENL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP5A NW CENL VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP5B NW WENL VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN6 W NW VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP6 W NW VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN7 WENLB WENL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP7 WENLB WENL VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN8A NR CENL N8 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN8B N8 WENLB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP8A NR CENL VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP8B NR WENLB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN9 R NR VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP9 R NR VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* write phase X = CK and W
XN10A NX CK N10 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XN10B N10 W VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XP10A NX CK VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XP10B NX W VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XN11 X NX VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XP11 X NX VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1

* read phase RPH = CK and R, into 16 decoder gates and wire
XN12A NRP CK N12 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN12B N12 R VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP12A NRP CK VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XP12B NRP R VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN13 RPH NRP VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XP13 RPH NRP VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2

* assist start, four gates after X
* The legs must not pull against a header that is still on, so PDP starts
* after HDR has risen at the far column.
XN14 XD1 X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP14 XD1 X VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN15 XD2 XD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP15 XD2 XD1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN16 XD3 XD2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP16 XD3 XD2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN17 XS XD3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP17 XS XD3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* droop timer
* A copy of one column's unit leg (switch and leg device) discharges a MIM
* capacitor with the same PDP waveform that the legs see. Its charge over
* C_VDDC sets the droop per unit step, so the droop stays a fixed share of
* VDD over corners, where an inverter-chain pulse would scale with the pMOS.
XPTR TN XS VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XNTS TN VDD TS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNTL TS PDP VSS VSS sg13_lv_nmos w=0.15u l=0.60u ng=1
XCT TN VSS cap_cmim w=2.50u l=2.50u

* hold TN low until CLK falls
* With the clock stopped high, leakage through the off reset pMOS would
* recharge TN in about 2 us at 125 C and restart the write window. The
* keeper turns on only after the word-line window, so it never adds to the
* timed charge, and the reset pMOS overpowers it at CLK fall.
XNTK TN TD1 VSS VSS sg13_lv_nmos w=0.15u l=1.00u ng=1

* PDP = XS and TN high, two stages
* TN drives the NAND directly, so the loop that ends the pulse is two gates.
* The wide pMOS on TN moves the trip up, so TN stays clear of ground while
* the loop turns PDP off and the timer goes on tracking the legs' charge.
XN20A PDPB XS N20 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN20B N20 TN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP20A PDPB XS VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP20B PDPB TN VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
XN21 PDP PDPB VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
XP21 PDP PDPB VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2

* droop-done detector for the word-line window
XN18 TDONE TN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP18 TDONE TN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN19 TDONEB TDONE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP19 TDONEB TDONE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* word-line window from the end of the droop
* Long-L stages set the write time, so it scales with gate delay over corners.
XN24 WD0 TDONEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP24 WD0 TDONEB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN25 WD1 WD0 VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XP25 WD1 WD0 VDD VDD sg13_lv_pmos w=0.60u l=0.80u ng=1
XN26 WD2 WD1 VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XP26 WD2 WD1 VDD VDD sg13_lv_pmos w=0.60u l=0.80u ng=1
XN27 WD3 WD2 VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XP27 WD3 WD2 VDD VDD sg13_lv_pmos w=0.60u l=0.80u ng=1
XN27B TD1 WD3 VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XP27B TD1 WD3 VDD VDD sg13_lv_pmos w=0.60u l=0.80u ng=1

* release steps: bitlines, then headers
XN28 WD4 TD1 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1
XP28 WD4 TD1 VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1
XN29 TD2 WD4 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1
XP29 TD2 WD4 VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1
XN30 WD5 TD2 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1
XP30 WD5 TD2 VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1
XN31 TD3 WD5 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1
XP31 TD3 WD5 VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1

* WWE = TDONE and not TD1
XN32A WWEI TDONEB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN32B WWEI TD1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP32A P32 TDONEB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
XP32B WWEI TD1 P32 VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
XN33 WWEB WWEI VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XP33 WWEB WWEI VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XN34 WWE WWEB VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XP34 WWE WWEB VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2

* WDE = X and not TD2, into 16 drivers
XN35 XB X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP35 XB X VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN36A WDEI XB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN36B WDEI TD2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP36A P36 XB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
XP36B WDEI TD2 P36 VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
XN37 WDEB WDEI VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XP37 WDEB WDEI VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XN38 WDE WDEB VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XP38 WDE WDEB VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2

* HDR = X and not TD3, into 16 header gates of 2 um
XN39A HDRI XB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN39B HDRI TD3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP39A P39 XB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
XP39B HDRI TD3 P39 VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
XN40 HDRB HDRI VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP40 HDRB HDRI VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
XN41 HDR HDRB VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=4
XP41 HDR HDRB VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=4

* precharge gate PRE_N = CK or CK delayed
* The delay keeps the RBL precharge off until RWL has fallen and the output
* latches have closed after CLK fall.
XN42 CD1 CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP42 CD1 CK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN43 CD2 CD1 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XP43 CD2 CD1 VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1
XN44 CD3 CD2 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XP44 CD3 CD2 VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1
XN45 CD4 CD3 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XP45 CD4 CD3 VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1
XN46A PREI CK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN46B PREI CD4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP46A P46 CK VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
XP46B PREI CD4 P46 VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
XN47 PRE_N PREI VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XP47 PRE_N PREI VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2

.ends rhovell_ctrl
