mast-lock acceptance run
.include $ROOT/circuit/mast_lock_core.sp

* The operating point fails at ss and 0 C without a path from the gigohm nodes to ground.
* 1 TOhm on every node, not 100: at 100 TOhm KLU found the operating point singular when this
* deck still started TRACK low, and SPARSE spends a third of the run factoring. The 1 TOhm
* drains the VCO's held reference: on the circuit of 8773026 VCTRL fell 0.1 to 0.2 mV a us
* once TRACK fell at tt and fast_hot, and the walk and the lock time read worse than at
* 100 TOhm (doc/design_notes.md).
.option rshunt=1e12
.option klu

* supply, steady from t = 0
VDD vdd 0 {vdd}

* FSK phase in cycles: 8 MHz carrier, then 1 0 1 1 1 0 0 0 at +-300 kHz, 5 us a bit from 21 us
* The IF is switched on as EN rises, at a zero crossing, as when the patch wakes on a packet.
VPH ph 0 pwl(0 0 21u 0 26u 1.5 31u 0 36u 1.5 41u 3 46u 4.5 51u 3 56u 1.5 61u 0)
BIF ifs 0 v = time < 1e-6 ? 0 : 0.05*sin(2*pi*(8e6*time + v(ph)))
RIF ifs if 10k

* pins
VEN ens 0 pwl(0 0 1u 0 1.001u {vdd})
REN ens en 1k
VTM tms 0 0
RTM1 tms tm1 1k
RTM0 tms tm0 1k
VAT ats 0 {vdd/2}
RAT ats atest 1k
VCK cks_s 0 pulse(0 {vdd} 4u 1n 1n 2.5u 5u)
RCK cks_s cks 1k

* core
XCORE vdd 0 if en atest cks ref fb wide slice open_l track_l lock_l data_l lock data mast_lock_core
CLOCK lock 0 5f
CDATA data 0 5f

* logic in Icarus; d_cosim maps vector bits most significant first
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl"]
ABRIN [slice cks wide fb ref tm0 tm1 en] [d_slice d_cks d_wide d_fb d_ref d_tm0 d_tm1 d_en] to_logic
ALOGIC [d_slice d_cks d_wide d_fb d_ref d_tm0 d_tm1 d_en] [q_data q_track q_lock q_open] null ctrl_logic
* The logic's reset holds TRACK high while EN is low, but the cosimulation's outputs are low
* at the operating point. A 2 ns pulse ORed into TRACK gives the operating point of a chip held
* disabled, with the VCO's held reference where it sits while disabled.
VINIT init_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
ABINIT [init_s] [d_init] to_logic
.model reset_or d_or(rise_delay=1e-12 fall_delay=1e-12)
AOR [q_track d_init] q_track_pin reset_or
ABROUT [q_data q_track_pin q_lock q_open] [data_l track_l lock_l open_l] to_pins

.control
set num_threads=1
save v(xcore.vctrl) v(xcore.dat) v(xcore.avg) v(data) v(lock) v(xcore.track) v(fb) v(ref) v(cks) v(en) i(VDD)
* supply current of each block of the core
save i(v.xcore.vsupply_bias) i(v.xcore.vsupply_limiter) i(v.xcore.vsupply_pfd) i(v.xcore.vsupply_pi_network) i(v.xcore.vsupply_ota) i(v.xcore.vsupply_test_mux) i(v.xcore.vsupply_vco) i(v.xcore.vsupply_data_filter) i(v.xcore.vsupply_slicer) i(v.xcore.vsupply_buffers)
tran 2n 61u
set wr_singlescale
set wr_vecnames
wrdata demod.txt v(xcore.vctrl) v(xcore.dat) v(xcore.avg) v(data) v(lock) v(xcore.track) v(fb) v(ref) v(cks) v(en) i(VDD) i(v.xcore.vsupply_bias) i(v.xcore.vsupply_limiter) i(v.xcore.vsupply_pfd) i(v.xcore.vsupply_pi_network) i(v.xcore.vsupply_ota) i(v.xcore.vsupply_test_mux) i(v.xcore.vsupply_vco) i(v.xcore.vsupply_data_filter) i(v.xcore.vsupply_slicer) i(v.xcore.vsupply_buffers)
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
