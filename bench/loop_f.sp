* PI filter response with its real load

* supply, bias and enable
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VOPEN open 0 0
* TRACK high, as while the loop acquires: AVG then joins DAT, the heavier load on VCTRL.
* With TRACK low the held AVG has no DC path but leakage, and the operating point fails at ss 0 C.
VTRACK track 0 {vdd}
VCKS cks 0 0
VAT atest 0 {vdd/2}
XBIAS vdd 0 iota ivco vref bias

* resistor pair driven together
VUP upn 0 dc {vdd} ac 1
VDN dn 0 dc 0 ac 1

* filter, mux and the blocks that load VCTRL
XPI vdd 0 en vref upn dn inn vota pi_network
XOTA vdd 0 en iota vref inn vota ota
XMUX vdd 0 open vota atest vctrl test_mux
* The VCO only loads VCTRL here, so its REF input is held low.
VZERO zero 0 0
XVCO vdd 0 en vctrl vref zero vdd ivco fb vco
XFILT vdd 0 track cks vctrl dat avg data_filter
CFB fb 0 5f
* Holds C's DC voltage only, far below the loop's band.
LDC vota xpi.nz 1e9

.control
set num_threads=1
set wr_singlescale
save v(vctrl) i(VUP) i(VDN)
op
print v(vctrl)
ac dec 20 1k 100meg
let filter = -v(vctrl)
let pair = -(i(VUP) + i(VDN))
wrdata f.txt real(filter) imag(filter) real(pair) imag(pair)
rusage all
.endc
.end
