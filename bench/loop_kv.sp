* VCO gain about a control level
* The operating point fails at ss and 0 C without a path from the gigohm nodes to ground;
* 100 TOhm on every node gives one, far above the resistance of any node in the design.
.option rshunt=1e14

* supply and bias
VDD vdd 0 {vdd}
* EN rises at 0.2 us behind 1 kOhm, so the ring leaves its clamped state as in the core;
* enabled from the operating point, it can sit at its midpoint at ss and not start.
VENS ens 0 pwl(0 0 0.2u 0 0.201u {vdd})
RENS ens en 1k
XBIAS vdd 0 iota ivco vref bias
XMIOTA iota iota vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* REF from the start, 1 ns edges behind 1 kOhm, so the VCO's switched-capacitor reference
* has settled before the first window
VREFS refs 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
RREFS refs ref 1k
Cw_ref ref 0 3f

* control through the mux's resistance, in steps
VCS cs 0 pwl(@STEPS@)
RCS cs vctrl 20k
XVCO vdd 0 en vctrl vref ref vdd ivco fb vco
VZ zero 0 0
XPFD vdd 0 en zero fb upn dn wide pfd
CFB fb 0 5f

.control
set num_threads=1
set wr_singlescale
save v(fb)
tran 1n @STOP@
wrdata kv.txt v(fb)
rusage all
.endc
.end
