PFD testbench: pulse area, width flag and current
* Three detectors at fixed REF-to-FB offsets, each with its own resistor pair into a held
* virtual ground. Offsets are positive when REF rises first. Two more see FB or REF stand
* still, as before the VCO starts or while the IF is away.

.param period=125n tref=5n

* supplies and virtual ground
Vsup vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Cinn mid 0 30f

* enable after a reset phase
Ven en_s 0 pwl(0 0 200n 0 201n {vdd})
Ren en_s en 1k

* one detector with its sources and load
.subckt cell vdd mid en upn dn wide offset=0 ref_on=1 fb_on=1
Vdd vdd pfd_vdd 0
Vref ref_s 0 pulse(0 {vdd*ref_on} {tref} 1n 1n {period/2-1n} {period})
Vfb fb_s 0 pulse(0 {vdd*fb_on} {tref+offset} 1n 1n {period/2-1n} {period})
Rref ref_s ref 1k
Rfb fb_s fb 1k
Xdut pfd_vdd 0 en ref fb upn dn wide pfd
XRup upn inn 0 rhigh w=0.5u l=263u b=0 m=1
XRdn dn inn 0 rhigh w=0.5u l=263u b=0 m=1
Vinn inn mid 0
.ends

X1 vdd mid en upn1 dn1 wide1 cell offset=0.5n
X2 vdd mid en upn2 dn2 wide2 cell offset=4n
X3 vdd mid en upn3 dn3 wide3 cell offset=20n
X4 vdd mid en upn4 dn4 wide4 cell offset=0 fb_on=0
X5 vdd mid en upn5 dn5 wide5 cell offset=0 ref_on=0

.control
set num_threads=1
save v(vdd) v(upn1) v(dn1) v(upn2) v(dn2) v(upn3) v(dn3) v(wide2) v(wide3) v(wide4) v(wide5) i(v.x1.vdd)
tran 0.02n 1.25u 0 0.1n

* net pulse area over eight cycles, as a width
let vdd_v = mean(v(vdd))
let half = vdd_v / 2
meas tran a1 integ v(upn1) from=0.25u to=1.25u
meas tran b1 integ v(dn1) from=0.25u to=1.25u
meas tran a2 integ v(upn2) from=0.25u to=1.25u
meas tran b2 integ v(dn2) from=0.25u to=1.25u
meas tran a3 integ v(upn3) from=0.25u to=1.25u
meas tran b3 integ v(dn3) from=0.25u to=1.25u
let area_0p5_ns = (vdd_v * 1u - a1 - b1) / vdd_v / 8 * 1e9
let area_4_ns = (vdd_v * 1u - a2 - b2) / vdd_v / 8 * 1e9
let area_20_ns = (vdd_v * 1u - a3 - b3) / vdd_v / 8 * 1e9
print area_0p5_ns area_4_ns area_20_ns

* shortest output pulse, DN of the 0.5 ns detector, which lasts the reset delay
meas tran t_rise when v(dn1)=$&half rise=1 from=1u
meas tran t_fall when v(dn1)=$&half fall=1 from=$&t_rise
let min_pulse_ns = (t_fall - t_rise) * 1e9
print min_pulse_ns

* width flag, low at 4 ns and high at 20 ns
meas tran wide_4 max v(wide2) from=0.5u to=1.25u
meas tran wide_20 min v(wide3) from=0.5u to=1.25u
let wide_at_4ns = wide_4 gt half
let wide_at_20ns = wide_20 gt half
print wide_at_4ns wide_at_20ns

* width flag while FB or REF stands still, high from the first REF or FB edge's pulse on
meas tran wide_fb min v(wide4) from=0.3u to=1.25u
meas tran wide_ref min v(wide5) from=0.3u to=1.25u
let wide_fb_stopped = wide_fb gt half
let wide_ref_stopped = wide_ref gt half
print wide_fb_stopped wide_ref_stopped

* supply current in phase
meas tran isup avg i(v.x1.vdd) from=0.25u to=1.25u
let i_ua = isup * 1e6
print i_ua
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
