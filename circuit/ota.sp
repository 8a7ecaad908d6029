* Miller two-stage OTA
.subckt ota VDD VSS EN IBIAS INP INN OUT

* bias in from the reference
XMPB IBIAS IBIAS VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 250 nA diode, long L to match the mirror leg
XMPM NB IBIAS VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 250 nA copy into the NMOS diode
XMNB NB NB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit NMOS, gm/ID 14 at 250 nA

* first stage
XMNT TAIL NB VSS VSS sg13_lv_nmos w=1u l=2u ng=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two units, 500 nA tail
XMN1 X1 INN TAIL VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak inversion for 0.54 V common mode at ss cold, gm 6 uS
XMN2 X2 INP TAIL VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to XMN1
XMP1 X1 X1 VDD VDD sg13_lv_pmos w=0.4u l=2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mirror diode, gm/ID 10 keeps its gm below the pair's
XMP2 X2 X1 VDD VDD sg13_lv_pmos w=0.4u l=2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ mirror output, sets the first-stage gain

* second stage
XMP6 OUT X2 VDD VDD sg13_lv_pmos w=3.2u l=2u ng=4 ad=0.544p as=0.544p pd=4.56u ps=4.56u $ eight times XMP2 for zero systematic offset at 2 uA
XMN6 OUT NB VSS VSS sg13_lv_nmos w=4u l=2u ng=8 ad=0.68p as=0.68p pd=6.72u ps=6.72u $ eight units, 2 uA sink above the 1.4 uA the integrator needs

* Miller compensation
XRZ X2 XZ VSS rppd w=0.5u l=98u b=0 m=1 $ 50 kOhm near 1/gm2 moves the zero off the right half plane
XCC XZ OUT cap_cmim w=8.6u l=8.6u m=1 $ 111 fF for 5.5 MHz GBW with the 4.2 uS that gm1 reaches

* enable
XMNI ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
XMPI ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ minimum inverter
XMPO X2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ turns XMP6 off while parked
XMNP OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parks OUT at VSS, a few kOhm

* wire load estimates
Cw_nb NB VSS 1f
Cw_tail TAIL VSS 1f
Cw_x1 X1 VSS 1f
Cw_x2 X2 VSS 1.5f
Cw_xz XZ VSS 1f
Cw_enb ENB VSS 1f
.ends ota
