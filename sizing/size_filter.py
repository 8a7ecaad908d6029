"""Test mux and data filter sizing."""

import math
import tempfile

from sizing.gmid import MODELS, junctions, run_ngspice

MUX_LIMIT = 20e3
DAT_TAU = 0.3e-6
DAT_OHMS = 250e3
HOLD_TAU = 620e-6
BIT_TIME = 5e-6
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 0.04e-15
# switch junctions and overlaps, wire, and the slicer's gate on AVG, estimated
SHARE_NODE_F = 2.0e-15
AVG_NODE_F = 50e-15
CORNERS = {"slow_cold": ("ss", 1.08, 0, "wcs"), "tt": ("tt", 1.2, 27, "typ"),
           "fast_hot": ("ff", 1.32, 70, "bcs")}


def simulate(body, corner, probe):
    """Run one operating point at a corner and return the printed probe."""
    process, vdd, temp, res = CORNERS[corner]
    deck = f"""* sizing probe
.lib {MODELS / 'models' / 'cornerMOSlv.lib'} mos_{process}
.lib {MODELS / 'models' / 'cornerRES.lib'} res_{res}
.temp {temp}
.param vdd={vdd}
.option gmin=1e-15 abstol=1e-16
{body}
.control
op
print {probe}
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        log = run_ngspice(deck, folder)
    return float([line for line in log.splitlines() if "=" in line][-1].split("=")[1])


def gate_ohms(wn, wp, corner, l_um=0.13):
    """Transmission gate resistance at mid-rail."""
    body = f"""VDD vdd 0 {{vdd}}
VA a 0 {{vdd/2}}
VY y 0 {{vdd/2+0.01}}
XN a vdd y 0 sg13_lv_nmos w={wn}u l={l_um}u ng=1 {junctions(wn)}
XP a 0 y vdd sg13_lv_pmos w={wp}u l={l_um}u ng=1 {junctions(wp)}"""
    return simulate(body, corner, "0.01/abs(i(VY))")


def rppd_ohms(l_um, corner="tt", w_um=0.5):
    """rppd strip resistance."""
    body = f"""VA a 0 1
XR a 0 0 rppd w={w_um}u l={l_um}u b=0 m=1"""
    return simulate(body, corner, "1/abs(i(VA))")


if __name__ == "__main__":
    # pick the mux gate from the slow corner
    for wn in (1, 2, 3, 4):
        ohms = gate_ohms(wn, 2 * wn, "slow_cold")
        print(f"mux gate wn={wn}u wp={2 * wn}u: {ohms / 1e3:.1f} kOhm at slow_cold")
        if ohms < 0.75 * MUX_LIMIT:
            break
    print(f"mux: wn={wn}u wp={2 * wn}u l=0.13u")

    # size the data resistor and capacitor
    # rppd holds its value over corners far better than rhigh, at twice the length.
    per_um = rppd_ohms(100) / 100
    length = round(DAT_OHMS / per_um)
    ohms = rppd_ohms(length)
    side = math.sqrt(DAT_TAU / ohms / CMIM_F_PER_UM2)
    print(f"data resistor: rppd w=0.5u l={length}u, {ohms / 1e3:.0f} kOhm at tt, "
          f"{rppd_ohms(length, 'fast_hot') / 1e3:.0f} kOhm at fast_hot")
    print(f"data and average capacitors: cap_cmim {side:.1f}u square, "
          f"{side ** 2 * CMIM_F_PER_UM2 * 1e12:.2f} pF each")

    # size the share capacitor for the hold's time constant
    average = side ** 2 * CMIM_F_PER_UM2 + 4 * side * CMIM_F_PER_UM + AVG_NODE_F
    share = average / (HOLD_TAU / BIT_TIME - 1) - SHARE_NODE_F
    share_side = (-4 * CMIM_F_PER_UM + math.sqrt((4 * CMIM_F_PER_UM) ** 2 + 4 * CMIM_F_PER_UM2 * share)) / (
        2 * CMIM_F_PER_UM2)
    print(f"share capacitor: cap_cmim {share_side:.2f}u square, {share * 1e15:.1f} fF for "
          f"{HOLD_TAU * 1e6:.0f} us with {average * 1e12:.2f} pF on AVG")

    # check the track gate
    for corner in CORNERS:
        track = gate_ohms(1, 0.6, corner)
        print(f"{corner}: track gate 1u/0.6u {track / 1e3:.0f} kOhm, {track * average * 1e6:.2f} us on AVG")
