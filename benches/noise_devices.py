#!/usr/bin/env python3
# ==============================================================================
# noise_devices.py   Input-pair current check of comp_noise, schematic only
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "noise_devices"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
DEVICE = "@m.xdut.{}.msky130_fd_pr__nfet_01v8_lvt[id]"

# The extracted comparator renumbers its devices, so comp_noise itself judges
# its held state on labelled nets. This variant adds the input-pair currents
# of the schematic, and fails where the .noise state is 20 % off the transient.
MID = """meas tran id1_mid find {m1} at=$&t_mid
meas tran id2_mid find {m2} at=$&t_mid
"""
OP = """let id1_error_pct = 100*abs({m1}/tran1.id1_mid-1)
let id2_error_pct = 100*abs({m2}/tran1.id2_mid-1)
print id1_error_pct id2_error_pct
if id1_error_pct > 20
  echo "Error: the INP device current at the .noise operating point is more than 20 % off its mid-window value"
end
if id2_error_pct > 20
  echo "Error: the INN device current at the .noise operating point is more than 20 % off its mid-window value"
end

"""


def variant(deck):
    probes = {"m1": DEVICE.format("xm1"), "m2": DEVICE.format("xm2")}
    marks = ["+ v(xdut.sn) v(xdut.sp) v(xdut.tail)\n", "* ---- operating point", "* ---- input-referred density"]
    if any(deck.count(mark) != 1 for mark in marks):
        raise SystemExit("noise_devices: benches/comp_noise.sp no longer has the lines this variant extends")
    deck = deck.replace(marks[0], marks[0] + f"+ {probes['m1']} {probes['m2']}\n")
    deck = deck.replace(marks[1], MID.format(**probes) + "\n" + marks[1])
    return deck.replace(marks[2], OP.format(**probes) + marks[2])


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / "comp_noise_devices.sp"
    deck.write_text(variant((ROOT / "benches" / "comp_noise.sp").read_text()))
    config = (ROOT / "signoff" / "namquill.toml").read_text()
    config = config.replace('deck = "benches/comp_noise.sp"', f'deck = "{deck.relative_to(ROOT)}"')
    (WORK / "namquill.toml").write_text(config)

    failures = 0
    print(f"{'corner':<8} {'id1 off (%)':>12} {'id2 off (%)':>12}  state")
    for corner in CORNERS:
        done = subprocess.run(["signoff", "sim", str((WORK / "namquill.toml").relative_to(ROOT)), "comp_noise",
                               "--corner", corner, "--schematic"], cwd=ROOT, capture_output=True, text=True)
        found = dict(re.findall(r"(id[12]_error_pct)=([-+0-9.e]+)", done.stdout))
        errors = re.findall(r"Error: [^\n]*", done.stdout + done.stderr)
        run = WORK.parent / "signoff" / "namquill.sim.comp_noise" / "spec" / "comp_noise" / corner / "run.log"
        if run.exists():
            errors += re.findall(r"(?m)^Error: .*", run.read_text())
        if len(found) != 2 or errors:
            failures += 1
        state = "; ".join(sorted(set(errors))) or ("ok" if len(found) == 2 else "no figure")
        print(f"{corner:<8} {found.get('id1_error_pct', '-'):>12} {found.get('id2_error_pct', '-'):>12}  {state}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
