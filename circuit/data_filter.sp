* Data filter
.subckt data_filter VDD VSS TRACK IN DAT AVG

* data low-pass, 0.3 us
XR1 IN DAT VSS rppd w=0.5u l=491u b=0 m=1  $ 250 kOhm, over ten times the mux; rppd for its tight spread
XC1 DAT VSS cap_cmim w=28.3u l=28.3u m=1  $ 1.2 pF for 0.3 us with XR1

* TRACK inverter
XMN1 TRACKB TRACK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static logic, minimum size
XMP1 TRACKB TRACK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ twice the nmos for balanced edges

* track gate, complementary so its injection cancels
XMN2 DAT TRACK AVG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 53 kOhm with XMP2 at ss 0 C, 64 ns on XC2
XMP2 DAT TRACKB AVG VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ twice the nmos for weaker pmos mobility

* hold pseudo-resistor, back-to-back diode-connected pmos
XMP3 MID MID DAT DAT sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ 2 GOhm at ff 70 C, 2.5 ms on XC2
XMP4 MID MID AVG AVG sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ mirror of XMP3

* average capacitor, equal to XC1 so slicer kickback is common mode
XC2 AVG VSS cap_cmim w=28.3u l=28.3u m=1  $ 1.2 pF

* wire loads, estimated
Cw_TRACKB TRACKB VSS 1f
Cw_MID MID VSS 1f
Cw_DAT DAT VSS 2f
Cw_AVG AVG VSS 2f
.ends data_filter
