OTA loop gain in the PI network

* supplies and bias
VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
IB1 ib1 0 250n
IB2 ib2 0 250n
VEN en 0 {vdd}

* PFD outputs at rest
VUP upr 0 {vdd}
VDN dnr 0 0
RUP upr upn 2k
RDN dnr dn 2k

* loop under test, broken at the OTA output
XOTA vdd 0 en ib1 vref inn oa ota
VI out oa dc 0 ac 1
II 0 out dc 0 ac 0
XPI vdd 0 en vref upn dn inn out pi_network
* Holds C's DC voltage only, three decades below the loop's crossover.
LDC out xpi.nz 1e9

* load of the control node
RMUX out vctrl 20k
CCTRL vctrl 0 30f
RDAT vctrl dat 250k
CDAT dat 0 1.2p

* open-loop copy on the same load
XOL vdd 0 en ib2 inp2 inn2 out2 ota
VIN inp2 0 dc {vdd/2} ac 1
LOL out2 inn2 1e9
COL inn2 vref 1
XPI2 vdd 0 en vref upn dn vref out2 pi_network
RMUX2 out2 vctrl2 20k
CCTRL2 vctrl2 0 30f
RDAT2 vctrl2 dat2 250k
CDAT2 dat2 0 1.2p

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
.endc
.end
