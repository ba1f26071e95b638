# =============================================================================
# model.py     Cycle model of the MUSCAT acquisition loop
# =============================================================================

from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, special

from muscat import measure
from muscat.sequence import COARSE, FINE, READY, SETTLE, STEP, Sequencer


# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

PERIOD_NS = 40.0
RISE_NS = 5.5
FALL_NS = 25.5

# Modulation of each SWING code (uA)
CODE_CURRENT_UA = {0: 1.5, 1: 2.0, 2: 3.0, 3: 4.0}

# Timing of the acquire bench (ns): EN at half VDD, the window in which
# READY is polled, and the phase of the search's stops, 10.5 ns after each
# rising edge. The lit level is read three periods after the last decision.
ENABLE_NS = 100.5
POLL_FIRST_NS = 1000.0
POLL_LAST_NS = 3200.0
STOP_NS = 16.0
LIT_PERIODS = 3

BER_TARGET = 1e-9


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

@dataclass
class Params:
    """Loop parameters, every voltage in mV referred to the TIA output.

    offset_mv is the slicer's input offset during acquisition: the latch
    decides 1 when tia exceeds hold + offset_mv. offset_data_mv is the same
    after the step, with hold half a swing above the background (None takes
    offset_mv). It is taken from hold before tia leaves the background, so
    it carries hold's pull towards tia as well. preset_mv is hold minus tia
    at the first decision after the preset switch opens, injection
    included. freeze_up_mv and freeze_down_mv are the charge that the pump
    leaves on hold when FINE ends after an up or a down step.
    """

    offset_mv: float = 0.0
    preset_mv: float = 0.0
    coarse_up_mv: float = 3.0
    coarse_down_mv: float = 3.0
    fine_up_mv: float = 0.5
    fine_down_mv: float = 0.5
    noise_mv: float = 0.0
    offset_data_mv: float = None
    step_ratio: float = 0.5
    freeze_up_mv: float = 0.0
    freeze_down_mv: float = 0.0
    droop_mv_per_us: float = 0.0

    @property
    def data_offset_mv(self):
        return self.offset_mv if self.offset_data_mv is None else self.offset_data_mv


def step_ratio(cs, ch, cp=0.0):
    """Share of a vstep move that reaches hold: Cs/(Cs + Ch + Cp)."""
    total = cs + ch + cp
    if cs <= 0 or ch < 0 or cp < 0 or total <= 0:
        raise ValueError("capacitances must be positive")
    return cs / total


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

class Loop:
    """Hold and the slicer's decision, one clock period at a time.

    The background level of tia is the origin, so the decision threshold
    seen at tia is hold + offset_mv.
    """

    def __init__(self, params, seed=1):
        self.params = params
        self.random = np.random.default_rng(seed)
        self.hold_mv = 0.0
        self.offset_now_mv = params.offset_mv

    @property
    def threshold_mv(self):
        return self.hold_mv + self.offset_now_mv

    def preset(self, tia_mv=0.0):
        self.hold_mv = tia_mv + self.params.preset_mv

    def decide(self, tia_mv=0.0):
        sigma = self.params.noise_mv
        noise = sigma * self.random.standard_normal() if sigma else 0.0
        return int(tia_mv + noise > self.threshold_mv)

    def pump(self, coarse, fine, dec):
        p = self.params
        if coarse:
            self.hold_mv += p.coarse_up_mv if dec else -p.coarse_down_mv
        elif fine:
            self.hold_mv += p.fine_up_mv if dec else -p.fine_down_mv

    def freeze(self, last_dec, step_mv):
        """Pump stop after the last FINE step, then the replica step."""
        p = self.params
        self.hold_mv += p.freeze_up_mv if last_dec else p.freeze_down_mv
        self.hold_mv += p.step_ratio * step_mv
        self.offset_now_mv = p.data_offset_mv


# -----------------------------------------------------------------------------
# Acquisition
# -----------------------------------------------------------------------------

@dataclass
class Acquisition:
    holds_mv: list = field(default_factory=list)
    decisions: list = field(default_factory=list)
    phases: list = field(default_factory=list)
    hold_mv: float = 0.0
    settled_mv: float = 0.0
    freeze_mv: float = 0.0
    ready_ns: float = 0.0
    extensions: int = 0
    retries: int = 0


def first_falling_edge(after_ns):
    """The falling edge of the first whole clock pulse that rises after EN.

    iobuf's clock gate opens only while CLK is low, so a pulse that is high
    when EN rises never reaches the core or the sequencer.
    """
    return int(np.ceil((after_ns - RISE_NS) / PERIOD_NS))


def acquire(loop, step_mv, tia_mv=(), max_cycles=200):
    """Steps the loop from SETTLE to READY; the replica step is step_mv.

    SETTLE starts two falling edges after the first one that sees EN, as
    the clock gate and the two-flop synchroniser let it. tia_mv[n] is tia at the decision of
    cycle n from there, still settling towards its background; later cycles
    take the background. The preset leaves hold preset_mv from tia at the
    first decision after it opens.
    """
    def tia_at(cycle):
        return tia_mv[cycle] if cycle < len(tia_mv) else 0.0

    sequencer = Sequencer()
    edge = first_falling_edge(ENABLE_NS) + 2
    result = Acquisition()
    for cycle in range(max_cycles):
        phase = sequencer.phase
        if phase == SETTLE:
            loop.preset(tia_at(cycle + 1))
        result.holds_mv.append(loop.hold_mv)
        result.phases.append(phase)
        dec = loop.decide(tia_at(cycle))
        result.decisions.append(dec)
        loop.pump(phase == COARSE, phase == FINE, dec)
        following = sequencer.clock(dec)
        edge += 1
        if phase == FINE and following == STEP:
            result.settled_mv = loop.hold_mv
            loop.freeze(dec, step_mv)
            result.freeze_mv = loop.hold_mv - result.settled_mv - loop.params.step_ratio * step_mv
        if following == READY:
            result.hold_mv = loop.hold_mv
            result.ready_ns = FALL_NS + PERIOD_NS * edge
            result.extensions = sequencer.extensions
            result.retries = sequencer.retries
            return result
    raise RuntimeError(f"READY not reached in {max_cycles} cycles")


# -----------------------------------------------------------------------------
# Eye and threshold search
# -----------------------------------------------------------------------------

@dataclass
class Eye:
    """tia against the photocurrent, as the levels bench sweeps it."""

    current_ua: np.ndarray
    tia_mv: np.ndarray
    background_ua: float

    def __post_init__(self):
        self.current_ua = np.asarray(self.current_ua, dtype=float)
        self.tia_mv = np.asarray(self.tia_mv, dtype=float)
        if self.current_ua.size < 2 or np.any(np.diff(self.current_ua) <= 0):
            raise ValueError("the photocurrent sweep must rise")

    def level_mv(self, current_ua):
        """tia at the current, from the background level."""
        current_ua = np.asarray(current_ua, dtype=float)
        if np.any(current_ua < self.current_ua[0]) or np.any(current_ua > self.current_ua[-1]):
            raise ValueError("photocurrent outside the sweep")
        at = lambda value: np.interp(value, self.current_ua, self.tia_mv)
        return at(current_ua) - at(self.background_ua)

    def swing_mv(self, modulation_ua):
        return float(self.level_mv(self.background_ua + modulation_ua))


def search_edges(ready_ns, steps=measure.SEARCH_STEPS):
    """Rising edges (ns) of the background sample, each decision and the lit level.

    READY is polled at every stop from POLL_FIRST_NS and seen at the first
    stop after it rises. The background is read one period on, and the
    first decision follows one period later.
    """
    stop = STOP_NS + PERIOD_NS * np.ceil((POLL_FIRST_NS - STOP_NS) / PERIOD_NS)
    while stop <= ready_ns:
        stop += PERIOD_NS
        if stop > POLL_LAST_NS:
            raise RuntimeError(f"READY at {ready_ns:g} ns comes after the last poll")
    background = stop + PERIOD_NS - (STOP_NS - RISE_NS)
    decisions = background + PERIOD_NS * np.arange(1, steps + 1)
    return background, decisions, decisions[-1] + LIT_PERIODS * PERIOD_NS


@dataclass
class SearchResult:
    thr_err_mv: float
    middle_ns: float
    codes: list
    decisions: list


def search(loop, acquisition, eye, modulation_ua):
    """The deck's threshold search on the model's eye, after READY.

    Each decision is taken against the frozen threshold, which droops from
    READY on. tia is the eye's level at each current, settled.
    """
    p = loop.params
    centre = eye.background_ua + modulation_ua / 2
    span = 2 ** (measure.SEARCH_STEPS - 1)
    low, high = (measure.code_current_ua(code, centre, modulation_ua) for code in (-span, span))
    if low < eye.current_ua[0] or high > eye.current_ua[-1]:
        raise ValueError(f"the search from {low:g} to {high:g} uA leaves the photocurrent sweep "
                         f"of {eye.current_ua[0]:g} to {eye.current_ua[-1]:g} uA")
    _, edges, _ = search_edges(acquisition.ready_ns)
    codes, decisions, levels = [], [], []
    code = 0
    for decision, edge in enumerate(edges, start=1):
        level = float(eye.level_mv(measure.code_current_ua(code, centre, modulation_ua)))
        droop = p.droop_mv_per_us * (edge - acquisition.ready_ns) / 1000.0
        loop.hold_mv = acquisition.hold_mv + droop
        dec = loop.decide(level)
        codes.append(code)
        decisions.append(dec)
        levels.append(level)
        if decision < len(edges):
            code = measure.next_code(code, dec, decision)

    threshold = measure.search_threshold(codes, decisions, levels)
    midpoint = 0.5 * eye.swing_mv(modulation_ua)
    return SearchResult(thr_err_mv=midpoint - threshold, middle_ns=float(np.mean(edges)),
                        codes=codes, decisions=decisions)


# -----------------------------------------------------------------------------
# Predictions
# -----------------------------------------------------------------------------

@dataclass
class Prediction:
    thr_err_mv: float
    ready_us: float
    hold_mv: float
    threshold_mv: float
    extensions: int
    retries: int
    terms: dict


def predict(params, eye, step_mv, modulation_ua, tia_mv=(), seed=1):
    """thr_err_mv as the acquire bench measures it, and the time to READY.

    terms splits it into the step short of half the swing, the bang-bang
    residue at freeze, the pump stop, the offset shift from acquisition to
    data, droop up to the middle of the search, and the search's resolution.
    """
    loop = Loop(params, seed=seed)
    acquisition = acquire(loop, step_mv, tia_mv)
    found = search(loop, acquisition, eye, modulation_ua)

    middle_us = (found.middle_ns - acquisition.ready_ns) / 1000.0
    terms = {
        "step": eye.swing_mv(modulation_ua) / 2 - params.step_ratio * step_mv,
        "residue": -(acquisition.settled_mv + params.offset_mv),
        "freeze": -acquisition.freeze_mv,
        "offset_shift": params.offset_mv - params.data_offset_mv,
        "droop": -params.droop_mv_per_us * middle_us,
    }
    terms["resolution"] = found.thr_err_mv - sum(terms.values())
    return Prediction(
        thr_err_mv=found.thr_err_mv,
        ready_us=(acquisition.ready_ns - ENABLE_NS) / 1000.0,
        hold_mv=acquisition.hold_mv,
        threshold_mv=acquisition.hold_mv + params.data_offset_mv,
        extensions=acquisition.extensions,
        retries=acquisition.retries,
        terms=terms,
    )


def random_part_mv(params, eye, step_mv, modulation_ua, tia_mv=(), runs=200, seed=1):
    """Standard deviation of thr_err_mv over seeded runs with decision noise."""
    if params.noise_mv <= 0:
        return 0.0
    errors = [predict(params, eye, step_mv, modulation_ua, tia_mv, seed=seed + run).thr_err_mv
              for run in range(runs)]
    return float(np.std(errors, ddof=1))


# -----------------------------------------------------------------------------
# Bit-error ratio
# -----------------------------------------------------------------------------

def q_function(x):
    """Tail probability of the unit normal beyond x."""
    return 0.5 * special.erfc(np.asarray(x, dtype=float) / np.sqrt(2.0))


def bit_error_ratio(threshold_mv, one_mv, sigma_zero_mv, sigma_one_mv):
    """Equally likely bits at 0 and one_mv, decided against threshold_mv."""
    return 0.5 * (q_function(threshold_mv / sigma_zero_mv)
                  + q_function((one_mv - threshold_mv) / sigma_one_mv))


def sensitivity_ua(threshold_mv, level_mv, sigma_zero_mv, sigma_one_mv, highest_ua,
                   target=BER_TARGET):
    """Least modulation whose bit-error ratio is target.

    level_mv(I) is the lit level above the background at modulation I, and
    sigma_one_mv(I) the noise there. Returns highest_ua when even that
    modulation misses the target.
    """
    def excess(current):
        ber = bit_error_ratio(threshold_mv, level_mv(current), sigma_zero_mv, sigma_one_mv(current))
        return np.log(max(float(ber), 1e-300)) - np.log(target)

    low = 1e-3
    if excess(highest_ua) > 0:
        return highest_ua
    if excess(low) < 0:
        return low
    return float(optimize.brentq(excess, low, highest_ua, xtol=1e-6))
