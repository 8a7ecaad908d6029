* Test mux
.subckt test_mux VDD VSS OPEN A T Y

* OPEN inverter
XMN1 OPENB OPEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ static logic, minimum size
XMP1 OPENB OPEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ twice the nmos for balanced edges

* OTA path, on while OPEN is low
XMN2 A OPENB Y VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ 13.5 kOhm with XMP2 at mid-rail, ss 1.08 V 0 C
XMP2 A OPEN Y VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u  $ twice the nmos for weaker pmos mobility

* test pin path, on while OPEN is high
XMN3 T OPEN Y VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ same gate as the OTA path
XMP3 T OPENB Y VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u  $ same gate as the OTA path

* wire loads, estimated
Cw_OPENB OPENB VSS 1f
Cw_Y Y VSS 2f
.ends test_mux
