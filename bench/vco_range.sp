* VCO range
* CTRL sits at the bottom of the range, then steps to the top; mastlock/vco.py reads both.

* The operating point fails at ss and 0 C without a path from the gigohm nodes to ground;
* 100 TOhm on every node gives one, far above the resistance of any node in the design.
.option rshunt=1e14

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

* control through the test mux resistance, 20 ns edge; 1.5 us at the top, of which the
* ring's ringing after the full-range step takes the first 0.5 us
VCTL ctls 0 pwl(0 {vlo} 8.5u {vlo} 8.52u {vhi} 10u {vhi})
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
tran 0.5n 10u 0 1n
set wr_singlescale
set wr_vecnames
wrdata vco.txt v(out) v(ctrl) v(vdd) i(VIVCO)
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
