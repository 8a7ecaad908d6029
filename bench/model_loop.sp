* Loop blocks on the acceptance timeline
* The loop of the core without the slicer and the logic: OPEN and TRACK come from sources
* through kit buffers, TRACK falling at 8 us as it does in the acceptance run.

* The operating point fails at ss and 0 C without a path from the gigohm nodes to ground;
* 100 TOhm on every node gives one, far above the resistance of any node in the design.
.option rshunt=1e14

* supply, steady from t = 0
VDD vdd 0 {vdd}

* FSK phase in cycles: 8 MHz carrier, then 1 0 1 1 1 0 0 0 at +-300 kHz, 5 us a bit from 21 us
VPH ph 0 pwl(0 0 21u 0 26u 1.5 31u 0 36u 1.5 41u 3 46u 4.5 51u 3 56u 1.5 61u 0)
BIF ifs 0 v = 0.05*sin(2*pi*(8e6*time + v(ph)))
RIF ifs if 10k

* pins
* EN behind 1 kOhm, or a buffer behind it, stalled the time step at that node, so the source
* drives EN itself.
VEN en 0 pwl(0 0 1u 0 1.001u {vdd})
VAT ats 0 {vdd/2}
RAT ats atest 1k
VCK cks_s 0 pulse(0 {vdd} 4u 1n 1n 2.5u 5u)
RCK cks_s cks 1k

* logic levels through kit buffers
VOPEN opens 0 0
VTRACK tracks 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
XBOPEN open opens vdd 0 sg13g2_buf_1
XBTRACK track tracks vdd 0 sg13g2_buf_1

* loop blocks, wired as in mast_lock_core
XBIAS vdd 0 iota ivco vref bias
XLIM vdd 0 if ref limiter
XPFD vdd 0 en ref fb upn dn wide pfd
XPI vdd 0 en vref upn dn inn vota pi_network
XOTA vdd 0 en iota vref inn vota ota
XMUX vdd 0 open vota atest vctrl test_mux
XVCO vdd 0 en vctrl vref ref track ivco fb vco
XFILT vdd 0 track cks vctrl dat avg data_filter

* wire load estimates, as in the core, and the logic's inputs
Cw_ref ref 0 3f
Cw_vota vota 0 3f
Cw_vref vref 0 2f
Cw_open open 0 1f
Cw_track track 0 1f
CL_wide wide 0 2f

.control
set num_threads=1
save v(vctrl) v(dat) v(avg) v(fb) v(cks) v(en)
tran 2n 61u
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(vctrl) v(dat) v(avg) v(fb) v(cks) v(en)
rusage all
.endc
.end
