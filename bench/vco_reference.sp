* VCO reference loop step
* REF steps from 8 MHz to 8.4 MHz with TRACK high and CTRL at VREF. mastlock/vco.py averages VG
* over each REF period and reads the step's overshoot and settling, which show the reference
* loop's stability.

* The operating point fails at ss and 0 C without a path from the gigohm nodes to ground;
* 100 TOhm on every node gives one, far above the resistance of any node in the design.
.option rshunt=1e14

* supplies and bias
VDD vdd 0 {vdd}
Xbias vdd 0 vdd ibias vref bias
VENS ens 0 pwl(0 0 0.5u 0 0.501u {vdd})
RENS ens ena 1k
XBEN en ena vdd 0 sg13g2_buf_1

* REF: 48 periods at 8 MHz, then 8.4 MHz, 1 ns edges behind 1 kOhm
VREFA refa 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n 48)
VREFB refs refa pulse(0 {vdd} 6u 1n 1n 58.52n 119.05n 60)
RREFS refs ref 1k
Cw_ref ref 0 3f

* control at VREF behind the mux resistance
RCTL vref ctrl 20k
CCTL ctrl 0 5f

* device under test, loaded as in the vco bench
Xvco vdd 0 en ctrl vref ref vdd ibias out vco
Xpfd vdd 0 vdd 0 out upn dn wide pfd
Cw_out out 0 5f

.control
set num_threads=1
save v(xvco.vg) v(ref)
tran 1n 13u 0 2n
set wr_singlescale
set wr_vecnames
wrdata reference.txt v(xvco.vg) v(ref)
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
