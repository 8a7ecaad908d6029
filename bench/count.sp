* VCO count mode with the extracted VCO
* TM1 TM0 = 1 0 from enable, ATEST near the lock point, one 512-period window, then twelve
* CKS pulses at 10 MHz; mastlock/count.py decodes DATA and compares it with FB's own frequency.

.param atest=0.45
.param tread=72u

* The code and the frequency it is judged against come from the same transient, so a looser
* reltol than the project's 1e-4 moves neither against the other and halves the run.
.option reltol=1e-3

* supply
VDD vdd 0 {vdd}

* pins behind their source impedances
VENS ens 0 pwl(0 0 1u 0 1.001u {vdd})
RENS ens en 1k
VTM1 tm1s 0 {vdd}
RTM1 tm1s tm1 1k
VTM0 tm0s 0 0
RTM0 tm0s tm0 1k
VATS ats 0 {atest}
RATS ats atest 1k
VSLS sls 0 0
RSLS sls slice 1k

* 8 MHz bench clock, 1 ns edges behind 1 kOhm, in place of the limiter's REF
VREFS refs 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
RREFS refs ref 1k
Cw_ref ref 0 3f

* shift clock, twelve 10 MHz pulses after the stated wait
VCKS ckss 0 pulse(0 {vdd} {tread} 1n 1n 49n 100n 12)
RCKS ckss cks 1k

* blocks that count mode uses
* The OTA is not in the deck; its railed output stands behind the mux's open gate.
XBIAS vdd 0 iota ivco vref bias
XMPB iota iota vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
VOTA vota 0 0
XMUX vdd 0 open_i vota atest vctrl test_mux
XVCO vdd 0 en vctrl vref ref track_i ivco fb vco
* The PFD loads FB as in the core. Its REF input is held low, since its pulses draw most of
* the run's time and count mode reads neither UPN, DN nor WIDE.
XPFD vdd 0 en 0 fb upn dn wide pfd
Cl_upn upn 0 2f
Cl_dn dn 0 2f

* logic outputs through kit buffers
XBOPEN open_i open_l vdd 0 sg13g2_buf_1
XBTRACK track_i track_l vdd 0 sg13g2_buf_1
XBLOCK lock lock_l vdd 0 sg13g2_buf_1
XBDATA data data_l vdd 0 sg13g2_buf_1
Cw_open open_i 0 1f
Cw_track track_i 0 1f
CLOCK lock 0 5f
CDATA data 0 5f

* logic in Icarus; d_cosim maps vector bits most significant first
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl"]
ABRIN [slice cks wide fb ref tm0 tm1 en] [d_slice d_cks d_wide d_fb d_ref d_tm0 d_tm1 d_en] to_logic
ALOGIC [d_slice d_cks d_wide d_fb d_ref d_tm0 d_tm1 d_en] [q_data q_track q_lock q_open] null ctrl_logic
ABROUT [q_data q_track q_lock q_open] [data_l track_l lock_l open_l] to_pins

.control
set num_threads=1
save v(fb) v(cks) v(data) v(vctrl) v(en) i(VDD)
tran 1n 73.3u 0 2n
set wr_singlescale
set wr_vecnames
wrdata count.txt v(fb) v(cks) v(data) v(vctrl) v(en)
rusage all
shell python3 $ROOT/mastlock/cpu.py
.endc
.end
