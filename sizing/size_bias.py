"""Bias reference sizing."""

import math
import re
import tempfile

import numpy as np

from sizing import gmid
from sizing.size_ota import resistance

K = 4
W1_UM, L_UM = 2.5, 10.0
R_LENGTH_UM = 880
SINK = 250e-9
SINK_UNITS = 2
CMIM_F_PER_UM2, CMIM_F_PER_UM = 1.5e-15, 40e-18
CORNERS = {"tt": ("tt", 27, 1.2, "typ"), "slow_cold": ("ss", 0, 1.08, "wcs"),
           "fast_hot": ("ff", 70, 1.32, "bcs")}
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}


def thermal_voltage(temp):
    """kT/q at a temperature in C."""
    return 1.380649e-23 * (temp + 273.15) / 1.602176634e-19


def core_current(ohms, process="tt", temp=27):
    """Branch current at which XMN1's VGS exceeds XMN2's by I R, from the tables."""
    diode = gmid.sweep("nmos", L_UM, process, temp, vds=0.3)
    vsb = 0.05
    for _ in range(2):
        # XMN2's source sits at I R above its bulk
        pair = gmid.sweep("nmos", L_UM, process, temp, vds=0.6, vsb=vsb)
        current = np.logspace(-8.5, -6.5, 800)
        vgs1 = np.interp(np.log(current / W1_UM), np.log(diode["id_per_um"]), diode["vgs"])
        vgs2 = np.interp(np.log(current / (K * W1_UM)), np.log(pair["id_per_um"]), pair["vgs"])
        excess = vgs1 - vgs2 - current * ohms
        found = float(np.interp(0.0, excess[::-1], current[::-1]))
        vsb = round(found * ohms, 2)
    return found


def density_gm_id(kind, l_um, current, w_um, process="tt", temp=27, vds=0.6):
    """gm/ID of a device carrying current at its width."""
    table = gmid.sweep(kind, l_um, process, temp, vds)
    return float(np.interp(np.log(current / w_um), np.log(table["id_per_um"]), table["gm_id"]))


def divider_current(process="tt", temp=27, vdd=1.2):
    """Current and mid voltage of two 0.15u/20u PMOS diodes in series, each in its own well."""
    deck = f"""* PMOS diode divider
.lib {gmid.MODELS / 'models' / 'cornerMOSlv.lib'} mos_{process}
.temp {temp}
VDD vdd 0 {vdd}
XM1 vdd mid mid vdd sg13_lv_pmos w=0.15u l=20u ng=1 {gmid.junctions(0.15)}
XM2 mid 0 0 mid sg13_lv_pmos w=0.15u l=20u ng=1 {gmid.junctions(0.15)}
.control
set num_threads=1
op
print abs(i(VDD)) v(mid)
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        log = gmid.run_ngspice(deck, folder)
    current = float(log.split("abs(i(vdd)) =")[1].split()[0])
    return current, float(log.split("v(mid) =")[1].split()[0])


def simulate(process="tt", temp=27, vdd=1.2, res="typ"):
    """Core current, sink current and VREF of circuit/bias.sp after a 10 us supply ramp."""
    models = gmid.MODELS / "models"
    deck = f"""* bias cell check
.lib {models / 'cornerMOSlv.lib'} mos_{process}
.lib {models / 'cornerRES.lib'} res_{res}
.lib {models / 'cornerCAP.lib'} cap_{res}
.include {gmid.ROOT / 'circuit' / 'bias.sp'}
.option reltol=1e-4 method=gear
.temp {temp}
VDD vdd 0 pwl(0 0 10u {vdd})
VO vdd iota 0
VV vdd ivco 0
X1 vdd 0 iota ivco vref bias
.control
set num_threads=1
save v(x1.rs) v(vref) i(VO)
tran 10n 40u
meas tran vrs avg v(x1.rs) from=35u to=40u
meas tran sink avg i(VO) from=35u to=40u
meas tran vref avg v(vref) from=35u to=40u
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        log = gmid.run_ngspice(deck, folder)
    return tuple(float(re.search(rf"^{name}\s*=\s*(\S+)", log, re.M).group(1)) for name in ("vrs", "sink", "vref"))


def cmim(side_um):
    """Typical cap_cmim of a square plate, area and perimeter."""
    return side_um ** 2 * CMIM_F_PER_UM2 + 4 * side_um * CMIM_F_PER_UM


def main():
    # resistor, by sheet count and from the kit model
    sheets = R_LENGTH_UM / 0.5
    ohms = resistance("rppd", R_LENGTH_UM)
    print(f"XR1 rppd 0.5u x {R_LENGTH_UM}u: {sheets * 260 / 1e3:.0f} kOhm by sheet count, "
          f"{ohms / 1e3:.0f} kOhm from the kit model")

    # core current, weak-inversion limit against the tables
    # XMN2's bulk is at VSS, not at its source, so n cancels and its source sits at UT ln K.
    ut = thermal_voltage(27)
    print(f"weak inversion, bulk at VSS: I = UT ln K / R = {ut * math.log(K) * 1e3:.1f} mV / R "
          f"= {ut * math.log(K) / ohms * 1e9:.0f} nA a branch")
    core = core_current(ohms)
    n = 1 / (ut * gmid.sweep("nmos", L_UM, vds=0.3)["gm_id"].max())
    print(f"tables (n = {n:.2f}): {core * 1e9:.0f} nA a branch, {core * ohms * 1e3:.1f} mV across XR1, "
          f"circuit says 125 nA and 55 mV")
    print(f"  XMN1 2.5u/10u gm/ID {density_gm_id('nmos', L_UM, core, W1_UM, vds=0.3):.1f}, "
          f"XMN2 10u/10u {density_gm_id('nmos', L_UM, core, K * W1_UM):.1f}, "
          f"peak {1 / (n * ut):.1f}")
    print(f"  XMP1, XMP2 0.5u/10u gm/ID {density_gm_id('pmos', L_UM, core, 0.5):.1f}")

    # output mirror to the sinks
    units = SINK / core
    print(f"sinks: {units:.2f} core branches make 250 nA, XMP3 drawn as {SINK_UNITS} units, "
          f"so {SINK_UNITS * core * 1e9:.0f} nA")
    print(f"  XMN5, XMN3, XMN4 0.3u/10u at {SINK_UNITS * core * 1e9:.0f} nA: gm/ID "
          f"{density_gm_id('nmos', L_UM, SINK_UNITS * core, 0.3):.1f}, 1:1")

    # VREF divider and corners
    for corner, (process, temp, vdd, res) in CORNERS.items():
        current, mid = divider_current(process, temp, vdd)
        branch = core_current(ohms * SHEET[res] / SHEET["typ"], process, temp)
        total = (2 + SINK_UNITS) * branch + current
        print(f"{corner}: core {branch * 1e9:.0f} nA a branch, sinks {SINK_UNITS * branch * 1e9:.0f} nA, "
              f"divider {current * 1e9:.1f} nA with VREF {mid:.3f} V, bias supply {total * 1e6:.2f} uA")

    # the drawn cell
    vrs, sink, vref = simulate()
    print(f"circuit/bias.sp at tt: {vrs * 1e3:.1f} mV across XR1, {vrs / ohms * 1e9:.0f} nA a branch, "
          f"sinks {sink * 1e9:.0f} nA, VREF {vref:.3f} V")

    # start-up and bypass capacitors
    print(f"XCS 7u x 7u: {cmim(7) * 1e15:.0f} fF, XC1 and XC2 15u x 15u: {cmim(15) * 1e15:.0f} fF each")


if __name__ == "__main__":
    main()
