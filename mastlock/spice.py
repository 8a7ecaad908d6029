"""ngspice runs of the bench decks."""

import os
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def spiceinit(folder):
    """Write the kit's OSDI loader beside a deck."""
    text = "\n".join(f"osdi '{MODELS / 'osdi' / name}'" for name in
                     ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))
    (Path(folder) / ".spiceinit").write_text(text + "\n")


def run_ngspice(deck, folder, timeout=300):
    """Run one batch deck and fail loudly on any error."""
    spiceinit(folder)
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in log.replace("Errors: 0", ""):
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log
