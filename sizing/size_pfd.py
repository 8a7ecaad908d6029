"""PFD width ramp sizing."""

import tempfile
from pathlib import Path

import numpy as np

from sizing import gmid

LENGTHS = (1.0, 2.0, 4.0, 8.0)
DRAWN_L = 4.0
CMIM_SIDE_UM = 3.0
# cap_cmim, Cw_ramp, the drains of XM29 and XM30 and the gates of XM31 and XM33 in circuit/pfd.sp
RAMP_F = 16e-15
TARGET_S = 8e-9
CORNERS = {"tt": ("tt", 27, 1.2, "typ"), "slow_cold": ("ss", 0, 1.08, "wcs"),
           "fast_hot": ("ff", 70, 1.32, "bcs")}


def ramp_deck(process, temp, vdd, cap):
    """Charging current against ramp voltage for each L, the flop's threshold, and the drawn ramp."""
    libs = gmid.MODELS / "models"
    pmos, nmos = "sg13_lv_pmos", "sg13_lv_nmos"
    small = gmid.junctions(0.15)
    sources = "\n".join(f"VA{k} r d{k} 0\nXA{k} d{k} 0 vdd vdd {pmos} w=0.15u l={length}u ng=1 {small}"
                        for k, length in enumerate(LENGTHS))
    return f"""* PFD width ramp
.lib {libs / 'cornerMOSlv.lib'} mos_{process}
.lib {libs / 'cornerCAP.lib'} cap_{cap}
.temp {temp}
.option reltol=1e-4 method=gear
VDD vdd 0 {vdd}
VR r 0 0
{sources}
XT1 tp r vdd vdd {pmos} w=0.15u l=0.13u ng=1 {small}
XT2 tx 0 tp vdd {pmos} w=0.15u l=0.13u ng=1 {small}
XT3 tx r 0 0 {nmos} w=0.15u l=0.13u ng=1 {small}
* drawn ramp inside the detector itself, cleared by EN, then REF leading FB by 30 ns
.include {gmid.ROOT / 'circuit' / 'pfd.sp'}
VEN en 0 pwl(0 0 5n 0 5.1n {vdd})
VREF refs 0 pwl(0 0 20n 0 20.1n {vdd})
VFB fbs 0 pwl(0 0 50n 0 50.1n {vdd})
RREF refs ref 1k
RFB fbs fb 1k
XP vdd 0 en ref fb upn dn wide pfd
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VR 0 {vdd} 0.005
wrdata table.txt {' '.join(f'i(VA{k})' for k in range(len(LENGTHS)))} v(tx)
tran 0.01n 60n
wrdata ramp.txt v(xp.ramp) v(xp.orb)
.endc
.end
"""


def ramp(corner):
    """Currents, flop threshold, and the drawn ramp's times to the threshold and to mid-rail."""
    process, temp, vdd, cap = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        gmid.run_ngspice(ramp_deck(process, temp, vdd, cap), folder)
        data = np.loadtxt(Path(folder) / "table.txt", skiprows=1)
        wave = np.loadtxt(Path(folder) / "ramp.txt", skiprows=1)
    time, ramp_v, orb = wave[:, 0], wave[:, 1], wave[:, 2]
    volts, currents, out = data[:, 0], np.abs(data[:, 1:-1]), data[:, -1]
    threshold = float(np.interp(vdd / 2, out[::-1], volts[::-1]))

    # from ORB falling through mid-rail to the ramp's first crossing of a level
    k = np.flatnonzero((orb[:-1] >= vdd / 2) & (orb[1:] < vdd / 2))[0]
    start = np.interp(vdd / 2, [orb[k + 1], orb[k]], [time[k + 1], time[k]])

    def crossing(level):
        j = np.flatnonzero((time[:-1] >= start) & (ramp_v[:-1] < level) & (ramp_v[1:] >= level))[0]
        return np.interp(level, ramp_v[j:j + 2], time[j:j + 2]) - start
    return vdd, volts, currents, threshold, crossing(threshold), crossing(vdd / 2), ramp_v.min()


def charge_time(volts, current, top, cap=RAMP_F):
    """Time for a current that depends on the ramp voltage to charge cap from 0 to top."""
    grid = np.linspace(0, top, 200)
    return cap * np.trapezoid(1 / np.interp(grid, volts, current), grid)


def main():
    cmim = CMIM_SIDE_UM ** 2 * 1.5e-15 + 4 * CMIM_SIDE_UM * 40e-18
    print(f"XC1 cap_cmim {CMIM_SIDE_UM}u x {CMIM_SIDE_UM}u: {cmim * 1e15:.1f} fF, ramp node about "
          f"{RAMP_F * 1e15:.0f} fF; target {TARGET_S * 1e9:.0f} ns to the flop threshold")
    drawn = LENGTHS.index(DRAWN_L)
    for corner in CORNERS:
        vdd, volts, currents, threshold, t_threshold, t_half, dip = ramp(corner)
        start, middle = currents[0, drawn], np.interp(vdd / 2, volts, currents[:, drawn])
        estimate = charge_time(volts, currents[:, drawn], threshold)
        # ORB's falling edge couples through XM29's long gate and first pulls the ramp below VSS;
        # the effective capacitance carries that charge too.
        effective = RAMP_F * t_threshold / estimate
        times = [charge_time(volts, currents[:, k], threshold, effective) for k in range(len(LENGTHS))]
        length = np.exp(np.interp(np.log(TARGET_S), np.log(times), np.log(LENGTHS)))
        print(f"{corner}: XM29 0.15u/{DRAWN_L:.0f}u {start * 1e6:.2f} uA at 0 V, {middle * 1e6:.2f} uA at VDD/2; "
              f"flop threshold {threshold:.3f} V ({threshold / vdd:.2f} VDD)")
        print(f"  {RAMP_F * 1e15:.0f} fF to the threshold in {estimate * 1e9:.1f} ns; drawn ramp "
              f"{t_threshold * 1e9:.1f} ns to the threshold, {t_half * 1e9:.1f} ns to VDD/2, "
              f"so {effective * 1e15:.1f} fF effective after a {-dip * 1e3:.0f} mV dip below VSS")
        print(f"  L for {TARGET_S * 1e9:.0f} ns with that: {length:.1f}u, drawn {DRAWN_L:.0f}u")


if __name__ == "__main__":
    main()
