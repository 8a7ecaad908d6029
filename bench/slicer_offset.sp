Slicer offset: the slicer alone, slow ramps of the input difference up and then down
* INP and INN come from ideal sources at a 0.5 V common mode, the middle of VCTRL's range, and
* CLK runs at 200 kHz. The difference holds at -3 mV for 20 us, ramps to +3 mV in 200 us
* (0.15 mV a clock), holds for 20 us, ramps back to -3 mV in 200 us and holds for 20 us.
* A decision is the clock rise that precedes an edge of OUT. A trip point is the mean of the
* difference at that rise and at the rise before, and offset_mv is the mean of the trip
* points up and down, so hysteresis cancels and shows as their difference. The deck prints
* no figure unless OUT reads low before the up ramp, high between the ramps and low at the
* end, and each edge of OUT falls on its own ramp with a decision read on the ramp before it.

* supply and inputs
VDD vdd 0 {vdd}
VCM cm 0 0.5
VDIFF diff 0 pwl(0 -3m 20u -3m 220u 3m 240u 3m 440u -3m 460u -3m)
EINP inp cm diff 0 0.5
EINN inn cm diff 0 -0.5

* bias as in the core, with copies of the OTA's and the VCO's 250 nA diodes
XBIAS vdd 0 iota ivco vref bias
XMPB iota iota vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPV ivco ivco vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* 200 kHz clock, 1 ns edges behind 1 kOhm, first rise at 2.5 us
VCLK clksrc 0 pulse(0 {vdd} 2.5u 1n 1n 2.499u 5u)
RCLK clksrc clk 1k

* device under test, loaded by an inverter
XSLC vdd 0 clk iota inp inn out slicer
XMPL outb_load out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMNL outb_load out 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.control
set num_threads=1
save v(out) v(clk) v(inp) v(inn) v(vdd)
tran 5n 460u 0 100n
let diff_v = v(inp) - v(inn)

* threshold
let vdd_v = 0
meas tran vdd_v avg v(vdd) from=0 to=460u
let half = vdd_v / 2

* OUT at the quiet ends
let out_before = 0
let out_between = 0
let out_after = 0
meas tran out_before find v(out) at=19u
meas tran out_between find v(out) at=239u
meas tran out_after find v(out) at=459u

* first edge of OUT on each ramp, then the decision before it
let t_up = -1
let t_down = -1
meas tran t_up when v(out)=$&half rise=1 from=20u to=240u
meas tran t_down when v(out)=$&half fall=1 from=240u to=460u
let sane = 1
if out_before > half or out_between < half or out_after > half
  echo "slicer_offset: OUT not low, high and low at the quiet ends, so offset_mv is not printed"
  let sane = 0
end
if t_up < 0 or t_down < 0
  echo "slicer_offset: no trip on a ramp, so offset_mv is not printed"
  let sane = 0
end
if sane > 0
  let up_rise = -1
  let down_rise = -1
  meas tran up_rise when v(clk)=$&half rise=last from=0 to=$&t_up
  meas tran down_rise when v(clk)=$&half rise=last from=0 to=$&t_down
  let up_before = up_rise - 5u
  let down_before = down_rise - 5u
  if up_before < 20u or down_before < 240u
    echo "slicer_offset: a trip with no decision read on its ramp before it, so offset_mv is not printed"
    let sane = 0
  end
end
if sane > 0
  * 1 V can't be read from a 3 mV ramp, so it marks a failed measure
  let d_up_1 = 1
  let d_up_0 = 1
  let d_down_1 = 1
  let d_down_0 = 1
  meas tran d_up_1 find diff_v at=$&up_rise
  meas tran d_up_0 find diff_v at=$&up_before
  meas tran d_down_1 find diff_v at=$&down_rise
  meas tran d_down_0 find diff_v at=$&down_before
  if abs(d_up_1) > 0.1 or abs(d_up_0) > 0.1 or abs(d_down_1) > 0.1 or abs(d_down_0) > 0.1
    echo "slicer_offset: the difference at a decision was not read, so offset_mv is not printed"
    let sane = 0
  end
end
if sane > 0
  let trip_up_mv = (d_up_1 + d_up_0) / 2 * 1e3
  let trip_down_mv = (d_down_1 + d_down_0) / 2 * 1e3
  let offset_mv = (trip_up_mv + trip_down_mv) / 2
  print trip_up_mv trip_down_mv offset_mv
end
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
