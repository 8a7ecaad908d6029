* Data filter
.subckt data_filter VDD VSS TRACK CLK IN DAT AVG

* data low-pass, 0.3 us
XR1 IN DAT VSS rppd w=0.5u l=491u b=0 m=1  $ 250 kOhm, over ten times the mux; rppd for its tight spread
XC1 DAT VSS cap_cmim w=28.3u l=28.3u m=1  $ 1.2 pF for 0.3 us with XR1

* TRACK inverter
XMN1 TRACKB TRACK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ drives only the track gate
XMP1 TRACKB TRACK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice the nmos for balanced edges

* track gate
* Held off, each device leaks through its drain overlap, the nmos out of AVG and the pmos into it.
XMN2 DAT TRACK AVG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.9 us from IN to AVG at ss 0 C with XMP2
XMP2 DAT TRACKB AVG VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ narrow, since its drain overlap leaks into the held AVG

* clock delay for break before make
XMN3 CLKB CLK VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L, delay longer than the slow switch edges
XMP3 CLKB CLK VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L, delay longer than the slow switch edges
XMN4 CLKD CLKB VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ second stage restores the sense
XMP4 CLKD CLKB VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ second stage restores the sense

* sample phase, NOR of CLK and CLKD, high while CLK is low
XMP5 SA1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked pull-up
XMP6 SMPF CLKD SA1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked pull-up
XMN5 SMPF CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ falls as soon as CLK rises
XMN6 SMPF CLKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum size
XMN7 SMPFB SMPF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum size
XMP7 SMPFB SMPF VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice the nmos

* share phase, AND of CLK and CLKD, high while CLK is high
XMN8 SB1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked pull-down
XMN9 SHRFB CLKD SB1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked pull-down
XMP8 SHRFB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ rises as soon as CLK falls
XMP9 SHRFB CLKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum size
XMN10 SHRF SHRFB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum size
XMP10 SHRF SHRFB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ twice the nmos

* slow switch drivers
* A switch that opens in a few ns lets its channel charge flow out through the channel while it
* closes, so the charge divides like the capacitors and the 10 fF XC3 gets almost none of it.
* A fast edge would split it evenly, and the half on XC3 walks AVG by tens of uV a clock.
XMN13 SMP SMPFB VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L for a slow edge; 6 um, since drawn SMP's wiring slowed the turn-off and left AVG 1 mV low
XMP13 SMP SMPFB VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as XMP14; SMP rises to close the switch, where the edges' timing does not move AVG
XMN14 SMPB SMPF VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L for a slow edge
XMP14 SMPB SMPF VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ matched to XMP13
XMN15 SHR SHRFB VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ matched to XMN13
XMP15 SHR SHRFB VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ matched to XMP13
XMN16 SHRB SHRF VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ matched to XMN14
XMP16 SHRB SHRF VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ matched to XMP13

* switched-capacitor hold
* XC3 takes DAT while CLK is low and shares it with AVG while CLK is high, so the hold's time
* constant is T (XC2 + XC3) / XC3, a capacitor ratio, and DAT and AVG are never joined.
XMN11 DAT SMP CS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, its channel charge lands on XC3
XMP11 DAT SMPB CS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ equal gate area to XMN11 so the charges cancel
XMN12 CS SHR AVG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, leaks little into AVG while off
XMP12 CS SHRB AVG VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ equal gate area to XMN12
XC3 CS VSS cap_cmim w=2.3u l=2.3u m=1  $ 8.0 fF, with the node's switches and wire about 620 us with XC2

* average capacitor
XC2 AVG VSS cap_cmim w=28.3u l=28.3u m=1  $ 1.2 pF, the leak into AVG walks it by I T / 1.2 pF a clock

.ends data_filter
