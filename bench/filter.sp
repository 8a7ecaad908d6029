* Test mux and data filter
.option gmin=1e-15

* supply and carrier
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* OTA output, stepping 30 mV at 8 us and again at 20 us
VSTEP src mid pwl(0 0 8u 0 8.001u 30m 20u 30m 20.001u 60m)
RSRC src vota 1k

* mux resistance probe, 0.5 uA into VCTRL for the first 3 us
ITEST 0 vctrl pwl(0 0.5u 3u 0.5u 3.001u 0)

* slicer clock, 200 kHz, 1 ns edges behind 1 kOhm
VCKS ckssrc 0 pulse(0 {vdd} 4u 1n 1n 2.5u 5u)
RCKS ckssrc cks 1k

* logic levels through kit buffers
VOPEN opensrc 0 0
VTRACK tracksrc 0 pwl(0 {vdd} 18u {vdd} 18.001u 0)
XBO open opensrc vdd 0 sg13g2_buf_1
XBT track tracksrc vdd 0 sg13g2_buf_1

* device under test
XMUX vdd 0 open vota atest vctrl test_mux
XFLT vdd 0 track cks vctrl dat avg data_filter
RATEST atest 0 1meg

* VCO control gate as a capacitor
* The VCO's input is a gate pair; its ring would make this 1 ms run far longer without loading VCTRL.
CVCO vctrl 0 20f

.control
set num_threads=1
save v(vota) v(vctrl) v(dat) v(avg) v(cks)
tran 2n 1.026m 0 20n

* mux resistance at mid-rail
meas tran vy find v(vctrl) at=2.9u
meas tran va find v(vota) at=2.9u
let mux_r_kohm = (vy - va) / 0.5u / 1k
print mux_r_kohm

* track time constant, input step to AVG
meas tran avg0 find v(avg) at=8u
meas tran avg1 find v(avg) at=17.9u
let avg_target = avg0 + 0.632 * (avg1 - avg0)
meas tran t_track when v(avg)=$&avg_target rise=1 from=8u to=17.9u
let track_tau_us = (t_track - 8u) * 1e6
print track_tau_us

* injection when TRACK falls
meas tran avg2 find v(avg) at=19.9u
let inject_mv = (avg2 - avg1) * 1e3
print inject_mv

* data time constant
meas tran dat0 find v(dat) at=20u
meas tran dat1 find v(dat) at=26u
let dat_target = dat0 + 0.632 * (dat1 - dat0)
meas tran t_dat when v(dat)=$&dat_target rise=1 from=20u to=26u
let dat_tau_us = (t_dat - 20u) * 1e6
print dat_tau_us

* DAT - AVG 16 bits after the step
meas tran run_dat find v(dat) at=100u
meas tran run_avg find v(avg) at=100u
let run16_mv = (run_dat - run_avg) * 1e3
print run16_mv

* hold time constant, fitted by mastlock.filter
set wr_singlescale
set wr_vecnames
wrdata filter.txt v(dat) v(avg) v(cks)
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
