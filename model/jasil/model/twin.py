# ==============================================================================
# twin.py  Bit-true twin of the loop-domain logic and sdm1
# ==============================================================================

from dataclasses import dataclass

from numba import njit

WORD_BITS = 22
FRACTION_BITS = 16
WORD_MAX = (1 << WORD_BITS) - 1
FRACTION_MASK = (1 << FRACTION_BITS) - 1
RESET_FINE = 32
RESET_DECISIONS = 0b10


# ------------------------------------------------------------------------------
# Integrator
# ------------------------------------------------------------------------------

@njit(cache=True)
def integrate(word, decisions, ki_shift):
    """Word after a loop edge that is neither preset nor held."""
    pair_step = 1 << (17 - ki_shift)
    if decisions == 3:
        raised = word + pair_step
        return WORD_MAX if raised > WORD_MAX else raised
    if decisions == 0:
        lowered = word - pair_step
        return 0 if lowered < 0 else lowered
    return word


# ------------------------------------------------------------------------------
# Fraction feed
# ------------------------------------------------------------------------------

@njit(cache=True)
def fraction_feed(fraction):
    """frac[7:0] as the top byte of the 16-bit fraction."""
    return (fraction >> 8) & 0xFF


# ------------------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------------------

@njit(cache=True)
def modulator_clock(accumulator, register, strobe, load, frac):
    """One 500 MHz edge of sdm1: (accumulator, register, strobe, dither).

    The register takes frac at the first edge that sees load high, and the
    accumulator adds the register as it stood before the edge.
    """
    total = accumulator + register
    dither = total >> 8
    if load and not strobe:
        register = frac
    return total & 255, register, load, dither


# ------------------------------------------------------------------------------
# Cycle-level twin
# ------------------------------------------------------------------------------

@dataclass
class LoopOutputs:
    fine_count: int
    fraction: int
    frac: int
    thermometer: int
    word: int


class LoopTwin:
    """jasil_loop stepped once per loop-clock edge.

    step() takes the two decisions that the deserialiser holds at the loop edge,
    first being the older (decisions[1]) and second the newer (decisions[0]),
    with the gear's ki_shift and the OVERRIDE preset or fraction hold. The
    keywords follow the loop's other inputs: hold_mode freezes every code,
    acquisition adds the two-unit term of each decision to the shown fine word,
    and aid_raise or aid_lower overrides the pair. It returns the accumulator
    after the edge (fine_count, fraction), frac[7:0] registered at that edge and
    the count that the thermometer launches at the next midway edge. The array
    retimes it on the falling fb edge after that midway edge.
    """

    def __init__(self, fine=RESET_FINE, fraction=0):
        self.word = (fine << FRACTION_BITS) | fraction
        self.frac = 0
        self.term = 0
        self.thermometer = fine

    @property
    def fine_count(self):
        return self.word >> FRACTION_BITS

    @property
    def fraction(self):
        return self.word & FRACTION_MASK

    def step(self, first, second, ki_shift, preset=False, preset_word=0, hold=False, *,
             hold_mode=False, acquisition=False, aid_raise=False, aid_lower=False):
        if not 0 <= ki_shift <= 15:
            raise ValueError(f"ki_shift {ki_shift} is not 0 to 15")
        if first not in (0, 1) or second not in (0, 1):
            raise ValueError("decisions are 0 (early) or 1 (late)")

        # count aid overrides the pair
        pair = 0b00 if aid_lower else 0b11 if aid_raise else (first << 1) | second

        # integrator
        if preset and not hold_mode:
            if not 0 <= preset_word <= WORD_MAX:
                raise ValueError(f"preset word {preset_word} does not fit 22 bits")
            self.word = int(preset_word)
        elif not (hold or hold_mode):
            self.word = int(integrate(self.word, pair, ki_shift))

        # acquisition term and fraction feed
        if not hold_mode:
            self.term = (2 if pair == 0b11 else -2 if pair == 0b00 else 0) if acquisition else 0
            self.frac = int(fraction_feed(self.fraction))
        self.thermometer = min(max(self.fine_count + 2 * self.term, 0), 63)
        return LoopOutputs(self.fine_count, self.fraction, self.frac, self.thermometer, self.word)


class ModulatorTwin:
    """sdm1 clocked once per 500 MHz edge, zero after reset."""

    def __init__(self):
        self.accumulator = 0
        self.register = 0
        self.strobe = False
        self.dither = 0

    def clock(self, load, frac):
        if not 0 <= frac <= 255:
            raise ValueError(f"frac {frac} does not fit 8 bits")
        self.accumulator, self.register, self.strobe, self.dither = modulator_clock(
            self.accumulator, self.register, self.strobe, bool(load), int(frac))
        return self.dither

    def reset(self):
        self.__init__()


class LoopLogic:
    """The same logic at every fb edge, for closing a loop around Plant in Python."""

    def __init__(self, coarse=8, fine=RESET_FINE, fraction=0, kp=0, ki_shift=15):
        self.twin = LoopTwin(fine, fraction)
        self.coarse = coarse
        self.kp = kp
        self.ki_shift = ki_shift
        self.decisions = RESET_DECISIONS
        self.loop_clock = 0
        self.load = False
        self.thermometer = fine
        self.preset_word = None
        self.hold = False
        self.hold_mode = False
        self.acquisition = False
        self.aid_raise = False
        self.aid_lower = False

    def rise(self, dec):
        """Rising fb edge with the retimed decision as it stands before the edge."""
        if self.loop_clock == 0:
            preset = self.preset_word is not None
            self.twin.step(self.decisions >> 1, self.decisions & 1, self.ki_shift,
                           preset=preset, preset_word=self.preset_word or 0, hold=self.hold,
                           hold_mode=self.hold_mode, acquisition=self.acquisition,
                           aid_raise=self.aid_raise, aid_lower=self.aid_lower)
            self.preset_word = None
        else:
            self.thermometer = self.twin.thermometer
        self.decisions = ((self.decisions << 1) | int(dec)) & 3
        self.loop_clock ^= 1

    def fall(self):
        """Falling fb edge, the 500 MHz edge after each rising one."""
        self.load = bool(self.loop_clock)

    def outputs(self):
        """(coarse, fine_count, kp, frac, load) in the order of Plant.apply."""
        return self.coarse, self.thermometer, self.kp, self.twin.frac, self.load
