* Current-starved ring VCO
.subckt vco VDD VSS EN CTRL VREF REF TRACK IBIAS OUT

* enable inverter
XMPI ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
XMNI ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum inverter

* track inverter
XMPT TRB TRACK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
XMNT TRB TRACK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum inverter

* amplifier bias, 250 nA from the reference
XMP0 IBIAS IBIAS VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ diode, unit PMOS of the bias mirrors
XMP1 NT IBIAS VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 1:1 copy into the NMOS diode
XMN0 NT NT VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit NMOS diode

* switched-capacitor phases
* The reference current follows C0·VREF·f_REF, so the ring's current tracks its own MIM load
* and the supply. It tracks only while TRACK is high, on the preamble's unmodulated carrier,
* since REF carries the data after that. REFD lags REF by two inverters, which keeps the phases apart.
XMPD1 RD1 REF VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, the phases need only a gate delay apart
XMND1 RD1 REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, the phases need only a gate delay apart
XMPD2 REFD RD1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, the phases need only a gate delay apart
XMND2 REFD RD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, the phases need only a gate delay apart
XMPA1 P1B REF VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ NAND, minimum
XMPA2 P1B REFD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ NAND, minimum
XMNA1 P1B REF NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ NAND, stacked pair at twice the width
XMNA2 NA REFD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ NAND, stacked pair at twice the width
XMPP1 P1 P1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ phase 1, drives the charge switch
XMNP1 P1 P1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ phase 1, drives the charge switch
XMPO1 PO REF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ NOR, stacked pair at twice the width
XMPO2 P2 REFD PO VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ NOR, stacked pair at twice the width
XMNO1 P2 REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ NOR, minimum
XMNO2 P2 REFD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ NOR, minimum

* switched capacitor
XMS1N X P1 T VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ charge switch, settles C0 to X in a few ns at 1.08 V
XMS1P X P1B T VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ charge switch, the complement cancels most of the injected charge
XMS2 T P2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ empties C0 every period
XC01 T VSS cap_cmim w=2.4u l=2.4u m=1 $ C0, three units of the ring's load
XC02 T VSS cap_cmim w=2.4u l=2.4u m=1 $ C0, three units of the ring's load
XC03 T VSS cap_cmim w=2.4u l=2.4u m=1 $ C0, three units of the ring's load

* reference current loop
* The amplifier holds X at VREF, so the PMOS carries C0·VREF·f_REF, about 190 nA at tt
* with the 11 fF of wiring that the drawn node T adds to C0's 27 fF.
XMSC X VG VDD VDD sg13_hv_pmos w=8u l=1u ng=2 ad=1.36p as=1.36p pd=10u ps=10u $ thick oxide like its copy; W/L 8 keeps VG above 0.35 V at ss and 1.08 V
XMG1 DG X GT VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak inversion for headroom on VREF at 1.08 V
XMG2 VG VREF GT VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to XMG1
XMGL1 DG DG VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirror load
XMGL2 VG DG VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirror load
XMGT GT NT VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ about 125 nA, 0.6 MHz of loop crossover with CM
* Each C0 transfer steps X by C0/(C0+CX) of VREF, and CM carries the step onto VG. The
* output device's mean current then sits about 7% above its current at the mean gate
* voltage; the copy below sees the mean gate voltage, and the floor's size takes up the 7%.
XRZ VG VZ VSS rhigh w=0.5u l=21.39u b=9 m=1 $ 220 um in ten segments, about 600 kOhm, three times 1/gm of XMSC, puts the Miller zero in the left half plane near 0.8 MHz
XCM VZ X cap_cmim w=18u l=18u m=1 $ 490 fF, about 0.6 MHz of loop crossover
XCX X VSS cap_cmim w=14u l=14u m=1 $ 290 fF, ten times C0, the output pole near 2.5 MHz
* With EN high and REF standing still, X has no other DC path: the small sink holds XMSC just
* on, and the loop then settles in about 1 us from the first REF edge. It costs a PTAT 5% of
* the reference.
XMK X NT VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ about 10 nA
* preset while disabled
* With EN low a bias copy stands in for C0's current, so the loop holds VG, and through the
* two sections VGF, near their running level, with or without REF. When the IF comes on with
* EN the ring then starts 1.2 us after EN at slow_cold, not 2.9 us.
XMKS XK NT VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 0.8 of the 250 nA diode, near C0's 190 nA at tt
XMKE X ENB XK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum switch, off once EN is high

* tail bias from the reference current
* VG reaches the copy through two low-pass sections, which keep the reference rate out of
* the tails; a ripple there would pull the ring towards REF near 8 MHz. When TRACK falls the gate is held on
* CF. The copy is a thick-oxide device, whose gate leaks nothing, so the held current stays put
* through a packet; a thin-oxide copy leaks about 9 pA at ff and 70 C.
XRF VG VGR VSS rhigh w=0.5u l=17.39u b=9 m=1 $ 180 um in ten segments, about 0.5 MOhm, with XCR a pole near 1.1 MHz; carries no DC
XCR VGR VDD cap_cmim w=14u l=14u m=1 $ 290 fF to the copy's source
XMHN VGR TRACK VGH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum hold switch, little charge to inject
XMHP VGR TRB VGH VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ complement, cancels most of XMHN's charge
* The second section leaves under 0.2 mV of the reference rate on VGF, so the current that
* TRACK's fall captures does not depend on the phase of REF at that instant.
XRH VGH VGF VSS rhigh w=0.5u l=17.39u b=9 m=1 $ 180 um in ten segments, about 0.5 MOhm, with XCF a pole near 0.5 MHz
XCF VGF VDD cap_cmim w=20u l=20u m=1 $ 600 fF to the copy's source; the amplifier charges it at the start, so more slows the reference
XMPS1 NS VGF VDD VDD sg13_hv_pmos w=8u l=1u ng=2 ad=1.36p as=1.36p pd=10u ps=10u $ copy of XMSC
XMNS0 NS NS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit NMOS diode of the tails
XCNS NS VSS cap_cmim w=14u l=14u m=1 $ 290 fF, with the diode a pole near 3 MHz
XMNSE NS ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds the tails off while disabled

* degenerated V-to-I about VREF
XMNA DA CTRL SA VSS sg13_lv_nmos w=8u l=1u ng=8 ad=1.36p as=1.36p pd=10.7u ps=10.7u $ eight fingers in weak inversion, the low VGS leaves the tails headroom at 1.08 V
XMNB DB VREF SB VSS sg13_lv_nmos w=8u l=1u ng=8 ad=1.36p as=1.36p pd=10.7u ps=10.7u $ matched to XMNA
XRD SA SB VSS rppd w=0.5u l=20.53u b=79 m=1 $ 1700 um in 80 segments, 0.88 MOhm, sets Kv with the ring's MIM; rppd is flat in temperature
XMTA SA NS VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=1.02p as=1.02p pd=7.4u ps=7.4u $ three units, long L against the drain-voltage difference to the diode
XMTB SB NS VSS VSS sg13_lv_nmos w=6u l=4u ng=3 ad=1.02p as=1.02p pd=7.4u ps=7.4u $ three units
XMTO DA NS VSS VSS sg13_lv_nmos w=3.5u l=4u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u $ 1.75 units, keeps the ring running at the bottom of the range and puts 8 MHz near VREF
XMLA DA DA VDD VDD sg13_lv_pmos w=2u l=1u ng=4 ad=0.34p as=0.34p pd=3.36u ps=3.36u $ four fingers, short L keeps DA high enough for XMNA at the top of the range; each stage copies three quarters
XMLB DB DB VDD VDD sg13_lv_pmos w=2u l=1u ng=4 ad=0.34p as=0.34p pd=3.36u ps=3.36u $ dummy load, matches the drain voltage of XMNB
XMUA DA EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ starves the ring while disabled

* starve bias for the NMOS side
XMPC VBN DA VDD VDD sg13_lv_pmos w=1.5u l=1u ng=3 ad=0.34p as=0.34p pd=3.36u ps=3.36u $ three fingers, a copy of the stage current
XMNC VBN VBN VSS VSS sg13_lv_nmos w=0.9u l=2u ng=3 ad=0.204p as=0.204p pd=2.56u ps=2.56u $ NMOS starve diode, three fingers
XMNEC VBN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ starves the ring while disabled

* ring of five identical stages
XS1 VDD VSS DA VBN R5 R1 vco_stage
XS2 VDD VSS DA VBN R1 R2 vco_stage
XS3 VDD VSS DA VBN R2 R3 vco_stage
XS4 VDD VSS DA VBN R3 R4 vco_stage
XS5 VDD VSS DA VBN R4 R5 vco_stage
* Clamps while disabled
* Every node is held, R1 to R4 at their own levels and R5 against R4, so the operating point
* has no floating ring node and the ring starts at stage five on the enable edge.
XMCR1 R1 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, a few percent of the MIM load
XMCR2 R2 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, a few percent of the MIM load
XMCR3 R3 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, a few percent of the MIM load
XMCR4 R4 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, a few percent of the MIM load
XMNR R5 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, a few percent of the MIM load

* output stage
XMPB1 BP DA VDD VDD sg13_lv_pmos w=1.5u l=1u ng=3 ad=0.34p as=0.34p pd=3.36u ps=3.36u $ same source as a ring stage
XMPB2 Y R3 BP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, same input load as a ring stage
XMNB2 Y R3 BN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, same input load as a ring stage
XMNB1 BN VBN VSS VSS sg13_lv_nmos w=0.9u l=2u ng=3 ad=0.204p as=0.204p pd=2.56u ps=2.56u $ same sink as a ring stage
XMNY Y ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds OUT low while disabled
XMPZ Z Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L limits the crossbar current on the slow edge
XMNZ Z Y VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L limits the crossbar current on the slow edge
XMPO OUT Z VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the PFD and the count logic
XMNO OUT Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the PFD and the count logic

.ends vco

* One starved inverter of the ring
.subckt vco_stage VDD VSS VBP VBN IN OUT
XMPS SP VBP VDD VDD sg13_lv_pmos w=1.5u l=1u ng=3 ad=0.34p as=0.34p pd=3.36u ps=3.36u $ three fingers against the diode's four sets Kv and f(VREF) together
XMPW OUT IN SP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twice minimum, or at ss and 1.08 V the switch and not the source sets the delay
XMNW OUT IN SN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twice minimum, as XMPW
XMNS SN VBN VSS VSS sg13_lv_nmos w=0.9u l=2u ng=3 ad=0.204p as=0.204p pd=2.56u ps=2.56u $ three fingers, matched to the starve diode
XCL OUT VSS cap_cmim w=2.4u l=2.4u m=1 $ 9 fF, over three times the gate and junction load; drawn, each node adds about 4.5 fF of wiring
.ends vco_stage
