* Phase-frequency detector
* Two dynamic set flops with a shared delayed reset, rail-to-rail outputs for the
* resistor pair, and a pulse-width flag. Cw_* are estimated wire loads.
.subckt pfd VDD VSS EN REF FB UPN DN WIDE

* REF flop, set on REF rising
XM1 up_p RST VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, precharge of A
XM2 up_a REF up_p VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, precharge of A
XM3 up_a RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, reset of A
XM4 up_b up_a VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, reset of B
XM5 up_b REF up_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, set of B
XM6 up_n up_a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, set of B

* FB flop, set on FB rising
XM7 dn_p RST VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, precharge of A
XM8 dn_a FB dn_p VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, precharge of A
XM9 dn_a RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, reset of A
XM10 dn_b dn_a VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, reset of B
XM11 dn_b FB dn_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, set of B
XM12 dn_n dn_a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, set of B

* Keepers
* REF or FB can stop low for a whole IF gap, and then the set node of its flop would float.
* A weak inverter from the output holds it without slowing the set or the reset much.
XK1 up_b UP VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak, holds up_b low while UP is high
XK2 up_b UP VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak, holds up_b high while UP is low
XK3 dn_b DNI VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak, holds dn_b low while DNI is high
XK4 dn_b DNI VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak, holds dn_b high while DNI is low
XK5 DNI dn_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum, DN's own copy for its keeper
XK6 DNI dn_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum

* Outputs
XM13 UP up_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, drives one gate pair
XM14 UP up_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, drives one gate pair
XM15 UPN UP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; twice the nmos, drives one 850 kOhm resistor rail to rail
XM16 UPN UP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, drives one 850 kOhm resistor rail to rail
XM17 DN dn_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; twice the nmos, drives one 850 kOhm resistor rail to rail
XM18 DN dn_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, drives one 850 kOhm resistor rail to rail

* Restored flop states for the reset
* The reset senses each flop through two inverters. Sensing the set node itself let a flop
* caught half set fire a reset that cleared only that flop, and the other stayed set.
XM42 UPB UP VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM43 UPB UP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM44 DNB DNI VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM45 DNB DNI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum

* Delayed reset, RST = EN' + UP.DN
XM19 RST EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, hold while disabled
XM20 rs_p UPB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; long L delays the reset by about a nanosecond, so no dead zone
XM21 RST DNB rs_p VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; long L delays the reset by about a nanosecond, so no dead zone
XM22 RST UPB rs_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM23 RST DNB rs_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM24 rs_n EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum

* Pulse end, ORB = (UP + DN)'
XM25 or_p UP VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM26 ORB DN or_p VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM27 ORB UP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM28 ORB DN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum

* Starved ramp, crosses the flop threshold after about 8 ns
XM29 ramp ORB VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; long L, about a microamp into the ramp capacitor
XM30 ramp ORB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; discharges the ramp between pulses
XC1 ramp VSS cap_cmim w=3u l=3u m=1 $ 13.5 fF, with XM29's microamp the ramp reaches mid-rail in about 8 ns

* Width flop, samples the ramp as ORB rises
XM31 wd_p ramp VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM32 wd_x ORB wd_p VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM33 wd_x ramp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM34 wd_y ORB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM35 wd_y wd_x wd_m VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum
XM36 wd_m ORB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM37 wd_q wd_y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM38 wd_q ORB wd_s VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum
XM39 wd_s wd_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum

* Flag, WIDE = wd_q' + ramp
* The flop sees a pulse only as it ends. While FB or REF stands still one pulse never ends,
* so the ramp itself raises WIDE once it passes mid-rail, and the logic counts no quiet cycle.
XM46 rampb ramp VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, matches the flop's input stage
XM47 rampb ramp VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; minimum, matches the flop's input stage
XM40 WIDE wd_q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; NAND, minimum, static flag
XM48 WIDE rampb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; NAND, minimum, static flag
XM41 WIDE wd_q wd_t VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; NAND, stacked pair at twice the width
XM49 wd_t rampb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; NAND, stacked pair at twice the width

* Wire load estimates
Cw_up_a up_a VSS 1f
Cw_up_b up_b VSS 1f
Cw_dn_a dn_a VSS 1f
Cw_dn_b dn_b VSS 1f
Cw_up UP VSS 1f
Cw_dni DNI VSS 0.5f
Cw_upb UPB VSS 0.5f
Cw_dnb DNB VSS 0.5f
Cw_upn UPN VSS 2f
Cw_dn DN VSS 2f
Cw_rst RST VSS 1f
Cw_orb ORB VSS 1f
Cw_ramp ramp VSS 1f
Cw_wd_x wd_x VSS 1f
Cw_wd_y wd_y VSS 1f
Cw_wd_q wd_q VSS 1f
Cw_rampb rampb VSS 0.5f
.ends pfd
