* Slicer offset and walk behind the data filter
.option rshunt=1e14

* supply, slicer on its own source for current
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VMID mid 0 {vdd/2}

* bias as in the core, with copies of the OTA's and the VCO's 250 nA diodes
* A sink left open pulls its drain to VSS and stalls the time step in the bias mirror.
XBIAS vdd 0 iota ivco vref bias
XMPB iota iota vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPV ivco ivco vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input: carrier while tracking, then +-10 mV alternating each clock for the walk,
* then -15 mV and a 0.5 mV per clock ramp to +15 mV for the offset
VSTEP src mid pwl(0 0 21u 0 21.001u 10m 26.000u 10m 26.001u -10m 31.000u -10m 31.001u 10m
+ 36.000u 10m 36.001u -10m 41.000u -10m 41.001u 10m 46.000u 10m 46.001u -10m 51.000u -10m
+ 51.001u 10m 56.000u 10m 56.001u -10m 61.000u -10m 61.001u 10m 66.000u 10m 66.001u -10m
+ 71.000u -10m 71.001u 10m 76.000u 10m 76.001u -10m 81.000u -10m 81.001u 10m 86.000u 10m
+ 86.001u -10m 91.000u -10m 91.001u 10m 96.000u 10m 96.001u -10m 101.000u -10m 101.001u -15m
+ 110u -15m 410u 15m)
RSRC src in 1k

* TRACK through a kit buffer, low from 20 us
VTRACK tracksrc 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
XBT track tracksrc vdd 0 sg13g2_buf_1

* 200 kHz clock, 1 ns edges behind 1 kOhm; TRACK falls while it is high, the worse case for AVG
VCLK clksrc 0 pulse(0 {vdd} 4u 1n 1n 2.499u 5u)
RCLK clksrc clk 1k

* device under test, loaded by a kit buffer
XFLT vdd 0 track clk in dat avg data_filter
XSLC vdds 0 clk iota dat avg out slicer
XBO data out vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(dat) v(avg) v(out) v(clk) i(VDDS)
tran 5n 410u 0 100n

* offset, walk and current, measured by mastlock.slicer
set wr_singlescale
set wr_vecnames
wrdata slicer.txt v(dat) v(avg) v(out) v(clk) i(VDDS)
rusage all
.endc
.end
