"""Limiter sizing from gm/ID tables."""

import numpy as np

from sizing.gmid import junctions, sweep

WIDTH_UM = 0.15
CMIM_F_PER_UM2 = 1.5e-15
WIRE_F = 1e-15
CORNERS = {"tt": ("tt", 27, 1.2), "slow_cold": ("ss", 0, 1.08), "fast_hot": ("ff", 70, 1.32)}

# stage lengths (nmos, pmos) and coupling cap sides
STAGES = {"first": (4.0, 1.0, 6.5), "later": (8.0, 1.0, 5.0)}
# The first stage sees 50 mV, so its coupling cap keeps at least 8 times its input; later
# stages see hundreds of mV and need only 3 times.
CAP_RATIO = {"first": 8.0, "later": 3.0}


def trip(l_n, l_p, corner):
    """Self-bias point of an inverter: voltage, current, gm, input capacitance, gain."""
    process, temp, vdd = CORNERS[corner]
    nmos = sweep("nmos", l_n, process, temp, vds=round(vdd / 2, 2))
    pmos = sweep("pmos", l_p, process, temp, vds=round(vdd / 2, 2))
    volts = np.linspace(0.2, vdd - 0.2, 401)
    i_n = np.interp(volts, nmos["vgs"], nmos["id_per_um"]) * WIDTH_UM
    i_p = np.interp(vdd - volts, pmos["vgs"], pmos["id_per_um"]) * WIDTH_UM
    k = int(np.argmin(abs(np.log(i_n / i_p))))
    v_n, v_p, current = volts[k], vdd - volts[k], i_n[k]

    # small-signal figures at the trip point
    gm_n = np.interp(v_n, nmos["vgs"], nmos["gm_id"]) * current
    gm_p = np.interp(v_p, pmos["vgs"], pmos["gm_id"]) * current
    cgg = (gm_n / (2 * np.pi * np.interp(v_n, nmos["vgs"], nmos["ft"]))
           + gm_p / (2 * np.pi * np.interp(v_p, pmos["vgs"], pmos["ft"])))
    gds = (gm_n / np.interp(v_n, nmos["vgs"], nmos["gain"])
           + gm_p / np.interp(v_p, pmos["vgs"], pmos["gain"]))
    return v_n, current, gm_n + gm_p, cgg, (gm_n + gm_p) / gds


if __name__ == "__main__":
    for name, (l_n, l_p, side) in STAGES.items():
        print(f"{name} stage: nmos {WIDTH_UM}/{l_n}, pmos {WIDTH_UM}/{l_p}")
        for corner in CORNERS:
            volts, current, gm, cgg, gain = trip(l_n, l_p, corner)
            print(f"  {corner}: trip {volts:.3f} V, {current * 1e9:.0f} nA, gm {gm * 1e6:.2f} uS, "
                  f"input {cgg * 1e15:.1f} fF, gain {gain:.0f}, unity gain into its own input "
                  f"{gm / (2 * np.pi * (cgg + WIRE_F)) / 1e6:.0f} MHz")

        # coupling cap against the typical input
        cin = trip(l_n, l_p, "tt")[3] + WIRE_F
        cap = side * side * CMIM_F_PER_UM2
        print(f"  coupling cap {side}u x {side}u = {cap * 1e15:.0f} fF, {cap / cin:.1f} times the input "
              f"(at least {CAP_RATIO[name]:.0f}), divider {cap / (cap + cin):.2f}")
        print(f"  {junctions(WIDTH_UM)}")
