"""ngspice runs of the bench decks."""

import os
import subprocess
import threading
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def spiceinit(folder):
    """Write the kit's OSDI loader beside a deck."""
    text = "\n".join(f"osdi '{MODELS / 'osdi' / name}'" for name in
                     ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))
    (Path(folder) / ".spiceinit").write_text(text + "\n")


def run(deck_text, where, timeout):
    """Run one batch deck, failing loudly on any error; return the log and ngspice's CPU seconds."""
    where = Path(where)
    spiceinit(where)
    path = where / "deck.sp"
    path.write_text(deck_text)
    output = where / "ngspice.out"
    with open(output, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=where, stdout=stream,
                                   stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, which threads side by side can't tell apart otherwise.
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    log = output.read_text(errors="replace")
    if expired.is_set():
        raise RuntimeError(f"ngspice passed its time-out of {timeout} s in {where}")
    if process.returncode != 0 or "Error" in log.replace("Errors: 0", ""):
        raise RuntimeError(f"ngspice failed in {where}:\n{log[-2000:]}")
    return log, usage.ru_utime + usage.ru_stime


def run_ngspice(deck, folder, timeout=300):
    """Run one batch deck and fail loudly on any error; return the log."""
    return run(deck, folder, timeout)[0]
