# ==============================================================================
# spectrum.py   Coherent sine record and its SNDR
# ==============================================================================

import math
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def coherent_cycles(samples, rate_hz, target_hz):
    """Odd cycle count nearest target_hz, so the sine meets every code phase once."""
    nearest = round(target_hz * samples / rate_hz)
    cycles = nearest if nearest % 2 else nearest + (1 if target_hz * samples / rate_hz > nearest else -1)
    if not 0 < cycles < samples // 2:
        raise RecordError(f"{target_hz} Hz is not below the Nyquist rate of {samples} samples")
    return cycles


def sine(samples, cycles, amplitude, phase=0.0):
    index = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * index / samples + phase)


def check_record(codes, cycles):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise RecordError("the record is not one sequence of codes")
    samples = codes.size
    if samples < 64 or samples & (samples - 1):
        raise RecordError(f"the record holds {samples} codes, not a power of two of 64 or more")
    if not np.all(np.isfinite(codes)):
        raise RecordError("the record holds a code that is not a number")
    if not 0 < cycles < samples // 2 or cycles % 2 == 0:
        raise RecordError(f"{cycles} cycles in {samples} samples is not coherent (odd, under half the record)")
    return codes


def power_spectrum(codes):
    """One-sided power of bins 0 to N/2, mean removed, no window.

    Bins 1 to N/2 - 1 count twice, the Nyquist bin once and DC not at all.
    """
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    power[0] = 0.0
    return power


def sndr_db(codes, cycles):
    """Signal over everything else but DC, from one coherent record.

    The signal must be the largest bin, so a record at the wrong rate or with
    the wrong cycle count fails instead of giving a figure.
    """
    power = power_spectrum(check_record(codes, cycles))
    if np.argmax(power) != cycles:
        raise RecordError(f"the largest bin is {np.argmax(power)}, not the signal's bin {cycles}")
    signal = power[cycles]
    rest = power.sum() - signal
    if rest <= 0:
        raise RecordError("the record holds no noise at all")
    return 10 * math.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02


# ------------------------------------------------------------------------------
# Record files
# ------------------------------------------------------------------------------

def write_record(path, codes, cycles):
    lines = [f"# cycles {cycles}", f"# samples {len(codes)}"] + [str(int(code)) for code in codes]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """Codes and cycle count from a record file; anything unexpected fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    header, codes = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) != 3 or words[1] not in ("cycles", "samples") or not words[2].isdigit():
                raise RecordError(f"{path}:{number}: unreadable header '{line}'")
            header[words[1]] = int(words[2])
        elif len(words) == 1 and words[0].isdigit():
            codes.append(int(words[0]))
        else:
            raise RecordError(f"{path}:{number}: '{line}' is not a code")
    for key in ("cycles", "samples"):
        if key not in header:
            raise RecordError(f"{path} has no {key} line")
    if len(codes) != header["samples"]:
        raise RecordError(f"{path} holds {len(codes)} codes, its header says {header['samples']}")
    return np.array(codes), header["cycles"]
