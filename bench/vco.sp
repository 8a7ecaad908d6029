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
* REF runs from the start. The reference current follows VREF, which recovers from the VCO's
* enable with a time constant of about 3 us at ss and 0 C, so the first window opens 6.5 us
* after EN.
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
VCTL ctls 0 pwl(0 {vlo} 8.5u {vlo}
+ 8.52u {vh-0.35} 10.1u {vh-0.35} 10.12u {vh-0.30} 11.7u {vh-0.30} 11.72u {vh-0.25} 13.3u {vh-0.25}
+ 13.32u {vh-0.20} 14.9u {vh-0.20} 14.92u {vh-0.15} 16.1u {vh-0.15} 16.12u {vh-0.10} 17.3u {vh-0.10}
+ 17.32u {vh-0.05} 18.5u {vh-0.05} 18.52u {vh} 19.4u {vh} 19.42u {vh+0.05} 20.3u {vh+0.05}
+ 20.32u {vh+0.10} 21.2u {vh+0.10} 21.22u {vh+0.15} 22.1u {vh+0.15} 22.12u {vh+0.20} 23u {vh+0.20}
+ 23.02u {vh+0.25} 23.9u {vh+0.25} 23.92u {vh+0.30} 24.8u {vh+0.30} 24.82u {vh+0.35} 25.7u {vh+0.35}
+ 25.72u {vhi} 26.6u {vhi})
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
tran 0.5n 26.6u 0 1n
set wr_singlescale
set wr_vecnames
wrdata vco.txt v(out) v(ctrl) v(vdd) i(VIVCO)
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
