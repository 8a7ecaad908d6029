"""Slicer sizing from the kit's mismatch model."""

import math
import re

from sizing.gmid import MODELS, junctions

TARGET_3SIGMA_MV = 7.0
INPUT_SHARE = 0.7
INPUT_L_UM = 1.0


def pelgrom_mv_um(kind):
    """Threshold mismatch of one device, sigma times sqrt(W L), in mV um."""
    text = (MODELS / "models" / "sg13g2_moslv_mismatch.lib").read_text()
    match = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
    return float(match.group(1)) * 1e3


def pair_sigma_mv(kind, w_um, l_um):
    """Offset sigma of a matched pair."""
    return math.sqrt(2) * pelgrom_mv_um(kind) / math.sqrt(w_um * l_um)


if __name__ == "__main__":
    # choose the input pair type
    for kind in ("nmos", "pmos"):
        print(f"{kind}: {pelgrom_mv_um(kind):.1f} mV um a device, "
              f"{math.sqrt(2) * pelgrom_mv_um(kind):.1f} mV um a pair")

    # size the pmos input pair for its share of the budget
    sigma = TARGET_3SIGMA_MV / 3 * INPUT_SHARE
    area = (math.sqrt(2) * pelgrom_mv_um("pmos") / sigma) ** 2
    width = math.ceil(area / INPUT_L_UM)
    print(f"input pair: pmos w={width}u l={INPUT_L_UM}u, sigma {pair_sigma_mv('pmos', width, INPUT_L_UM):.2f} mV"
          f" against {sigma:.2f} mV; {junctions(width)}")

    # latch pairs, referred to the input through the pair's gain of about 3
    for kind, w_um, l_um in (("pmos", 2, 0.5), ("nmos", 2, 1.0)):
        own = pair_sigma_mv(kind, w_um, l_um)
        print(f"latch {kind}: w={w_um}u l={l_um}u, sigma {own:.2f} mV, about {own / 3:.2f} mV at the input; "
              f"{junctions(w_um)}")
