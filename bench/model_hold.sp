* Data filter and hold for the loop model
* DAT's and AVG's time constants from a step while tracking, the step on AVG as TRACK falls,
* the walk a clock under an input alternating about AVG, and the hold's time constant from a
* step while held. mastlock/model.py reads the figures from hold.txt.

* The operating point fails at ss and 0 C without a path from the gigohm nodes to ground;
* 100 TOhm on every node gives one, far above the resistance of any node in the design.
.option rshunt=1e14
* KLU, since SPARSE's factor took half of the run at 100 TOhm; the figures agree to four digits
.option klu

* supply and bias as in the core, with copies of the OTA's and the VCO's 250 nA diodes
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
XBIAS vdd 0 iota ivco vref bias
XMPB iota iota vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPV ivco ivco vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* VCTRL: 30 mV step at 8 us while tracking, back at 16 us, +-10 mV alternating each clock
* from 21 us, then 30 mV from 96 us while held
VSTEP src mid pwl(0 0 8u 0 8.001u 30m 16u 30m 16.001u 0 21u 0 21.001u 10m
+ 26.000u 10m 26.001u -10m 31.000u -10m 31.001u 10m 36.000u 10m 36.001u -10m 41.000u -10m
+ 41.001u 10m 46.000u 10m 46.001u -10m 51.000u -10m 51.001u 10m 56.000u 10m 56.001u -10m
+ 61.000u -10m 61.001u 10m 66.000u 10m 66.001u -10m 71.000u -10m 71.001u 10m 76.000u 10m
+ 76.001u -10m 81.000u -10m 81.001u 10m 86.000u 10m 86.001u -10m 91.000u -10m 91.001u 10m
+ 96.000u 10m 96.001u 30m)
RSRC src vctrl 20k
CVCO vctrl 0 20f

* TRACK through a kit buffer, low from 20 us, while CKS is high
VTRACK tracksrc 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
XBT track tracksrc vdd 0 sg13g2_buf_1

* slicer clock, 200 kHz, 1 ns edges behind 1 kOhm
VCKS ckssrc 0 pulse(0 {vdd} 4u 1n 1n 2.5u 5u)
RCKS ckssrc cks 1k

* device under test; the slicer's kick on AVG is part of the walk
XFLT vdd 0 track cks vctrl dat avg data_filter
XSLC vdd 0 cks iota dat avg slice slicer
XBO data slice vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vctrl) v(dat) v(avg) v(cks)
tran 5n 300u 0 20n
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(vctrl) v(dat) v(avg) v(cks)
rusage all
.endc
.end
