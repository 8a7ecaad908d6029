"""VCO sizing from gm/ID and delay tables."""

import hashlib
import tempfile
from pathlib import Path

import numpy as np

from sizing import gmid, size_bias
from sizing.size_ota import resistance

UNIT = 250e-9
TAIL_UNITS, OFFSET_UNITS, LOAD_UNITS = 2, 1, 6
STAGES = 5
PAIR_W, PAIR_L, PAIR_GM_ID = 2.0, 1.0, 25
R_HALF_UM = 850
SPAN = 0.45
F_LOCK = 8e6
# Z and OUT switch about 12 fF: the bench's 5 fF wire, the PFD and buffer inputs, own drains.
OUTPUT_F = 12e-15
CORNERS = {"tt": ("tt", 27, 1.2), "slow_cold": ("ss", 0, 1.08), "fast_hot": ("ff", 70, 1.32)}
STARVE = np.array([25, 35, 50, 70, 100, 140, 200, 280]) * 1e-9
CIRCUIT = gmid.ROOT / "circuit" / "vco.sp"
LIBS = gmid.MODELS / "models"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def _cached(name, deck, columns):
    """Run a deck once and keep its rows in build/tables, keyed on the deck and circuit."""
    digest = hashlib.sha1((deck + CIRCUIT.read_text()).encode()).hexdigest()[:8]
    key = gmid.CACHE / f"{name}_{digest}.npy"
    if key.exists():
        return np.load(key)
    gmid.CACHE.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        log = gmid.run_ngspice(deck, folder)
        rows = [line.split()[1:] for line in log.splitlines() if line.startswith("row ")]
        data = np.array(rows, dtype=float) if rows else np.loadtxt(Path(folder) / "table.txt", skiprows=1)
    if data.shape[-1] != columns or (data == -1).any():
        raise RuntimeError(f"{name}: a measure failed")
    np.save(key, data)
    return data


def delay_table(corner):
    """Mean stage delay and charge per cycle of vco_stage against starve current."""
    # a chain gives the delay into one input and into two, as at R3, which also drives the output stage
    process, temp, vdd = CORNERS[corner]
    lines = [f"* starved stage delay at {corner}", f".lib {LIBS / 'cornerMOSlv.lib'} mos_{process}",
             f".include {CIRCUIT}", f".temp {temp}", ".option reltol=1e-4 method=gear",
             f"VDD vdd 0 {vdd}", "VM vdd vddm 0", "IP vbp 0 100n", "IN vdd vbn 100n",
             f"XMPD vbp vbp vdd vdd {PMOS} w=0.5u l=2u ng=1 {gmid.junctions(0.5)}",
             f"XMND vbn vbn 0 0 {NMOS} w=0.3u l=2u ng=1 {gmid.junctions(0.3)}",
             f"VIN a0 0 pulse(0 {vdd} 5n 1n 1n 100n 200n)"]
    chain = ((1, 0, 1), (2, 1, 2), (3, 2, 3), (4, 3, 4), (5, 4, 5), (6, 4, 6))
    lines += [f"XS{k} {'vddm' if k == 3 else 'vdd'} 0 vbp vbn a{i} a{o} vco_stage" for k, i, o in chain]
    lines += [".control", "set num_threads=1", "save v(a2) v(a3) v(a4) i(VM)"]
    edges = (("ar", "a2", "rise"), ("af", "a2", "fall"), ("bf", "a3", "fall"), ("br", "a3", "rise"),
             ("cr", "a4", "rise"), ("cf", "a4", "fall"))
    for current in STARVE:
        # drive at about the ring's own period
        period = STAGES * 2.2e-15 * vdd / current
        start, stop = 2 * period + 5e-9, 3 * period + 5e-9
        lines += [f"alter IP dc={current:.4g}", f"alter IN dc={current:.4g}",
                  f"alter @VIN[pulse] = [ 0 {vdd} 5e-9 1e-9 1e-9 {period / 2 - 1e-9:.4g} {period:.4g} ]",
                  f"tran {period / 2000:.4g} {stop + period / 2:.4g}"]
        lines += [f"let {name} = -1" for name, _, _ in edges] + ["let q = -1"]
        lines += [f"meas tran {name} when v({node})={vdd / 2} {edge}=3" for name, node, edge in edges]
        lines += [f"meas tran q integ i(VM) from={start:.4g} to={stop:.4g}",
                  f"echo row {current:.4g} $&ar $&af $&bf $&br $&cr $&cf $&q"]
    data = _cached(f"vco_delay_{corner}", "\n".join(lines + [".endc", ".end"]) + "\n", 8)
    single = (data[:, 3] - data[:, 1] + data[:, 4] - data[:, 2]) / 2
    double = (data[:, 5] - data[:, 3] + data[:, 6] - data[:, 4]) / 2
    return data[:, 0], ((STAGES - 1) * single + double) / STAGES, np.abs(data[:, 7])


def v_to_i(vdd=1.2):
    """Current into DA against CTRL at tt: pair, tails, offset and loads as drawn."""
    def units(count):
        return f"w={0.5 * count}u l=2u ng={count} {gmid.junctions(0.5 * count, count)}"
    pair = f"w={PAIR_W}u l={PAIR_L}u ng=2 {gmid.junctions(PAIR_W, 2)}"
    deck = f"""* degenerated V-to-I
.lib {LIBS / 'cornerMOSlv.lib'} mos_tt
.lib {LIBS / 'cornerRES.lib'} res_typ
VDD vdd 0 {vdd}
VDA vdd vdda 0
VC ctrl 0 {vdd / 2}
VMID vmid 0 {vdd / 2}
INT vdd nt {UNIT}
XMN0 nt nt 0 0 {NMOS} {units(1)}
XMTA sa nt 0 0 {NMOS} {units(TAIL_UNITS)}
XMTB sb nt 0 0 {NMOS} {units(TAIL_UNITS)}
XMTO da nt 0 0 {NMOS} {units(OFFSET_UNITS)}
XMNA da ctrl sa 0 {NMOS} {pair}
XMNB db vmid sb 0 {NMOS} {pair}
XRD1 sa sd 0 rppd w=0.5u l={R_HALF_UM}u b=0 m=1
XRD2 sd sb 0 rppd w=0.5u l={R_HALF_UM}u b=0 m=1
XMLA da da vdda vdda {PMOS} {units(LOAD_UNITS)}
XMLB db db vdd vdd {PMOS} {units(LOAD_UNITS)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VC 0.1 1.1 0.005
wrdata table.txt i(VDA) v(da)
.endc
.end
"""
    data = _cached("vco_vtoi_tt", deck, 3)
    return data[:, 0], data[:, 1], data[:, 2]


def main():
    # degenerated pair in weak inversion
    tail = TAIL_UNITS * UNIT
    width, vgs = gmid.size("nmos", PAIR_L, PAIR_GM_ID, tail, vds=0.4, vsb=0.35)
    n = 1 / (0.02585 * gmid.sweep("nmos", PAIR_L, vds=0.4, vsb=0.35)["gm_id"].max())
    two_gm = 2 / (PAIR_GM_ID * tail)
    ohms = 2 * resistance("rppd", R_HALF_UM)
    print(f"XMNA, XMNB L={PAIR_L}u gm/ID={PAIR_GM_ID} at {tail * 1e9:.0f} nA: W={width:.2f}u (drawn {PAIR_W}u), "
          f"VGS {vgs:.3f} V, 2/gm {two_gm / 1e3:.0f} kOhm, n {n:.2f}")
    print(f"degeneration for +-{SPAN} V on the +-{tail * 1e9:.0f} nA tail: {SPAN / tail / 1e6:.2f} MOhm; drawn 2 x "
          f"{R_HALF_UM}u rppd: {4 * R_HALF_UM * 260 / 1e6:.3f} MOhm by sheets, {ohms / 1e6:.3f} from the model")
    # With the bulk at VSS the sources follow CTRL by 1/n, so the resistor counts n times.
    print(f"  2/gm is {two_gm / ohms:.0%} of R and {two_gm / (n * ohms):.0%} of nR; "
          f"V-to-I gain 1/(nR + 2/gm) = {1e9 / (n * ohms + two_gm):.0f} nA/V")

    # currents in bias units
    control, drain, da = v_to_i()
    gain = (np.interp(0.65, control, drain) - np.interp(0.55, control, drain)) / 0.1
    print(f"tail {TAIL_UNITS} units, offset {OFFSET_UNITS}, load {LOAD_UNITS}: DA carries {drain[0] * 1e9:.0f} to "
          f"{drain[-1] * 1e9:.0f} nA over CTRL {control[0]:.1f} to {control[-1]:.1f} V, {gain * 1e9:.0f} nA/V "
          f"at VMID with the tails' output conductance, DA {da.min():.2f} to {da.max():.2f} V")
    unit = gmid.sweep("nmos", 2.0, vds=0.3)
    vgs, gm_id = (np.interp(np.log(UNIT / 0.5), np.log(unit["id_per_um"]), unit[k]) for k in ("vgs", "gm_id"))
    print(f"  unit NMOS 0.5u/2u at 250 nA: VGS {vgs:.3f} V, gm/ID {gm_id:.1f}")

    # ring from the delay tables
    tables = {corner: delay_table(corner) for corner in CORNERS}
    for corner, (current, delay, _) in tables.items():
        cap = current * delay / (CORNERS[corner][2] / 2) * 1e15
        cells = ", ".join(f"{i * 1e9:.0f} {1e-6 / (2 * STAGES * t):.1f}" for i, t in zip(current, delay))
        print(f"{corner} ring, nA and MHz: {cells}; C = I t/(VDD/2) {cap.min():.1f} to {cap.max():.1f} fF")

    def ring(starve, corner="tt"):
        current, delay, _ = tables[corner]
        return np.exp(np.interp(np.log(starve), np.log(current), -np.log(2 * STAGES * delay)))

    # starve ratio for 8 MHz at VMID, where DA carries tail plus offset
    bias_ohms = resistance("rppd", size_bias.R_LENGTH_UM)
    core = {name: size_bias.core_current(bias_ohms * size_bias.SHEET[res] / size_bias.SHEET["typ"], process, temp)
            for name, (process, temp, _, res) in size_bias.CORNERS.items()}
    for corner in CORNERS:
        unit = UNIT * core[corner] / core["tt"]
        need = np.exp(np.interp(np.log(F_LOCK), np.log(ring(STARVE, corner)), np.log(STARVE)))
        print(f"{corner}: 8 MHz at VMID needs {need * 1e9:.0f} nA, ratio "
              f"{(TAIL_UNITS + OFFSET_UNITS) * unit / need:.1f} with a {unit * 1e9:.0f} nA unit; drawn {LOAD_UNITS}")

    # predicted figures at tt
    freq = ring(drain / LOAD_UNITS)
    lock = float(np.interp(F_LOCK, freq, control))
    kv = (np.interp(lock + 0.05, control, freq) - np.interp(lock - 0.05, control, freq)) / 0.1
    starve = np.interp(lock, control, drain) / LOAD_UNITS
    stage = np.interp(starve, tables["tt"][0], tables["tt"][2]) * F_LOCK
    static = (2 + OFFSET_UNITS) * UNIT + 2 * tail + size_bias.divider_current()[0] + starve
    output = stage + OUTPUT_F * 1.2 * F_LOCK
    rows = (("fmin at 0.15 V, MHz", np.interp(0.15, control, freq) / 1e6, 3.6),
            ("fmax at 1.05 V, MHz", np.interp(1.05, control, freq) / 1e6, 16.0),
            ("Kv at lock, MHz/V", kv / 1e6, 13.5), ("lock point, V", lock, 0.455),
            ("supply at lock, uA", (static + STAGES * stage + output) * 1e6, 2.45))
    print("tt: predicted, bench")
    for name, predicted, bench in rows:
        print(f"  {name}: {predicted:.3g}, {bench}")
    print(f"  supply parts: static {static * 1e6:.2f}, ring {STAGES * stage * 1e6:.2f}, output stage about "
          f"{output * 1e6:.2f} uA; crossbar current not counted")


if __name__ == "__main__":
    main()
