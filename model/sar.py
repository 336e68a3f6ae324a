# ==============================================================================
# sar.py   Charge-redistribution SAR converter, behavioural equations
# ==============================================================================

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
BITS = 10
INPUT_COMMON_MODE = 0.75


@dataclass(frozen=True)
class Parameters:
    """One corner's figures, each from a block simulation at that corner."""
    vref: float                 # V
    vcm: float                  # V, top-plate reset level
    temp_c: float
    group_farads: np.ndarray    # B9 ... B1, BX of one array, nominal
    group_sigma: np.ndarray     # relative sigma of each group's value
    parasitic_farads: float     # top plate to ground, outside the array
    offset_volts: float         # comparator threshold with the DAC at its pins
    noise_volts: float          # comparator noise at its pins, rms
    settle_residue: float       # exp(-t_settle / tau), fraction of a step left

    @property
    def attenuation(self):
        total = self.group_farads.sum()
        return total / (total + self.parasitic_farads)

    @property
    def ktc_volts(self):
        """Sampled kT/C noise of one top plate, rms at the comparator pin."""
        kelvin = self.temp_c + 273.15
        return np.sqrt(BOLTZMANN * kelvin / (self.group_farads.sum() + self.parasitic_farads))


# ------------------------------------------------------------------------------
# Controller words
# ------------------------------------------------------------------------------

def bits_of(words):
    """Columns B9 ... B1, BX of each 10-bit word, as 0 and 1."""
    shifts = np.arange(BITS - 1, -1, -1)
    return (np.asarray(words)[:, None] >> shifts) & 1


def words_p(trial):
    return trial


def words_n(trial):
    # complement on B9 to B1, BX held high
    return (~trial & 0x3FE) | 1


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

class Converter:
    """Both arrays, the sampled charge and the comparator of one corner.

    With a mismatch generator, each array's groups are drawn once, C_i (1 + e_i)
    with e_i normal of the group's sigma. With a noise generator, every
    conversion adds kT/C charge and comparator noise. Without either, the
    converter is nominal and noiseless (the DC mode).
    """

    def __init__(self, parameters, mismatch=None, noise=None):
        self.parameters = parameters
        self.noise = noise
        nominal = parameters.group_farads
        if mismatch is None:
            self.farads_p = nominal.copy()
            self.farads_n = nominal.copy()
        else:
            self.farads_p = nominal * (1 + parameters.group_sigma * mismatch.standard_normal(nominal.size))
            self.farads_n = nominal * (1 + parameters.group_sigma * mismatch.standard_normal(nominal.size))

    def _sampled_charge(self, farads, vin, count):
        """Top-plate charge at the sampling instant, top at VCM and bottoms at vin."""
        p = self.parameters
        total = farads.sum() + p.parasitic_farads
        charge = farads.sum() * (p.vcm - vin) + p.parasitic_farads * p.vcm
        if self.noise is not None:
            kelvin = p.temp_c + 273.15
            charge = charge + np.sqrt(BOLTZMANN * kelvin * total) * self.noise.standard_normal(count)
        return charge

    @staticmethod
    def _top(farads, parasitic, charge, words, vref):
        """V_top = (Q + VREF sum C_i D_i) / (sum C_i + C_par)."""
        driven = bits_of(words) @ farads
        return (charge + vref * driven) / (farads.sum() + parasitic)

    def convert(self, vin):
        """Codes for differential inputs vin (V), one conversion each."""
        p = self.parameters
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        count = vin.size
        charge_p = self._sampled_charge(self.farads_p, INPUT_COMMON_MODE + vin / 2, count)
        charge_n = self._sampled_charge(self.farads_n, INPUT_COMMON_MODE - vin / 2, count)
        total_p = self.farads_p.sum() + p.parasitic_farads
        total_n = self.farads_n.sum() + p.parasitic_farads

        # before the first drive the top plates hold the sampled charge alone
        before = charge_n / total_n - charge_p / total_p

        trial = np.full(count, 1 << (BITS - 1), dtype=np.int64)
        probe = trial.copy()
        for decision in range(BITS):
            top_p = self._top(self.farads_p, p.parasitic_farads, charge_p, words_p(trial), p.vref)
            top_n = self._top(self.farads_n, p.parasitic_farads, charge_n, words_n(trial), p.vref)
            settled = top_n - top_p
            seen = settled + p.settle_residue * (before - settled)
            if self.noise is not None:
                seen = seen + p.noise_volts * self.noise.standard_normal(count)
            high = seen > p.offset_volts
            before = settled

            if decision == BITS - 1:
                return (trial & 0x3FE) | high.astype(np.int64)

            # keep or clear the trial bit, then raise the next one
            trial = np.where(high, trial, trial & ~probe) | (probe >> 1)
            probe = probe >> 1
        raise AssertionError("unreachable")


def dc_code(parameters, vin):
    """DC mode: nominal arrays, no kT/C, no comparator noise."""
    return int(Converter(parameters).convert([vin])[0])


def ideal_code(vin, vref):
    return int(np.clip(np.floor(512 * vin / vref + 512), 0, 1023))
