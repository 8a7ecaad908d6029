* PI loop filter network
.subckt pi_network VDD VSS EN VREF UPN DN INN OUT

* resistor pair from the PFD
XRU UPN INN VSS rhigh w=0.5u l=263u b=0 m=1 $ 850 kOhm, two of them make R1 = 425 kOhm; rhigh keeps INN near 30 fF
XRD DN INN VSS rhigh w=0.5u l=263u b=0 m=1 $ matched to XRU so the quiescent currents cancel at VREF

* proportional and integral path
XR2 INN NZ VSS rppd w=0.5u l=376u b=0 m=1 $ 191 kOhm, tau2 = 1.15 us for damping 0.9
XC1 OUT NZ cap_cmim w=63.2u l=63.2u m=1 $ 6 pF, tau1 = 2.55 us with R1; top plate on the low-impedance OTA output

* hold INN at VREF while disabled
XMNI ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum inverter
XMPI ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ minimum inverter
XMNH INN ENB VREF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, so its off capacitance on INN stays under 1 fF
XMPH INN EN VREF VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ passes VREF near mid-rail with XMNH

* wire load estimates
Cw_inn INN VSS 2f
Cw_nz NZ VSS 2f
Cw_enb ENB VSS 1f
.ends pi_network
