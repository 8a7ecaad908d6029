* IF limiter
.subckt limiter VDD VSS IN OUT

* first stage, linear at 50 mV
XC1 G1 IN cap_cmim w=6.5u l=6.5u m=1 $ 63 fF, nine times the stage input; bottom plate on the driven side
XMN1 S1 G1 VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L holds the trip current near 0.7 uA
XMP1 S1 G1 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ matched to XMN1 for a trip point near VDD/2
* The feedback pair is two diodes in antiparallel. Near the trip point it is tens of gigohms,
* so the 8 MHz signal loses nothing, yet it passes nanoamps once the output is 0.3 V off.
XMF1 S1 S1 G1 VSS sg13_lv_nmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ conducts while S1 is above G1
XMG1 S1 S1 G1 VDD sg13_lv_pmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ conducts while S1 is below G1

* second stage
XC2 G2 S1 cap_cmim w=5u l=5u m=1 $ 38 fF, three times the stage input is enough at hundreds of mV
XMN2 S2 G2 VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ longer L, about 0.5 uA, this stage only has to switch
XMP2 S2 G2 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same pmos as the first stage
XMF2 S2 S2 G2 VSS sg13_lv_nmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ feedback diode, as XMF1
XMG2 S2 S2 G2 VDD sg13_lv_pmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ feedback diode, as XMG1

* third stage
XC3 G3 S2 cap_cmim w=5u l=5u m=1 $ as XC2
XMN3 S3 G3 VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XMN2
XMP3 S3 G3 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as XMP2
XMF3 S3 S3 G3 VSS sg13_lv_nmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ feedback diode, as XMF1
XMG3 S3 S3 G3 VDD sg13_lv_pmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ feedback diode, as XMG1

* output buffer
XMNB1 B1 S3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ L=0.5u limits the crossbar current on the 20 ns edges of S3
XMPB1 B1 S3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twice the nmos width for a mid-rail trip
XMNB2 OUT B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the PFD, the logic input and the wire
XMPB2 OUT B1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ twice the nmos width for equal edges

* wire load estimates, with the coupling caps' bottom plates on S1 and S2
Cw_g1 G1 VSS 1f
Cw_g2 G2 VSS 1f
Cw_g3 G3 VSS 1f
Cw_s1 S1 VSS 2.5f
Cw_s2 S2 VSS 2.5f
Cw_s3 S3 VSS 1.5f
Cw_b1 B1 VSS 1f
.ends limiter
