"""Loop parameters of the controller"""

from dataclasses import dataclass

# Fixed-point formats (fraction bits)
PHASE_FRAC = 16
ALPHA_N_FRAC = 15
ALPHA_N_BITS = 12
G_FRAC = 6
G_BITS = 16
ALPHA_FRAC = 8
RHO_FRAC = 12
SKEW_FRAC = 2
FLIP_FRAC = 2
BAND_STEP_FRAC = 16
Y_FRAC = 22

UI = 1 << PHASE_FRAC
HALF_UI = UI // 2
REZERO_UI = 39322
COUNTER_MODULUS = 32
FCW_MIN = 12
FCW_MAX = 18
BAND_MAX = 127


@dataclass(frozen=True)
class Gear:
    name: str
    alpha: int
    rho: int
    length: int


# Gears: alpha in Q0.8, rho in Q0.12, length in cycles (tracking runs on)
GEARS = (
    Gear("acquisition", 72, 64, 24),
    Gear("middle", 64, 48, 12),
    Gear("tracking", 54, 24, 0),
)

# Register reset values
RESET = {
    "fcw": 18,
    "band": 64,
    "integral": 0x4189,
    "alpha_n": 1180,
    "phase_offset": 0,
    "skew": 16,
    "flip": 8,
    "gear_acq": GEARS[0].length,
    "gear_mid": GEARS[1].length,
    "alpha_acq": GEARS[0].alpha,
    "alpha_mid": GEARS[1].alpha,
    "alpha_trk": GEARS[2].alpha,
    "rho_acq": GEARS[0].rho,
    "rho_mid": GEARS[1].rho,
    "rho_trk": GEARS[2].rho,
    "lock_win": 2,
    "loss_win": 8,
    "band_step": 0x0800,
    "cal_bypass": 0,
    "loop_en": 1,
    "fine_ovr": 0,
}

# Register names of the map against the controller's own
REGISTERS = {
    "FCW": "fcw", "BAND": "band", "FINE_SET": "fine_set", "G": "g", "ALPHA_N": "alpha_n",
    "PHASE_OFFSET": "phase_offset", "SKEW": "skew", "FLIP": "flip", "GEAR_ACQ": "gear_acq",
    "GEAR_MID": "gear_mid", "ALPHA_TRK": "alpha_trk", "RHO_ACQ": "rho_acq", "RHO_MID": "rho_mid",
    "RHO_TRK": "rho_trk", "BAND_STEP": "band_step",
}

# Counts of the sequencer, in reference cycles: a count settles one edge after its
# code leaves, takes its start phase on the next edge and its end phase COUNT later,
# moved on by up to three samples to keep both ends out of the flip window
SEARCH_COUNT = 8
GAIN_COUNT = 16
WAKE_COUNT = 8
GAIN_WAIT_LIMIT = 63
NORM_WINDOW = 8
LOCK_CYCLES = 32
LOSS_CYCLES = 4
SATURATED_CYCLES = 16
HOP_CYCLES = 16
# Filter step after a tracking hop at which the integral is trimmed
TRIM_EDGE = 2

REZERO_WAITS = 7

# Normalisation: alpha_N times the sum of eight T_D against 8 UI, sign-LMS steps after
NORM_TARGET = 8 << ALPHA_N_FRAC
NORM_COARSE_STEP = 4
NORM_FINE_STEP = 1

# States of the sequencer
PARKED, START, REZERO, SEARCH, COVER, GAIN, COUNT, TRACK, FAIL, HOP = range(10)
STATE_NAMES = ("PARKED", "START", "REZERO", "SEARCH", "COVER", "GAIN", "COUNT", "TRACK", "FAIL", "HOP")


def reset_g(fine_bits):
    """G after reset, which puts the reset integral at the middle fine word."""
    return 125 << fine_bits


def hop_margin(fine_bits):
    """Fine LSB kept clear of each end of the range by the wake hop, an eighth of the range."""
    return 1 << (fine_bits - 3)


def to_fixed(value, frac):
    return int(round(value * (1 << frac)))


def from_fixed(value, frac):
    return value / (1 << frac)
