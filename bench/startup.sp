Start-up testbench: bias, VREF, limiter self-bias and VCO after a 10 us supply ramp
* The supply ramps linearly from 0 to VDD in 10 us with the IF present from t=0, and no
* node gets an initial condition. From the end of the ramp every 0.5 us window (four IF
* periods) is compared with its settled value. A block is ready at the end of its last
* failing window; a block that still fails in the last 2 us, or whose VCO or REF never
* toggles, prints no time, and then ready_us is not printed either. A time of 0 means the
* block was settled when the ramp ended. The run ends 12 us after the ramp, so a block
* that settles at the specification's 10 us still shows its time.

* supply ramp
VDD vdd 0 pwl(0 0 10u {vdd})

* bias, loaded as in the core: the OTA's diode on IOTA, its input gate on VREF, the VCO on IVCO
Xbias vdd 0 iota ivco vref bias
XMOTA pd pd vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
VIOTA pd iota 0
XMINP 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_vref vref 0 2f

* IF from t=0, 50 mV peak behind 10 kOhm
VIF ifs 0 sin(0 0.05 8e6)
RIF ifs if 10k

* limiter into a kit buffer and the wire
Xlim vdd 0 if ref limiter
XBREF refb ref vdd 0 sg13g2_buf_1
Cw_ref ref 0 3f
Cl_refb refb 0 2f

* VCO enabled from the start, control at mid-supply behind the mux resistance
VCTL ctls 0 pwl(0 0 10u {vdd/2})
RCTL ctls ctrl 20k
CCTL ctrl 0 5f
Xvco vdd 0 vdd ctrl vref ref vdd ivco fb vco
XBFB fbb fb vdd 0 sg13g2_buf_1
Cw_fb fb 0 3f
Cl_fbb fbb 0 2f

.control
set num_threads=1
save v(vdd) i(VIOTA) v(vref) v(xlim.g1) v(xlim.g2) v(xlim.g3) v(ref) v(fb)
tran 0.1n 22u 0 2n

* settled values over the last 1 us
let tramp = 10u
let tstop = 22u
let vdd_v = 0
let iota_end = 0
let g1_end = 0
let g2_end = 0
let g3_end = 0
meas tran vdd_v avg v(vdd) from=21u to=22u
let vth = vdd_v / 2
meas tran iota_end avg i(VIOTA) from=21u to=22u
meas tran g1_end avg v(xlim.g1) from=21u to=22u
meas tran g2_end avg v(xlim.g2) from=21u to=22u
meas tran g3_end avg v(xlim.g3) from=21u to=22u
let iota_final_na = iota_end * 1e9
print iota_final_na g1_end g2_end g3_end

* windows from the end of the ramp
let nwin = 24
let width = 0.5u
let bias_bad = vector(nwin) * 0
let vref_bad = vector(nwin) * 0
let lim_bad = vector(nwin) * 0
let vco_bad = vector(nwin) * 0
let vco_freq = vector(nwin) * 0
let ref_freq = vector(nwin) * 0
let k = 0
while k < nwin
  let ws = tramp + k * width
  let we = ws + width

  * bias output within 5% of settled
  let iw = 0
  meas tran iw avg i(VIOTA) from=$&ws to=$&we
  if iota_end <= 0 or abs(iw - iota_end) > 0.05 * iota_end
    let bias_bad[k] = 1
  end

  * VREF within 2% of VDD/2
  let vw = 0
  meas tran vw avg v(vref) from=$&ws to=$&we
  if abs(vw - vth) > 0.02 * vth
    let vref_bad[k] = 1
  end

  * limiter stage inputs near their settled trip points, averaged over whole IF periods
  let gw1 = 0
  let gw2 = 0
  let gw3 = 0
  meas tran gw1 avg v(xlim.g1) from=$&ws to=$&we
  meas tran gw2 avg v(xlim.g2) from=$&ws to=$&we
  meas tran gw3 avg v(xlim.g3) from=$&ws to=$&we
  if abs(gw1 - g1_end) > 5m or abs(gw2 - g2_end) > 20m or abs(gw3 - g3_end) > 20m
    let lim_bad[k] = 1
  end

  * REF and VCO frequency from whole periods in the window
  let sig = 0
  while sig < 2
    let ta = -1
    let tb = -1
    let tn = -1
    let fw = 0
    * A rise just before the window can come back as the first one after it, so then the
    * window starts at the second.
    let first = 1
    if sig = 0
      meas tran ta when v(ref)=$&vth rise=1 td=$&ws
    else
      meas tran ta when v(fb)=$&vth rise=1 td=$&ws
    end
    if ta <= ws
      let first = 2
      if sig = 0
        meas tran ta when v(ref)=$&vth rise=2 td=$&ws
      else
        meas tran ta when v(fb)=$&vth rise=2 td=$&ws
      end
    end
    let edge = first + 1
    if sig = 0
      meas tran tb when v(ref)=$&vth rise=$&edge td=$&ws
    else
      meas tran tb when v(fb)=$&vth rise=$&edge td=$&ws
    end
    if ta > ws and tb > ta and tb < we
      let count = floor((we - ta) / (tb - ta))
      let edge = first + count
      if sig = 0
        meas tran tn when v(ref)=$&vth rise=$&edge td=$&ws
      else
        meas tran tn when v(fb)=$&vth rise=$&edge td=$&ws
      end
      * The first period only estimates the count, so one fewer if the last rise is late.
      if tn > we and count > 1
        let count = count - 1
        let edge = first + count
        if sig = 0
          meas tran tn when v(ref)=$&vth rise=$&edge td=$&ws
        else
          meas tran tn when v(fb)=$&vth rise=$&edge td=$&ws
        end
      end
      if tn > ta and tn <= we
        let fw = count / (tn - ta)
      end
    end
    if sig = 0
      let ref_freq[k] = fw
    else
      let vco_freq[k] = fw
    end
    let sig = sig + 1
  end
  if ref_freq[k] < 7.92e6 or ref_freq[k] > 8.08e6
    let lim_bad[k] = 1
  end
  let k = k + 1
end

* VCO within 2% of its settled frequency
let vco_end = mean(vco_freq[nwin - 2, nwin - 1])
let k = 0
while k < nwin
  if vco_end <= 0 or abs(vco_freq[k] - vco_end) > 0.02 * vco_end
    let vco_bad[k] = 1
  end
  let k = k + 1
end
let vco_final_mhz = vco_end / 1e6
print vco_final_mhz
echo "failing windows, bias: $&bias_bad"
echo "failing windows, vref: $&vref_bad"
echo "failing windows, limiter: $&lim_bad"
echo "failing windows, vco: $&vco_bad"

* settle time of each block: end of its last failing window
let settle = vector(4) * 0
let k = 0
while k < nwin
  if bias_bad[k] > 0
    let settle[0] = (k + 1) * width
  end
  if vref_bad[k] > 0
    let settle[1] = (k + 1) * width
  end
  if lim_bad[k] > 0
    let settle[2] = (k + 1) * width
  end
  if vco_bad[k] > 0
    let settle[3] = (k + 1) * width
  end
  let k = k + 1
end

* A block still failing in the last 2 us has not settled, and prints no time.
let limit = (tstop - tramp) - 2u
let settled = 1
if settle[0] <= limit
  let bias_us = settle[0] * 1e6
  print bias_us
else
  let settled = 0
end
if settle[1] <= limit
  let vref_us = settle[1] * 1e6
  print vref_us
else
  let settled = 0
end
if settle[2] <= limit
  let limiter_us = settle[2] * 1e6
  print limiter_us
else
  let settled = 0
end
if settle[3] <= limit
  let vco_us = settle[3] * 1e6
  print vco_us
else
  let settled = 0
end
if settled > 0
  let ready_us = vecmax(settle) * 1e6
  print ready_us
else
  echo "startup: a block never settled, so ready_us is not printed"
end
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
