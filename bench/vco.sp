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
Xbias vdd 0 vdd ibias vref bias
VENS ens 0 pwl(0 0 0.5u 0 0.501u {vdd})
RENS ens ena 1k
XBEN en ena vdd 0 sg13g2_buf_1

* control through the test mux resistance, 20 ns edges, 2 us a step after the first
VCTL ctls 0 pwl(0 {vlo} 3u {vlo}
+ 3.02u {vh-0.35} 5u {vh-0.35} 5.02u {vh-0.3} 7u {vh-0.3} 7.02u {vh-0.25} 9u {vh-0.25}
+ 9.02u {vh-0.2} 11u {vh-0.2} 11.02u {vh-0.15} 13u {vh-0.15} 13.02u {vh-0.1} 15u {vh-0.1}
+ 15.02u {vh-0.05} 17u {vh-0.05} 17.02u {vh} 19u {vh} 19.02u {vh+0.05} 21u {vh+0.05}
+ 21.02u {vh+0.1} 23u {vh+0.1} 23.02u {vh+0.15} 25u {vh+0.15} 25.02u {vh+0.2} 27u {vh+0.2}
+ 27.02u {vh+0.25} 29u {vh+0.25} 29.02u {vh+0.3} 31u {vh+0.3} 31.02u {vh+0.35} 33u {vh+0.35}
+ 33.02u {vhi} 35u {vhi})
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
tran 0.5n 35u 0 1n
set wr_singlescale
set wr_vecnames
wrdata vco.txt v(out) v(ctrl) v(vdd) i(VIVCO)
rusage all
.endc
.end
