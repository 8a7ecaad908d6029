* Slicer offset behind the data filter

* supply, slicer on its own source for current
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VMID mid 0 {vdd/2}

* input: carrier while tracking, then -20 mV and a 0.25 mV per clock ramp to +20 mV
VSTEP src mid pwl(0 0 21u 0 21.001u -20m 30u -20m 830u 20m)
RSRC src in 1k

* TRACK through a kit buffer, low from 20 us
VTRACK tracksrc 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
XBT track tracksrc vdd 0 sg13g2_buf_1

* 200 kHz clock, 1 ns edges behind 1 kOhm; TRACK falls while it is high, the worse case for AVG
VCLK clksrc 0 pulse(0 {vdd} 4u 1n 1n 2.499u 5u)
RCLK clksrc clk 1k

* device under test, loaded by a kit buffer
XFLT vdd 0 track in dat avg data_filter
XSLC vdds 0 clk dat avg out slicer
XBO data out vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(dat) v(avg) v(out) i(VDDS)
tran 5n 830u 0 100n

* first decision read as high, 1 us after its clock edge as the logic reads it
meas tran vdd_dc find v(vdd) at=1u
let half = vdd_dc / 2
let t_edge = -1
let k = 0
while k < 160
  let t_read = 29u + k * 5u + 1u
  meas tran out_read find v(out) at=$&t_read
  if out_read > half
    let t_edge = t_read - 1u
    break
  end
  let k = k + 1
end
if t_edge > 0 & k > 0
  meas tran dat_edge find v(dat) at=$&t_edge
  meas tran avg_edge find v(avg) at=$&t_edge
  let offset_mv = (dat_edge - avg_edge) * 1e3
  print offset_mv
else
  echo "OUT was high before the ramp or never rose during it"
end

* average slicer current over the ramp
meas tran i_avg avg i(VDDS) from=30u to=830u
let i_ua = -i_avg * 1e6
print i_ua
.endc
.end
