* Slicer
.subckt slicer VDD VSS CLK IBIAS INP INN OUT

* preamplifier
* DAT and AVG see only these two gates, which never switch, so a decision leaves no charge on
* the held AVG. Biased in weak inversion, each gate has about a threshold across its oxide and
* tunnels far less than a gate whose channel swings to a rail.
XMA0 PT IBIAS VDD VDD sg13_lv_pmos w=0.2u l=2u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u  $ 100 nA, 0.4 of the OTA's 250 nA diode
XMA1 PA1 INP PT PT sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1.56 mV sigma from the pmos Pelgrom coefficient, weak inversion at 50 nA
XMA2 PA2 INN PT PT sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matched to XMA1
XRA1 PA1 VSS VSS rhigh w=0.5u l=930u b=0 m=1  $ 3 MOhm, gain near 4 at 50 nA and 0.15 V common mode for the pmos latch pair
XRA2 PA2 VSS VSS rhigh w=0.5u l=930u b=0 m=1  $ matched to XRA1

* clock delay
* The data filter opens its share switch on the falling clock, so the latch resets about 25 ns
* later, when the kick that reaches AVG through the preamplifier can no longer enter the share capacitor.
XMN19 CLKS1 CLK VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L, about 12 ns a stage
XMP19 CLKS1 CLK VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L, about 12 ns a stage
XMN20 CLKS CLKS1 VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ second stage restores the sense
XMP20 CLKS CLKS1 VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ second stage restores the sense

* clock inverter, low during evaluation
XMN1 CLKB CLKS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ drives the reset gates at 200 kHz
XMP1 CLKB CLKS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ twice the nmos for balanced edges

* tail and pmos latch input pair
XMP2 TAIL CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ switch only, the pair sets the current
XMP3 X1 PA2 TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1.56 mV sigma, divided by the preamplifier's gain; PA2 rises with INP
XMP4 X2 PA1 TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matched to XMP3

* cross-coupled latch
XMP5 OP ON X1 X1 sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1.6 mV sigma, divided by the pair's gain at the input
XMP6 ON OP X2 X2 sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matched to XMP5
XMN7 OP ON VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2 mV sigma, divided by the pair's gain at the input
XMN8 ON OP VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ matched to XMN7

* reset to VSS while CLK is low
XMN9 X1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ clears X1 so no decision is remembered
XMN10 X2 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched to XMN9
XMN11 OP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ small, its charge sits on a latch node
XMN12 ON CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched to XMN11

* skewed inverters
* Both latch outputs rise together for a while before they part, so each is read through
* an inverter whose threshold sits near 0.8 V, well above that common-mode excursion.
XMP13 OPB OP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ strong pull-up raises the threshold
XMN13 OPB OP VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak pull-down, long L
XMP14 ONB ON VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ mirror of XMP13, equal load on ON
XMN14 ONB ON VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ mirror of XMN13

* NAND SR latch, set by ONB and reset by OPB
XMP15 OUT ONB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum load on ONB
XMP16 OUT OUTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum size
XMN15 OUT ONB Q1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked pull-down, twice the minimum
XMN16 Q1 OUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ stacked pull-down
XMP17 OUTB OPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ mirror of XMP15
XMP18 OUTB OUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ mirror of XMP16
XMN17 OUTB OPB Q2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ mirror of XMN15
XMN18 Q2 OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ mirror of XMN16

.ends slicer
