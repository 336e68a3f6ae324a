#!/usr/bin/env python3
# ==============================================================================
# model_sndr.py   Error-model SNDR at one corner
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.corner import environment, parameters, report  # noqa: E402
from model.netlist import NetlistError  # noqa: E402
from model.sar import Converter  # noqa: E402
from model.spectrum import RecordError, coherent_cycles, enob, read_record, sine, sndr_db, write_record  # noqa: E402
from model.spice import SimulationError  # noqa: E402

SAMPLES = 4096
RATE_HZ = 100e3
TARGET_HZ = 23e3
LEVEL_DBFS = -1.0
SEED = 2026                 # nominal runs; a mismatch sample brings SIGNOFF_SEED


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    seed = int(os.environ.get("SIGNOFF_SEED") or SEED)

    found, unit = parameters(folder, header, netlist)
    for line in report(found, unit):
        print(line)

    # coherent -1 dBFS sine, full scale is +-VREF differential
    cycles = coherent_cycles(SAMPLES, RATE_HZ, TARGET_HZ)
    amplitude = found.vref * 10 ** (LEVEL_DBFS / 20)
    generator = np.random.default_rng(seed)
    converter = Converter(found, mismatch=generator, noise=generator)
    codes = converter.convert(sine(SAMPLES, cycles, amplitude))

    # the figure comes from the record as written, so a bad record fails here
    record = folder / "record.txt"
    write_record(record, codes, cycles)
    codes, cycles = read_record(record)
    sndr = sndr_db(codes, cycles)
    print(f"signal_hz = {cycles * RATE_HZ / SAMPLES:.2f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob_bits = {enob(sndr):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, NetlistError, RecordError, KeyError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
