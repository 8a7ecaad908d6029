* VCO tuning curve for the loop model
* CTRL steps through the control range; mastlock/model.py reads the frequency of each step.

* The operating point fails at ss and 0 C without a path from the gigohm nodes to ground;
* 100 TOhm on every node gives one, far above the resistance of any node in the design.
.option rshunt=1e14

* supply, bias and enable as in the vco bench
VDD vdd 0 {vdd}
Xbias vdd 0 vdd ibias vref bias
VENS ens 0 pwl(0 0 0.2u 0 0.201u {vdd})
RENS ens ena 1k
XBEN en ena vdd 0 sg13g2_buf_1

* REF from the start, 1 ns edges behind 1 kOhm, so the VCO's switched-capacitor reference
* has settled before the first window
VREFS refs 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
RREFS refs ref 1k
Cw_ref ref 0 3f

* control through the test mux resistance, in steps
VCTL ctls 0 pwl(@STEPS@)
RCTL ctls ctrl 20k
CCTL ctrl 0 5f

* device under test, loaded by the PFD's feedback input and the count logic's buffer
Xvco vdd 0 en ctrl vref ref vdd ibias out vco
* The PFD loads OUT as in the core. Its REF input is held low, as in the vco bench, since its
* pulses draw a third of the run's time and no figure reads UPN, DN or WIDE.
Xpfd vdd 0 vdd 0 out upn dn wide pfd
Xcount cnt out vdd 0 sg13g2_buf_1
Cw_out out 0 5f
Cl_upn upn 0 2f
Cl_dn dn 0 2f
Cl_cnt cnt 0 2f

.control
set num_threads=1
save v(out) v(ctrl)
tran 1n @STOP@
set wr_singlescale
set wr_vecnames
wrdata vco.txt v(out) v(ctrl)
rusage all
.endc
.end
