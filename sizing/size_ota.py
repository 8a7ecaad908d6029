"""OTA and PI network sizing."""

import math
import tempfile
from pathlib import Path

from sizing import gmid

VDD = 1.2
IBIAS = 250e-9
ITAIL = 500e-9
ISECOND = 2e-6
GBW = 6e6

# Loop filter from the loop design
KF = VDD / (4 * math.pi)
KV = 2 * math.pi * 10.5e6
FN = 250e3
ZETA = 0.9
C = 6e-12


def resistance(kind, l_um, w_um=0.5):
    """Typical resistance of a kit poly resistor, from ngspice."""
    deck = f"""* {kind} value
.lib {gmid.MODELS / 'models' / 'cornerRES.lib'} res_typ
V1 a 0 0.1
XR1 a 0 0 {kind} w={w_um}u l={l_um}u b=0 m=1
.control
op
print 0.1/abs(i(V1))
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        log = gmid.run_ngspice(deck, folder)
    return float(log.split("0.1/abs(i(v1)) =")[1].split()[0])


def resistor_length(kind, ohms, w_um=0.5):
    """Drawn length of a kit poly resistor of the given value."""
    long_one, short_one = resistance(kind, 200, w_um), resistance(kind, 100, w_um)
    per_um = (long_one - short_one) / 100
    return 200 + (ohms - long_one) / per_um


def loop_filter():
    """R1, R2 and C from fn and damping."""
    wn = 2 * math.pi * FN
    tau1 = KF * KV / wn ** 2
    tau2 = 2 * ZETA / wn
    return tau1 / C, tau2 / C


def main():
    print("OTA")

    # Input pair in weak inversion for headroom at 0.54 V common mode
    w, vgs = gmid.size("nmos", 1.0, 24, ITAIL / 2, vds=0.4, vsb=0.15)
    w_ss, vgs_ss = gmid.size("nmos", 1.0, 24, ITAIL / 2, "ss", 0, vds=0.4, vsb=0.15)
    gm1 = 24 * ITAIL / 2
    print(f"  input pair L=1u gm/ID=24: W={w:.2f}u VGS={vgs:.3f} V (ss cold {vgs_ss:.3f} V), gm={gm1 * 1e6:.1f} uS")

    # Miller capacitor from the GBW
    cc = gm1 / (2 * math.pi * GBW)
    print(f"  Cc for GBW {GBW / 1e6:.0f} MHz: {cc * 1e15:.0f} fF, cmim side {math.sqrt(cc / 1.5e-15):.1f}u")

    # Mirror load and second stage at equal current density
    w3, vsg3 = gmid.size("pmos", 2.0, 10, ITAIL / 2, vds=0.5)
    print(f"  mirror load L=2u gm/ID=10: W={w3:.2f}u VSG={vsg3:.3f} V")
    ratio = ISECOND / (ITAIL / 2)
    print(f"  second stage PMOS: {ratio:.0f} times the load's W, gm2={10 * ISECOND * 1e6:.0f} uS")
    rz = 1 / (10 * ISECOND)
    print(f"  nulling resistor near 1/gm2: {rz / 1e3:.0f} kOhm, rppd L={resistor_length('rppd', rz):.1f}u")

    # Tail and sink from one NMOS diode
    w5, vgs5 = gmid.size("nmos", 2.0, 14, ITAIL, vds=0.2)
    print(f"  tail L=2u gm/ID=14: W={w5:.2f}u VGS={vgs5:.3f} V, sink {ISECOND / ITAIL:.0f} times")

    print("PI network")
    r1, r2 = loop_filter()
    print(f"  R1={r1 / 1e3:.0f} kOhm as two {2 * r1 / 1e3:.0f} kOhm rhigh, L={resistor_length('rhigh', 2 * r1):.0f}u each")
    print(f"  R2={r2 / 1e3:.0f} kOhm rppd, L={resistor_length('rppd', r2):.0f}u")
    print(f"  C={C * 1e12:.0f} pF cmim side {math.sqrt(C / 1.5e-15):.1f}u")


if __name__ == "__main__":
    main()
