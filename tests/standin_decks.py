# ==============================================================================
# standin_decks.py   A bench deck run on behavioural stand-in cells
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$")


def run_standin(bench, standins, params, folder, title):
    """Run benches/BENCH.sp at 1.8 V with the stand-ins included; return (exit code, figures, log)."""
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    values = " ".join(f"{name}={value}" for name, value in params.items())
    deck = (f"* {bench} on {title}\n.param vdd=1.8 vref=1.5 vcm=1.0\n.param {values}\n"
            f".include {standins}\n{body}")
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    figures = {name.lower(): float(value) for name, value in FIGURE.findall(log)}
    return done.returncode, figures, log
