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
* K must not fall against a header that is still on, so PDP starts after
* HDR has risen at the far column.
XN14 XD1 X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP14 XD1 X VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN15 XD2 XD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP15 XD2 XD1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN16 XD3 XD2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP16 XD3 XD2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN17 XS XD3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP17 XS XD3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* word-line start, after K has fallen
* Every later edge of the window comes from this chain off XS, never from
* PDP, so with the clock stopped high the window ends and stays ended.
XN18 WS1 XS VSS VSS sg13_lv_nmos w=0.15u l=1.00u ng=1
XP18 WS1 XS VDD VDD sg13_lv_pmos w=0.30u l=1.00u ng=1
XN19 WS2 WS1 VSS VSS sg13_lv_nmos w=0.15u l=1.00u ng=1
XP19 WS2 WS1 VDD VDD sg13_lv_pmos w=0.30u l=1.00u ng=1
XN22 WSB WS2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP22 WSB WS2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* word-line window
* Long-L stages set the write time, so it scales with gate delay over corners.
XN24 WD0 WSB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP24 WD0 WSB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XN25 WD1 WD0 VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XP25 WD1 WD0 VDD VDD sg13_lv_pmos w=0.60u l=0.80u ng=1
XN26 WD2 WD1 VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XP26 WD2 WD1 VDD VDD sg13_lv_pmos w=0.60u l=0.80u ng=1
XN27 WD3 WD2 VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XP27 WD3 WD2 VDD VDD sg13_lv_pmos w=0.60u l=0.80u ng=1
XN27B TD1 WD3 VSS VSS sg13_lv_nmos w=0.30u l=0.80u ng=1
XP27B TD1 WD3 VDD VDD sg13_lv_pmos w=0.60u l=0.80u ng=1

* release steps: bitlines, then K, then headers
XN28 WD4 TD1 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1
XP28 WD4 TD1 VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1
XN29 TD2 WD4 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1
XP29 TD2 WD4 VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1
XN30 WD5 TD2 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1
XP30 WD5 TD2 VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1
XN31 WD6 WD5 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1
XP31 WD6 WD5 VDD VDD sg13_lv_pmos w=0.30u l=0.40u ng=1
XN23 TKB WD6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP23 TKB WD6 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* K restore time before the headers turn on
* VDDC still floats while K rises, so it comes back by the same ratio. A
* header that turned on first would let K kick VDDC above VDD.
XN44K WD7 TKB VSS VSS sg13_lv_nmos w=0.15u l=0.80u ng=1
XP44K WD7 TKB VDD VDD sg13_lv_pmos w=0.30u l=0.80u ng=1
XN45K WD8 WD7 VSS VSS sg13_lv_nmos w=0.15u l=0.80u ng=1
XP45K WD8 WD7 VDD VDD sg13_lv_pmos w=0.30u l=0.80u ng=1
XN46K WD9 WD8 VSS VSS sg13_lv_nmos w=0.15u l=0.80u ng=1
XP46K WD9 WD8 VDD VDD sg13_lv_pmos w=0.30u l=0.80u ng=1
XN47K WD10 WD9 VSS VSS sg13_lv_nmos w=0.15u l=0.80u ng=1
XP47K WD10 WD9 VDD VDD sg13_lv_pmos w=0.30u l=0.80u ng=1
XN48K TD3 WD10 VSS VSS sg13_lv_nmos w=0.15u l=0.80u ng=1
XP48K TD3 WD10 VDD VDD sg13_lv_pmos w=0.30u l=0.80u ng=1

* PDP = XS and not TK, into 32 K drivers and the line's wire
XN20A PDPB XS N20 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN20B N20 TKB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP20A PDPB XS VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XP20B PDPB TKB VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN21 PDP PDPB VSS VSS sg13_lv_nmos w=2.40u l=0.13u ng=4
XP21 PDP PDPB VDD VDD sg13_lv_pmos w=4.80u l=0.13u ng=4

* WWE = WS and not TD1
XN32A WWEI WSB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XN32B WWEI TD1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP32A P32 WSB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=2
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
