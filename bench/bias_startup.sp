Bias start-up testbench: the bias block alone after a 10 us supply ramp
* The supply ramps linearly from 0 to VDD in 10 us and no node gets an initial condition.
* IOTA and IVCO must stay within 2% of their settled currents and VREF within 1% of its
* settled voltage; the settled values are the averages over the last 2 us. ready_us is the
* last time any of the three is outside its band, counted from the end of the ramp, and 0
* when all three were settled by then. The run ends 20 us after the ramp. The deck prints
* no ready_us when the last excursion lies in the last 5 us, when a settled current lies
* outside 100 to 600 nA (the reference did not start, or ran away), or when VREF is not
* within 2% of VDD/2.

* supply ramp
VDD vdd 0 pwl(0 0 10u {vdd})

* bias, loaded as in the core: the OTA's diode on IOTA, its input gate on VREF, and a copy
* of the VCO's 250 nA diode on IVCO
Xbias vdd 0 iota ivco vref bias
XMOTA pdo pdo vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
VIOTA pdo iota 0
XMVCO pdv pdv vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
VIVCO pdv ivco 0
XMINP 0 vref 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_vref vref 0 2f

.control
set num_threads=1
save v(vdd) i(VIOTA) i(VIVCO) v(vref)
tran 10n 30u 0 20n

* settled values
let tramp = 10u
let tstop = 30u
let vdd_v = 0
let iota_end = 0
let ivco_end = 0
let vref_end = 0
meas tran vdd_v avg v(vdd) from=28u to=30u
meas tran iota_end avg i(VIOTA) from=28u to=30u
meas tran ivco_end avg i(VIVCO) from=28u to=30u
meas tran vref_end avg v(vref) from=28u to=30u
let iota_na = iota_end * 1e9
let ivco_na = ivco_end * 1e9
let vref_v = vref_end
print iota_na ivco_na vref_v

* last time outside the bands
let out_iota = abs(i(VIOTA) - iota_end) gt 0.02 * abs(iota_end)
let out_ivco = abs(i(VIVCO) - ivco_end) gt 0.02 * abs(ivco_end)
let out_vref = abs(v(vref) - vref_end) gt 0.01 * abs(vref_end)
let outside = (out_iota + out_ivco + out_vref) gt 0
let last_out = vecmax(outside * time)
let last_out_us = last_out * 1e6
print last_out_us

* ready only with sane settled values and a quiet end
let sane = 1
if iota_end < 100n or iota_end > 600n or ivco_end < 100n or ivco_end > 600n
  echo "bias_startup: settled currents outside 100 to 600 nA, so ready_us is not printed"
  let sane = 0
end
if abs(vref_end - vdd_v / 2) > 0.02 * vdd_v / 2
  echo "bias_startup: VREF settled away from VDD/2, so ready_us is not printed"
  let sane = 0
end
if last_out > tstop - 5u
  echo "bias_startup: still outside its band in the last 5 us, so ready_us is not printed"
  let sane = 0
end
if sane > 0
  let ready_us = 0
  if last_out > tramp
    let ready_us = (last_out - tramp) * 1e6
  end
  print ready_us
end
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
