* Slicer offset and walk behind the data filter
.option rshunt=1e14
* KLU, since SPARSE's factor took half of the run at 100 TOhm; the offset agrees to three digits
.option klu

* input common mode; --at cm=0.4 moves it to a lock point
.param cm={vdd/2}

* supply, slicer on its own source for current
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VMID mid 0 {cm}

* bias as in the core, with copies of the OTA's and the VCO's 250 nA diodes
* A sink left open pulls its drain to VSS and stalls the time step in the bias mirror.
XBIAS vdd 0 iota ivco vref bias
XMPB iota iota vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPV ivco ivco vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input: carrier while tracking, then +-10 mV alternating each clock for the walk,
* then -12 mV and a 1 mV per clock ramp to +12 mV for the offset
VSTEP src mid pwl(0 0 3u 0 3.001u 10m 8u 10m 8.001u -10m 13u -10m 13.001u 10m 18u 10m
+ 18.001u -10m 23u -10m 23.001u 10m 28u 10m 28.001u -10m 33u -10m 33.001u 10m 38u 10m
+ 38.001u -10m 43u -10m 43.001u 10m 48u 10m 48.001u -10m 53u -10m 53.001u 10m 58u 10m
+ 58.001u -10m 63u -10m 63.001u 10m 68u 10m 68.001u -10m 73u -10m 73.001u 10m 78u 10m
+ 78.001u -10m 83u -10m 83.001u -12m 88u -12m 208u 12m)
RSRC src in 1k

* TRACK through a kit buffer, low from 2 us
VTRACK tracksrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
XBT track tracksrc vdd 0 sg13g2_buf_1

* 200 kHz clock, 1 ns edges behind 1 kOhm; TRACK falls while it is high, the worse case for AVG
VCLK clksrc 0 pulse(0 {vdd} 1u 1n 1n 2.499u 5u)
RCLK clksrc clk 1k

* device under test, loaded by a kit buffer
XFLT vdd 0 track clk in dat avg data_filter
XSLC vdds 0 clk iota dat avg out slicer
XBO data out vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(dat) v(avg) v(out) v(clk) i(VDDS)
tran 5n 208u 0 100n

* offset, walk and current, measured by mastlock.slicer
set wr_singlescale
set wr_vecnames
wrdata slicer.txt v(dat) v(avg) v(out) v(clk) i(VDDS)
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
