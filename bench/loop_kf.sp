* PFD gain into a held virtual ground
.param offset=0

* supply and the held virtual ground
VDD vdd 0 {vdd}
VINN inn 0 {vdd/2}
VOUT vout 0 {vdd/2}

* enable after a reset
* With EN high from the start, the flops begin in whatever state the operating point gives.
* At ss, 0 C and 1.32 V the -4 ns point began with DN set, so the detector paired each REF
* edge with the FB edge before it and read a phase near -2 pi.
VEN ens 0 pwl(0 0 0.1u 0 0.101u {vdd})
REN ens en 1k

* REF leads FB by offset
VREFS refs 0 pulse(0 {vdd} {20n + max(offset, 0)} 1n 1n 61.5n 125n)
VFBS fbs 0 pulse(0 {vdd} {20n - min(offset, 0)} 1n 1n 61.5n 125n)
RREF refs ref 1k
RFB fbs fb 1k
CREF ref 0 5f
CFB fb 0 5f

* detector and resistor pair
XPFD vdd 0 en ref fb upn dn wide pfd
XPI vdd 0 en inn upn dn inn vout pi_network

.control
set num_threads=1
save i(VINN)
foreach value -4e-9 -2e-9 -1e-9 -0.5e-9 -0.25e-9 0 0.25e-9 0.5e-9 1e-9 2e-9 4e-9
  alterparam offset = $value
  reset
  tran 0.25n 1.52u
  meas tran current avg i(VINN) from=0.52u to=1.52u
  echo "kf_point $value $&current"
end
rusage all
.endc
.end
