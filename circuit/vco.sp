* Current-starved ring VCO
.subckt vco VDD VSS EN CTRL IBIAS OUT

* enable inverter
XMPI ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
XMNI ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum inverter

* bias input, 250 nA from the reference
XMP0 PB PB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ diode, unit PMOS of the bias mirrors
XMPE PB ENB IBIAS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ opens the sink path while disabled, a few mV at 250 nA
XMPU PB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds the mirror off while disabled
XMP1 NT PB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 1:1 copy into the NMOS diode
XMN0 NT NT VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit NMOS, moderate inversion for 0.2 V of tail headroom
XMNE0 NT ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds the tails off while disabled

* mid-supply reference for the pair
* Two equal PMOS diodes, each in its own well, give VDD/2 at tens of nA in a few square
* microns; a resistor pair at that current would need tens of megohms of rhigh.
XMM1 VDD VMID VMID VDD sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ upper half, long L for near 30 nA
XMM2 VMID VSS VSS VMID sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ lower half, matched to XMM1

* degenerated V-to-I
XMNA DA CTRL SA VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak inversion, 2/gm is 15% of the degeneration
XMNB DB VMID SB VSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to XMNA
XRD1 SA SD VSS rppd w=0.5u l=850u b=0 m=1 $ half of 0.88 MOhm, sets Kv with the ring gain; rppd is flat in temperature
XRD2 SD SB VSS rppd w=0.5u l=850u b=0 m=1 $ other half, symmetric about SD
XMTA SA NT VSS VSS sg13_lv_nmos w=1u l=2u ng=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two units, 500 nA tail
XMTB SB NT VSS VSS sg13_lv_nmos w=1u l=2u ng=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two units, 500 nA tail
XMTO DA NT VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one unit, 250 nA offset keeps the ring running at the bottom of the range
XMLA DA DA VDD VDD sg13_lv_pmos w=2u l=2u ng=4 ad=0.34p as=0.34p pd=3.36u ps=3.36u $ four units, so each ring stage gets a quarter of the V-to-I current; weak inversion for drain headroom of XMNA
XMLB DB DB VDD VDD sg13_lv_pmos w=2u l=2u ng=4 ad=0.34p as=0.34p pd=3.36u ps=3.36u $ dummy load, matches the drain voltage of XMNB
XMUA DA EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ starves the ring while disabled

* starve bias, a quarter of the V-to-I current
XMPC VBN DA VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit copy for the NMOS side
XMNC VBN VBN VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ unit NMOS starve diode
XMNEC VBN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ starves the ring while disabled

* ring of five identical stages
XS1 VDD VSS DA VBN R5 R1 vco_stage
XS2 VDD VSS DA VBN R1 R2 vco_stage
XS3 VDD VSS DA VBN R2 R3 vco_stage
XS4 VDD VSS DA VBN R3 R4 vco_stage
XS5 VDD VSS DA VBN R4 R5 vco_stage
* Clamping one node low while disabled leaves the ring in a known state, so it starts
* on the enable edge without any kick.
XMNR R5 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ clamp while disabled

* output stage
XMPB1 BP DA VDD VDD sg13_lv_pmos w=1.5u l=2u ng=3 ad=0.34p as=0.34p pd=3.36u ps=3.36u $ three units, faster edge into the restoring inverter
XMPB2 Y R3 BP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, same input load as a ring stage
XMNB2 Y R3 BN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, same input load as a ring stage
XMNB1 BN VBN VSS VSS sg13_lv_nmos w=0.9u l=2u ng=3 ad=0.204p as=0.204p pd=2.56u ps=2.56u $ three units
XMNY Y ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds OUT low while disabled
XMPZ Z Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L limits the crossbar current on the slow edge
XMNZ Z Y VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L limits the crossbar current on the slow edge
XMPO OUT Z VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the PFD and the count logic
XMNO OUT Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the PFD and the count logic

.ends vco

* One starved inverter of the ring
.subckt vco_stage VDD VSS VBP VBN IN OUT
XMPS SP VBP VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ unit PMOS starve source, long L for output resistance
XMPW OUT IN SP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum switch keeps the load small
XMNW OUT IN SN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum switch keeps the load small
XMNS SN VBN VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ unit NMOS starve sink
.ends vco_stage
