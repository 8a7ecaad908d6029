"""gm/ID tables of the sg13_lv devices."""

import tempfile
from pathlib import Path

import numpy as np

from mastlock.spice import MODELS, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "tables"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
WIDTH_UM = 2.0


def _deck(kind, l_um, process, temp, vds, vsb):
    sign = 1.0 if kind == "nmos" else -1.0
    device = KINDS[kind]
    # The source sits at vsb and the sweep moves the gate from the source, so pmos reuses the nmos deck.
    return f"""* gm/ID sweep {device} L={l_um}u
.lib {MODELS / 'models' / 'cornerMOSlv.lib'} mos_{process}
.temp {temp}
.option numdgt=8
VS s 0 {sign * vsb}
VD d s {sign * vds}
VG g s 0
VB b 0 0
XM1 d g s b {device} w={WIDTH_UM}u l={l_um}u ng=1 ad={WIDTH_UM * 0.34}p as={WIDTH_UM * 0.34}p pd={2 * WIDTH_UM + 0.68}u ps={2 * WIDTH_UM + 0.68}u
.control
set wr_singlescale
set wr_vecnames
save @n.xm1.n{device}[ids] @n.xm1.n{device}[gm] @n.xm1.n{device}[gds] @n.xm1.n{device}[cgg] @n.xm1.n{device}[vth]
dc VG 0 {sign * 1.32} {sign * 0.01}
wrdata table.txt @n.xm1.n{device}[ids] @n.xm1.n{device}[gm] @n.xm1.n{device}[gds] @n.xm1.n{device}[cgg] @n.xm1.n{device}[vth]
.endc
.end
"""


def sweep(kind, l_um, process="tt", temp=27, vds=0.6, vsb=0.0):
    """Per-micron drain current, gm/ID, intrinsic gain and fT against |VGS|."""
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind!r}")
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    CACHE.mkdir(parents=True, exist_ok=True)
    key = CACHE / f"{kind}_{process}_{temp}C_L{l_um}_vds{vds}_vsb{vsb}.npy"
    if key.exists():
        data = np.load(key)
    else:
        with tempfile.TemporaryDirectory() as folder:
            run_ngspice(_deck(kind, l_um, process, temp, vds, vsb), folder)
            data = np.loadtxt(Path(folder) / "table.txt", skiprows=1)
        np.save(key, data)
    vgs = np.abs(data[:, 0])
    ids = np.abs(data[:, 1])
    gm = np.abs(data[:, 2])
    gds = np.abs(data[:, 3])
    cgg = np.abs(data[:, 4])
    vth = np.abs(data[:, 5])
    keep = ids > 1e-13
    return {
        "vgs": vgs[keep],
        "id_per_um": ids[keep] / WIDTH_UM,
        "gm_id": gm[keep] / ids[keep],
        "gain": gm[keep] / np.maximum(gds[keep], 1e-18),
        "ft": gm[keep] / (2 * np.pi * np.maximum(cgg[keep], 1e-21)),
        "vth": vth[keep],
    }


def size(kind, l_um, gm_id, current, process="tt", temp=27, vds=0.6, vsb=0.0):
    """Width in um and |VGS| that carry current at the given gm/ID."""
    table = sweep(kind, l_um, process, temp, vds, vsb)
    order = np.argsort(table["gm_id"])
    gm_ids = table["gm_id"][order]
    if not gm_ids[0] <= gm_id <= gm_ids[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {gm_ids[0]:.1f} to {gm_ids[-1]:.1f} for {kind} L={l_um}u")
    density = np.interp(gm_id, gm_ids, table["id_per_um"][order])
    vgs = np.interp(gm_id, gm_ids, table["vgs"][order])
    return current / density, vgs


def lookup(kind, l_um, gm_id, name, process="tt", temp=27, vds=0.6):
    """Any column of the table at a given gm/ID."""
    table = sweep(kind, l_um, process, temp, vds)
    order = np.argsort(table["gm_id"])
    return float(np.interp(gm_id, table["gm_id"][order], table[name][order]))


def junctions(w_um, ng=1):
    """Drain and source areas and perimeters of a plain layout, as SPICE text."""
    finger = w_um / ng
    strips = max(1, (ng + 1) // 2)
    area = finger * 0.34 * strips
    perimeter = (2 * finger + 0.68) * strips
    return f"ad={area:.3g}p as={area:.3g}p pd={perimeter:.3g}u ps={perimeter:.3g}u"


if __name__ == "__main__":
    for kind in KINDS:
        for length in (0.13, 0.5, 1.0):
            width, vgs = size(kind, length, 15, 1e-7)
            print(f"{kind} L={length}u gm/ID=15 at 100 nA: W={width:.3f}u VGS={vgs:.3f} V, "
                  f"gain {lookup(kind, length, 15, 'gain'):.0f}")
