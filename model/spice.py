# ==============================================================================
# spice.py   ngspice runs and their printed figures
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path


class SimulationError(Exception):
    pass


# Every deck that decides a residue integrates with gear. The trapezoidal
# method at a 10 ns step lets the latch ring and decides close calls wrongly.
INTEGRATION = ".options method=gear"


MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed)", re.I)
BROKEN = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small")


def measures(text):
    """Every 'name = number' line of a log; a failed measure or a repeat is an error."""
    found, failed = {}, []
    for line in text.splitlines():
        if bad := FAILED.match(line):
            failed.append((bad[1] or bad[2]).lower())
        elif match := MEASURE.match(line.lower()):
            # a second analysis would find the state left over from the first
            if match[1] in found:
                raise SimulationError(f"{match[1]} is printed twice, so the deck ran more than one analysis")
            found[match[1]] = float(match[2])
    if failed:
        raise SimulationError(f"measure failed: {', '.join(failed)}")
    return found


def run(folder, name, deck):
    """Write NAME.sp in folder, run ngspice in batch, and return the log."""
    # The sign-off's start-up file sets one thread a run and the kit's HSPICE
    # compatibility. A .spiceinit in the run folder would replace it, so none is
    # written, and a run without it fails.
    startup = os.environ.get("SPICE_USERINIT_DIR")
    if not startup or not (Path(startup) / ".spiceinit").is_file():
        raise SimulationError("SPICE_USERINIT_DIR names no .spiceinit; run this through signoff")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or BROKEN.search(log):
        raise SimulationError(f"ngspice failed on {name} (exit {done.returncode}); see {folder / (name + '.log')}")
    return log


def figures(folder, name, deck, wanted):
    """Run a deck and return the named figures, each of which must be printed."""
    values = measures(run(folder, name, deck))
    missing = [key for key in wanted if key not in values]
    if missing:
        raise SimulationError(f"{name} printed no {', '.join(missing)}")
    return {key: values[key] for key in wanted}
