* VCO tuning, gain and current
* The first run steps CTRL through the bottom, a grid about VDD/2 and the top; the second
* run steps it 50 mV either side of the 8 MHz point that the first run found.

* The operating point fails at ss and 0 C without a path from the gigohm nodes to ground;
* 100 TOhm on every node gives one, far above the resistance of any node in the design.
.option rshunt=1e14

.param vh={vdd/2}
.param vlo=0.15
.param vhi={vdd-0.15}

* supplies; the VCO has its own ammeter
VDD vdd 0 {vdd}
VIVCO vdd vddv 0

* reference and enable
Xbias vdd 0 vdd ibias vref bias
VENS ens 0 pwl(0 0 0.5u 0 0.501u {vdd})
RENS ens ena 1k
XBEN en ena vdd 0 sg13g2_buf_1

* control through the test mux resistance, 20 ns edges
VCTL ctls 0 pwl(0 {vlo}
+ 3.0u {vlo} 3.02u {vh-0.3}
+ 5.5u {vh-0.3} 5.52u {vh-0.2}
+ 8.0u {vh-0.2} 8.02u {vh-0.1}
+ 10.5u {vh-0.1} 10.52u {vh}
+ 13.0u {vh} 13.02u {vh+0.1}
+ 15.5u {vh+0.1} 15.52u {vh+0.2}
+ 18.0u {vh+0.2} 18.02u {vh+0.3}
+ 20.5u {vh+0.3} 20.52u {vhi})
RCTL ctls ctrl 20k
CCTL ctrl 0 5f

* device under test
Xvco vddv 0 en ctrl ibias out vco

* next stages: PFD feedback input and the count logic's buffer
VREFS refs 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
RREFS refs refa 1k
Xpfd vdd 0 vdd refa out upn dn wide pfd
Xcount cnt out vdd 0 sg13g2_buf_1
Cw_out out 0 5f
Cl_upn upn 0 2f
Cl_dn dn 0 2f
Cl_cnt cnt 0 2f

.control
set num_threads=1
save v(out) v(ctrl) v(vdd) i(VIVCO)
tran 0.2n 23u 0 1n

* disabled state
let vdd_v = mean(v(vdd))
let vth = vdd_v / 2
meas tran i_off avg i(VIVCO) from=0.2u to=0.45u
meas tran out_off max v(out) from=0.2u to=0.45u
let i_off_ua = i_off * 1e6
print i_off_ua
if out_off < 0.1 * vdd_v
  let out_low_when_disabled = 1
else
  let out_low_when_disabled = 0
end
print out_low_when_disabled

* frequency at each level, whole periods between rising edges at VDD/2
let freq = vector(9) * 0
let level = 0
while level < 9
  let ws = 1e-6 + 2.5e-6 * level
  let we = 2.95e-6 + 2.5e-6 * level
  let ta = -1
  let tb = -1
  let tn = -1
  meas tran ta when v(out)=$&vth rise=1 td=$&ws
  meas tran tb when v(out)=$&vth rise=2 td=$&ws
  if ta > 0 and tb > ta
    let count = floor((we - ta) / (tb - ta)) - 1
    if count >= 2
      let edge = count + 1
      meas tran tn when v(out)=$&vth rise=$&edge td=$&ws
      if tn > ta and tn < we
        let freq[level] = count / (tn - ta) / 1e6
      end
    end
  end
  let level = level + 1
end
print freq

* range figures
if freq[0] > 0
  let fmin_mhz = freq[0]
  print fmin_mhz
end
if freq[8] > 0
  let fmax_mhz = freq[8]
  print fmax_mhz
end
if freq[4] > 0
  let f_vref_mhz = freq[4]
  print f_vref_mhz
end

* 8 MHz point from the grid
let vlock = -1
let level = 1
while level < 7
  let below = freq[level]
  let above = freq[level + 1]
  if below > 0 and above > below and below <= 8 and above > 8 and vlock < 0
    let vlock = vth + 0.1 * (level - 4) + 0.1 * (8 - below) / (above - below)
  end
  let level = level + 1
end

* second run about the 8 MHz point
if vlock > 0
  let vm = vlock - 0.05
  let vp = vlock + 0.05
  set vth_keep = "$&vth"
  set vlock_keep = "$&vlock"
  alter @VCTL[pwl] = [ 0 $&vm 3.0u $&vm 3.02u $&vlock 5.5u $&vlock 5.52u $&vp ]
  tran 0.2n 8u 0 1n
  let vth = $vth_keep
  let vlock = $vlock_keep
  let freq2 = vector(3) * 0
  let iavg2 = vector(3) * 0
  let level = 0
  while level < 3
    let ws = 1e-6 + 2.5e-6 * level
    let we = 2.95e-6 + 2.5e-6 * level
    let ta = -1
    let tb = -1
    let tn = -1
    let ia = 0
    meas tran ta when v(out)=$&vth rise=1 td=$&ws
    meas tran tb when v(out)=$&vth rise=2 td=$&ws
    if ta > 0 and tb > ta
      let count = floor((we - ta) / (tb - ta)) - 1
      if count >= 2
        let edge = count + 1
        meas tran tn when v(out)=$&vth rise=$&edge td=$&ws
        if tn > ta and tn < we
          let freq2[level] = count / (tn - ta) / 1e6
          meas tran ia avg i(VIVCO) from=$&ta to=$&tn
          let iavg2[level] = ia
        end
      end
    end
    let level = level + 1
  end
  print freq2
  if freq2[0] > 0 and freq2[2] > freq2[0]
    let kv_mhz_per_v = (freq2[2] - freq2[0]) / 0.1
    let vlock_v = vlock
    print kv_mhz_per_v
    print vlock_v
  end
  if freq2[1] > 0 and iavg2[1] > 0
    let i_ua = iavg2[1] * 1e6
    let f_lock_mhz = freq2[1]
    print i_ua
    print f_lock_mhz
  end
end
.endc
