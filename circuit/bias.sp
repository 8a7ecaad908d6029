* Bias reference
.subckt bias VDD VSS IOTA IVCO VREF

* beta multiplier core, 125 nA a branch
XMN1 NB NB VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ unit, weak inversion so the core current is PTAT over R
XMN2 NP NB RS VSS sg13_lv_nmos w=10u l=10u ng=4 ad=1.7p as=1.7p pd=11.4u ps=11.4u $ four units round XMN1, 55 mV of VGS difference across XR1
XR1 RS VSS VSS rppd w=0.5u l=880u b=0 m=1 $ 458 kOhm rppd, flat in temperature, sets 125 nA at tt
XMP1 NB NP VDD VDD sg13_lv_pmos w=0.5u l=10u ng=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ moderate inversion and long L for a 1:1 copy; two halves for the centroid
XMP2 NP NP VDD VDD sg13_lv_pmos w=0.5u l=10u ng=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirror diode, matched to XMP1

* output mirror, 250 nA sinks
XMP3 NM NP VDD VDD sg13_lv_pmos w=1u l=10u ng=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two units of two halves, 250 nA into XMN5
XMN5 NM NM VSS VSS sg13_lv_nmos w=0.3u l=10u ng=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ moderate inversion, where this model's output resistance is far higher than in weak inversion; two halves for the centroid
XMN3 IOTA NM VSS VSS sg13_lv_nmos w=0.3u l=10u ng=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ OTA sink, matched to XMN5
XMN4 IVCO NM VSS VSS sg13_lv_nmos w=0.3u l=10u ng=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ VCO sink, matched to XMN5

* start-up
* SU starts low on its capacitor, so XMS1 pushes current into NB while the supply rises.
* Once the core runs, XMS2 charges SU to VDD and the start-up carries no current.
* XMS3's off leakage is SU's DC path while the core is off. Without it SU's only path is XMS2's
* own off leakage, which holds SU at VDD and the injector off when the core carries no current.
XMS1 NB SU VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ injector, microamps while SU is low
XMS2 SU NP VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ core copy, turns the injector off
XMS3 SU VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ off, 10 to 400 times XMS2's off leakage, at most 4.3 nA while the core runs
XCS SU VSS cap_cmim w=7u l=7u m=1 $ 74 fF holds SU low through a 10 us ramp

* VREF divider
* Two equal PMOS diodes, each in its own well, split VDD exactly in half at tens of nA.
* The capacitors to both rails make VREF follow VDD/2 during a ramp before the diodes settle it.
XMV1 VDD VREF VREF VDD sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ upper half, long L keeps the current near 30 nA
XMV2 VREF VSS VSS VREF sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ lower half, matched to XMV1
XC1 VREF VSS cap_cmim w=15u l=15u m=1 $ 340 fF bypass to VSS
XC2 VDD VREF cap_cmim w=15u l=15u m=1 $ 340 fF bypass to VDD

.ends bias
