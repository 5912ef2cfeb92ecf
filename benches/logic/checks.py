# ============================================================================
# checks.py   expected outcomes and stimulus of the logic bench
# ============================================================================
import random

BANDS = 16

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------

ADDRESS = {"CTRL": 0, "BAND": 1, "STATUS": 2, "LOCKCFG": 3}

CTRL_BITS = {"ENABLE": 0, "RECAL": 1, "SELFTEST": 2, "BANDOVR": 3, "STANDBY": 4}

STATUS_BITS = {
    "LOCKED":    0,
    "LOSTLOCK":  1,
    "CALDONE":   2,
    "CALFAIL":   3,
    "FALSELOCK": 4,
    "STDONE":    5,
    "STPASS":    6,
    "DUTYHI":    7,
    "DUTYLO":    8,
    "OUTRANGE":  9,
    "STANDBY":   10,
}

STATUS_UNUSED = 0xffff & ~sum(1 << bit for bit in STATUS_BITS.values())


def status_fields(value):
    """STATUS register value as named bits; unused bits must read 0."""
    if not isinstance(value, int) or not 0 <= value <= 0xffff:
        raise ValueError(f"STATUS value {value!r} is not a 16-bit word")
    if value & STATUS_UNUSED:
        raise ValueError(f"STATUS {value:#06x} sets unused bits")
    return {name: (value >> bit) & 1 for name, bit in STATUS_BITS.items()}


def ctrl_word(**fields):
    """CTRL write value from named bits."""
    word = 0
    for name, level in fields.items():
        if name not in CTRL_BITS:
            raise ValueError(f"CTRL has no field {name}")
        word |= int(bool(level)) << CTRL_BITS[name]
    return word


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def search_outcome(early):
    """Band the calibration keeps and whether it ended at a failing end band.

    early[band] is the EARLY reading of one step trial in that band. The
    search is binary from the top bit and then tries band 0 if nothing
    was early, so the trials are listed as well.
    """
    if len(early) != BANDS:
        raise ValueError(f"{len(early)} EARLY readings, not {BANDS}")
    band, trials = 0, []
    for bit in (8, 4, 2, 1):
        trials.append(band | bit)
        if early[band | bit]:
            band |= bit
    if band == 0:
        trials.append(0)
        return 0, not early[0], trials
    return band, band == BANDS - 1, trials


# ----------------------------------------------------------------------------
# Synchroniser that resolves at random
# ----------------------------------------------------------------------------

class EdgeMover:
    """Moves each edge of a level sampled once a logic cycle by 0 or 1 cycle.

    A change is held back one cycle at random, as a synchroniser flop that
    resolves late would do. A change is never held past the next change, so
    no pulse is lost.
    """

    def __init__(self, seed, level=0):
        self.random = random.Random(seed)
        self.level = level
        self.pending = None
        self.moved = 0
        self.edges = 0

    def __call__(self, level):
        released = self.pending is not None
        if released:
            self.level, self.pending = self.pending, None
        if level != self.level:
            self.edges += 1

            # a change right after a held one is held too, to keep the pulse
            if released or self.random.random() < 0.5:
                self.pending = level
                self.moved += 1
                return self.level
            self.level = level
        return self.level


# ----------------------------------------------------------------------------
# Level histories and control traces
# ----------------------------------------------------------------------------

def trailing_run(levels):
    """Cycles at the end of a level history that are all high."""
    run = 0
    while run < len(levels) and levels[-1 - run]:
        run += 1
    return run


def first_difference(trace, reference):
    """First cycle at which two traces of control words differ, or None."""
    for cycle, (word, expected) in enumerate(zip(trace, reference)):
        if word != expected:
            return cycle
    if len(trace) != len(reference):
        return min(len(trace), len(reference))
    return None
