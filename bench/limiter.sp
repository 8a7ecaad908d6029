Limiter testbench: REF frequency, duty, delay and current from a 50 mV IF
* One run with four windows: 8 MHz at 50 mV, the two data tones at 8.3 and 7.7 MHz,
* and 8 MHz at 25 mV for gain margin. The IF phase is continuous across every step.

* supplies; the limiter has its own ammeter
VDD vdd 0 {vdd}
VLIM vdd vddl 0

* IF source, 50 mV peak behind 10 kOhm
* The phase in cycles is a ramp whose slope steps from 8 to 8.3 to 7.7 to 8 MHz; at 12 us
* it is a whole number of cycles, so the amplitude halves at a zero crossing.
VPH ph 0 pwl(0 0 6u 48 9u 72.9 12u 96 15u 120)
BIF ifs 0 v = (time < 12u ? 0.05 : 0.025) * sin(2 * pi * v(ph))
RIF ifs if 10k

* device under test
XLIM vddl 0 if ref limiter

* next stage: one kit buffer and the wire
XLOAD refb ref vdd 0 sg13g2_buf_1
Cw_ref ref 0 3f
Cl_refb refb 0 2f

.control
set num_threads=1
save v(ref) v(ifs) v(vdd) i(VLIM)
tran 0.1n 15u 0 0.5n

let vdd_v = mean(v(vdd))
let vth = vdd_v / 2

* windows: start, end, nominal frequency
let wstart = vector(4)
let wend = vector(4)
let fnom = vector(4)
compose wstart values 2u 7u 10u 13u
compose wend values 6u 9u 12u 15u
compose fnom values 8e6 8.3e6 7.7e6 8e6
let freq = vector(4) * 0
let duty = vector(4) * 0
let delay = vector(4) * 0
let iavg = vector(4) * 0

* whole REF periods in each window
let k = 0
while k < 4
  let ws = wstart[k]
  let we = wend[k]
  let count = floor((we - ws) * fnom[k]) - 1
  let edge = count + 1
  let ta = -1
  let tb = -1
  let hi = -1
  let ia = 0
  let tif = -1
  let tref = -1
  meas tran ta when v(ref)=$&vth rise=1 td=$&ws
  meas tran tb when v(ref)=$&vth rise=$&edge td=$&ws
  if ta > 0 and tb > ta and tb < we
    let freq[k] = count / (tb - ta) / 1e6
    meas tran hi avg v(ref) from=$&ta to=$&tb
    if hi > 0
      let duty[k] = hi / vdd_v * 100
    end
    meas tran ia avg i(VLIM) from=$&ta to=$&tb
    let iavg[k] = ia * 1e6

    * REF rises after the IF falls, through five inversions
    meas tran tif when v(ifs)=0 fall=1 td=$&ta
    meas tran tref when v(ref)=$&vth rise=1 td=$&tif
    if tif > ta and tref > tif
      let delay[k] = (tref - tif) * 1e9
    end
  end
  let k = k + 1
end
print freq duty delay iavg

* figures at 8 MHz and 50 mV
if freq[0] > 0
  let freq_mhz = freq[0]
  print freq_mhz
end
if duty[0] > 0
  let duty_pct = duty[0]
  print duty_pct
end
if delay[0] > 0
  let delay_ns = delay[0]
  print delay_ns
end
if iavg[0] > 0
  let i_ua = iavg[0]
  print i_ua
end

* data tones and half amplitude
if freq[1] > 0 and duty[1] > 0
  let freq_hi_mhz = freq[1]
  let duty_hi_pct = duty[1]
  print freq_hi_mhz duty_hi_pct
end
if freq[2] > 0 and duty[2] > 0
  let freq_lo_mhz = freq[2]
  let duty_lo_pct = duty[2]
  print freq_lo_mhz duty_lo_pct
end
if freq[3] > 0 and duty[3] > 0
  let freq_25mv_mhz = freq[3]
  let duty_25mv_pct = duty[3]
  print freq_25mv_mhz duty_25mv_pct
end
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
