* VCO hold step
* CTRL sits at VREF behind the mux resistance while TRACK falls just after a REF edge, as the
* logic drops it. mastlock/vco.py compares the frequency before and after the hold.

* The operating point fails at ss and 0 C without a path from the gigohm nodes to ground;
* 100 TOhm on every node gives one, far above the resistance of any node in the design.
.option rshunt=1e14

* supplies; the VCO has its own ammeter
VDD vdd 0 {vdd}
VIVCO vdd vddv 0

* reference, bias and enable
* REF runs from the start and rises at 10 ns + k 125 ns.
VREFS refs 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
RREFS refs ref 1k
Cw_ref ref 0 3f
Xbias vdd 0 vdd ibias vref bias
VENS ens 0 pwl(0 0 0.5u 0 0.501u {vdd})
RENS ens ena 1k
XBEN en ena vdd 0 sg13g2_buf_1

* TRACK through a kit buffer, falling 2 ns after the REF edge at 12.01 us
* VREF takes several microseconds to recover from the VCO's enable at ss and 0 C, and the
* reference current follows it, so the hold waits for it.
VTRS trs 0 pwl(0 {vdd} 12.012u {vdd} 12.013u 0)
RTRS trs tra 1k
XBTR track tra vdd 0 sg13g2_buf_1
Cw_track track 0 1f

* control at VREF behind the mux resistance
RCTL vref ctrl 20k
CCTL ctrl 0 5f

* device under test
Xvco vddv 0 en ctrl vref ref track ibias out vco

* next stages: PFD feedback input and the count logic's buffer, as in the vco bench
Xpfd vdd 0 vdd 0 out upn dn wide pfd
Xcount cnt out vdd 0 sg13g2_buf_1
Cw_out out 0 5f
Cl_upn upn 0 2f
Cl_dn dn 0 2f
Cl_cnt cnt 0 2f

.control
set num_threads=1
save v(out) v(track) i(VIVCO)
tran 0.5n 15u 0 1n
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(out) v(track) i(VIVCO)
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
