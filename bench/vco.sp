* VCO tuning, gain and current
* CTRL steps through the bottom of the range, a 50 mV grid about VDD/2 and the top;
* mastlock/vco.py reads the frequency of each step and Kv at the 8 MHz point.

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
* REF runs from the start, so the VCO's switched-capacitor reference has settled by the
* first window.
VREFS refs 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
RREFS refs ref 1k
Cw_ref ref 0 3f
Xbias vdd 0 vdd ibias vref bias
VENS ens 0 pwl(0 0 0.5u 0 0.501u {vdd})
RENS ens ena 1k
XBEN en ena vdd 0 sg13g2_buf_1

* control through the test mux resistance, 20 ns edges; after the first level, 1.6 us a step
* for the four lowest grid levels, 1.2 us for the next three and 0.9 us from VDD/2 up,
* so that each window holds four VCO periods at slow_cold
VCTL ctls 0 pwl(0 {vlo} 6u {vlo}
+ 6.02u {vh-0.35} 7.6u {vh-0.35} 7.62u {vh-0.30} 9.2u {vh-0.30} 9.22u {vh-0.25} 10.8u {vh-0.25}
+ 10.82u {vh-0.20} 12.4u {vh-0.20} 12.42u {vh-0.15} 13.6u {vh-0.15} 13.62u {vh-0.10} 14.8u {vh-0.10}
+ 14.82u {vh-0.05} 16u {vh-0.05} 16.02u {vh} 16.9u {vh} 16.92u {vh+0.05} 17.8u {vh+0.05}
+ 17.82u {vh+0.10} 18.7u {vh+0.10} 18.72u {vh+0.15} 19.6u {vh+0.15} 19.62u {vh+0.20} 20.5u {vh+0.20}
+ 20.52u {vh+0.25} 21.4u {vh+0.25} 21.42u {vh+0.30} 22.3u {vh+0.30} 22.32u {vh+0.35} 23.2u {vh+0.35}
+ 23.22u {vhi} 24.1u {vhi})
RCTL ctls ctrl 20k
CCTL ctrl 0 5f

* device under test
Xvco vddv 0 en ctrl vref ref vdd ibias out vco

* next stages: PFD feedback input and the count logic's buffer
* The PFD loads OUT as in the core. Its REF input is held low, since its pulses draw a third
* of the run's time and no figure reads UPN, DN or WIDE; OUT's frequency moves by 0.2% at most.
Xpfd vdd 0 vdd 0 out upn dn wide pfd
Xcount cnt out vdd 0 sg13g2_buf_1
Cw_out out 0 5f
Cl_upn upn 0 2f
Cl_dn dn 0 2f
Cl_cnt cnt 0 2f

.control
set num_threads=1
save v(out) v(ctrl) v(vdd) i(VIVCO)
tran 0.5n 24.1u 0 1n
set wr_singlescale
set wr_vecnames
wrdata vco.txt v(out) v(ctrl) v(vdd) i(VIVCO)
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
