* Data filter hold, alone
* IN, TRACK and the clock come from ideal sources. The timeline is the filter bench's (clock rises
* at 4 us and every 5 us, hold read from 30 us), since mastlock.filter fits the same figure here.
.option gmin=1e-15

* supply
VDD vdd 0 {vdd}

* input at mid-rail, stepping 30 mV once TRACK is low
VIN in 0 pwl(0 {vdd/2} 20u {vdd/2} 20.001u {vdd/2 + 30m})

* TRACK high, then low at 18 us, 1.5 us after a clock fall
VTRACK track 0 pwl(0 {vdd} 18u {vdd} 18.001u 0)

* clock, 200 kHz with 1 ns edges
VCKS cks 0 pulse(0 {vdd} 4u 1n 1n 2.5u 5u)

* device under test
XFLT vdd 0 track cks in dat avg data_filter

.control
set num_threads=1
save v(dat) v(avg) v(cks)
tran 2n 1.026m 0 20n

* hold time constant, fitted by mastlock.filter
set wr_singlescale
set wr_vecnames
wrdata filter.txt v(dat) v(avg) v(cks)
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
