# ==============================================================================
# sar_model.py   Binary search and conversion sequence of sar_ctrl
# ==============================================================================

import math
from dataclasses import dataclass, field

VREF       = 1.5
BITS       = 10
CYCLES     = 12
FIRST_TEST = 2                       # first cycle with the comparator clocked
LAST_CYCLE = 11
FIRST_WORD = 0b10_0000_0000          # B = 256 on B9 to B1, BX low
RESET_WORD = FIRST_WORD
PHASES     = ("smp", "smpt", "ckc", "valid")
WORDS      = ("dp", "dn", "data")
IDLE       = None                    # cycle while no conversion runs


# ------------------------------------------------------------------------------
# Transfer and comparator
# ------------------------------------------------------------------------------

def ideal_code(vin):
    """Mid-rise transfer, floor(512 vin / VREF + 512) clipped to the code range."""
    return min(max(math.floor(512 * vin / VREF + 512), 0), 2 ** BITS - 1)


def input_for(position):
    """Differential input at a position on the code scale, 512 vin / VREF + 512."""
    return (position - 512) * VREF / 512


def dn_for(dp):
    return (~dp & 0b11_1111_1110) | 1


def units_on_vref(word):
    """Units of one array on VREF, B9 to B1 weighing 256 to 1 and BX one unit."""
    return (word >> 1) + (word & 1)


def comparator(vin, dp, dn):
    """CMP is high when vin exceeds VREF (kP - kN) / 512."""
    return vin > VREF * (units_on_vref(dp) - units_on_vref(dn)) / 512


# ------------------------------------------------------------------------------
# Binary search
# ------------------------------------------------------------------------------

@dataclass
class Search:
    vin: float
    words: list = field(default_factory=list)        # dp after 0 to 9 decisions
    decisions: list = field(default_factory=list)    # CMP at decisions 1 to 10
    code: int = 0


def search(vin):
    """Ten decisions on DP and DN as the controller drives them."""
    result = Search(vin)
    word = FIRST_WORD
    probe = FIRST_WORD
    result.words.append(word)

    # decisions 1 to 9 keep or clear the trial bit and raise the next one
    for _ in range(BITS - 1):
        keep = comparator(vin, word, dn_for(word))
        result.decisions.append(keep)
        if not keep:
            word &= ~probe
        probe >>= 1
        word |= probe
        result.words.append(word)

    # the tenth tests BX of P alone and gives the last code bit
    last = comparator(vin, word, dn_for(word))
    result.decisions.append(last)
    result.code = (word & ~1) | int(last)
    return result


# ------------------------------------------------------------------------------
# Conversion sequence
# ------------------------------------------------------------------------------

def next_cycle(cycle, start):
    """Cycle after a rising edge. start is read only while idle and in the last cycle."""
    if cycle is IDLE or cycle == LAST_CYCLE:
        return 0 if start else IDLE
    return cycle + 1


def phases(cycle, half, result_ready):
    """SMP, SMPT, CKC and valid in one half of a cycle (half 1 starts at (k + 0.5)T)."""
    return {
        "smp":   cycle < FIRST_TEST,
        "smpt":  cycle == 0 or (cycle == 1 and half == 0),
        "ckc":   FIRST_TEST <= cycle <= LAST_CYCLE and half == 1,
        "valid": cycle == 0 and result_ready,
    }


def parked(result_ready):
    """Idle: the core held in the sampling state, valid high only in the data cycle."""
    return {"smp": True, "smpt": True, "ckc": False, "valid": result_ready}


@dataclass
class Expected:
    """Outputs in one half cycle of a conversion or of an idle spell."""
    cycle: int
    half: int
    levels: dict
    dp: int
    data: int

    @property
    def dn(self):
        return dn_for(self.dp)

    def value(self, name):
        return getattr(self, name) if name in WORDS else self.levels[name]


def reset_step():
    """Outputs while reset is held."""
    return Expected(0, 1, parked(False), RESET_WORD, 0)


class Segment:
    """Cycles from one rising edge, checked half cycle by half cycle."""

    cycles = 0

    def expected(self):
        raise NotImplementedError

    def changes(self, before):
        """Output changes as (half cycle from the first edge, name, new value), given the step just before."""
        found = []
        previous = before
        for index, step in enumerate(self.expected()):
            for name in PHASES + WORDS:
                if step.value(name) != previous.value(name):
                    found.append((index, name, step.value(name)))
            previous = step
        return found

    def last_step(self):
        return list(self.expected())[-1]


class Conversion(Segment):
    """One conversion of vin, following the one that left held_word and held_code.

    Cycle 0 of this conversion is also the data cycle of the previous one when
    they run back to back, so it shows that conversion's result and keeps its
    last trial word on DP.
    """

    def __init__(self, vin, held_word=RESET_WORD, held_code=0, result_ready=False, cycles=CYCLES):
        self.vin = vin
        self.search = search(vin)
        self.code = self.search.code
        self.held_word = held_word
        self.held_code = held_code
        self.result_ready = result_ready
        self.cycles = cycles

    def decisions_before(self, cycle):
        return max(cycle - FIRST_TEST, 0)

    def dp(self, cycle):
        if cycle == 0:
            return self.held_word
        return self.search.words[self.decisions_before(cycle)]

    def tested_bit(self, cycle):
        """DP bit that the comparator judges in this cycle (BX in the last one)."""
        return FIRST_WORD >> (cycle - FIRST_TEST)

    def expected(self):
        for cycle in range(self.cycles):
            for half in (0, 1):
                yield Expected(cycle, half, phases(cycle, half, self.result_ready),
                               self.dp(cycle), self.held_code)

    def following(self, vin):
        """The next conversion back to back, whose cycle 0 presents this one's code."""
        return Conversion(vin, self.search.words[-1], self.code, result_ready=True)

    def idle(self):
        """The idle spell after this conversion, whose first cycle presents its code."""
        return Idle(self.search.words[-1], self.code, result_ready=True)


class Idle(Segment):
    """Cycles with no conversion running, after reset or after a conversion."""

    def __init__(self, held_word=RESET_WORD, held_code=0, result_ready=False, cycles=1):
        self.held_word = held_word
        self.held_code = held_code
        self.result_ready = result_ready
        self.cycles = cycles

    def expected(self):
        for cycle in range(self.cycles):
            for half in (0, 1):
                yield Expected(cycle, half, parked(self.result_ready and cycle == 0),
                               self.held_word, self.held_code)

    def following(self, vin):
        """A conversion on request, whose cycle 0 has valid low."""
        return Conversion(vin, self.held_word, self.held_code)

    def idle(self):
        return Idle(self.held_word, self.held_code)


def sequence(requests, positions):
    """Conversions and idle spells from reset release, given start at each rising edge.

    Each conversion converts the next position. A conversion still running at
    the last edge is cut short there.
    """
    segments = []
    inputs = iter(positions)
    cycle = IDLE
    for start in requests:
        cycle = next_cycle(cycle, start)
        previous = segments[-1] if segments else Idle()
        if cycle == 0:
            position = next(inputs, None)
            if position is None:
                raise ValueError("a conversion has no input position")
            segments.append(previous.following(input_for(position)))
            segments[-1].cycles = 1
        elif cycle is IDLE and (not segments or isinstance(previous, Conversion)):
            segments.append(previous.idle())
        else:
            previous.cycles += 1
    if next(inputs, None) is not None:
        raise ValueError("more input positions than conversions")
    return segments
