OTA loop gain in the PI network

* supplies and bias
VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
XB1 vdd 0 ib1 ivco1 vref1 bias
XB2 vdd 0 ib2 ivco2 vref2 bias
VTRACK track 0 {vdd}
VCKS cks 0 0
VOPEN open 0 0
VAT atest 0 {vdd/2}
VEN en 0 {vdd}

* PFD outputs at rest
VUP upr 0 {vdd}
VDN dnr 0 0
RUP upr upn 2k
RDN dnr dn 2k

* loop under test, broken at the OTA output
XOTA vdd 0 en ib1 vref1 inn oa ota
VI out oa dc 0 ac 1
II 0 out dc 0 ac 0
XPI vdd 0 en vref1 upn dn inn out pi_network
* Holds C's DC voltage only, three decades below the loop's crossover.
LDC out xpi.nz 1e9

* load of the control node
XMUX vdd 0 open out atest vctrl test_mux
* The VCOs only load VCTRL here, so their REF inputs are held low.
VZERO zero 0 0
XVCO vdd 0 en vctrl vref1 zero vdd ivco1 fb vco
XFILT vdd 0 track cks vctrl dat avg data_filter
CFB fb 0 5f

* open-loop copy on the same load
XOL vdd 0 en ib2 inp2 inn2 out2 ota
VIN inp2 0 dc {vdd/2} ac 1
LOL out2 inn2 1e9
COL inn2 vref 1
XPI2 vdd 0 en vref upn dn vref out2 pi_network
XMUX2 vdd 0 open out2 atest vctrl2 test_mux
XVCO2 vdd 0 en vctrl2 vref2 zero vdd ivco2 fb2 vco
XFILT2 vdd 0 track cks vctrl2 dat2 avg2 data_filter
CFB2 fb2 0 5f

.control
set num_threads=1
save v(oa) v(out) i(vi) v(out2) v(inn)
op
print v(out) v(inn) v(out2)

* voltage injection
ac dec 40 10 100meg
let tv = -v(oa)/v(out)
let gain = v(out2)
let gain_db = db(gain)
let gain_dc_db = gain_db[0]
meas ac gbw_hz when gain_db=0 fall=1
let gbw_mhz = gbw_hz/1e6
print gain_dc_db gbw_mhz

* current injection
alter VI acmag=0
alter II acmag=1
ac dec 40 10 100meg
let ti = i(vi)/(1 - i(vi))
let tv = ac1.tv

* double injection
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac cross_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg at=cross_hz
let phase_margin_deg = 180 + phase_deg
let cross_mhz = cross_hz/1e6
print phase_margin_deg cross_mhz
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
