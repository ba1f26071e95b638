# =============================================================================
# measure.py     Figures of the MUSCAT benches
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np

from muscat.prbs import prbs7
from muscat.waves import MeasureError, column, crossings, first_crossing, sample


# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

def clock_period(time, clk, vdd):
    edges = crossings(time, clk, vdd / 2, "rise")
    if edges.size < 3:
        raise MeasureError("fewer than three rising clock edges")
    return float(np.median(np.diff(edges)))


# -----------------------------------------------------------------------------
# Threshold on a ramp
# -----------------------------------------------------------------------------

def ramp_threshold(time, clk, tia, dec, vdd, start, end):
    """tia where the decision first turns to 1, averaged with the edge before.

    Each decision is taken on a rising clock edge and read at the next
    falling edge, where the sequencer samples it.
    """
    rising = crossings(time, clk, vdd / 2, "rise")
    rising = rising[(rising >= start) & (rising <= end)]
    falling = crossings(time, clk, vdd / 2, "fall")

    levels, decisions = [], []
    for edge in rising:
        later = falling[falling > edge]
        if later.size == 0:
            break
        levels.append(sample(time, tia, edge))
        decisions.append(sample(time, dec, later[0]) > vdd / 2)
    if len(decisions) < 2:
        raise MeasureError("fewer than two decisions on the ramp")
    if decisions[0]:
        raise MeasureError("the decision is already 1 at the ramp's first edge")

    for index in range(1, len(decisions)):
        if decisions[index] and not decisions[index - 1]:
            return 0.5 * (levels[index - 1] + levels[index])
    raise MeasureError("the decision never turns to 1 on the ramp")


# -----------------------------------------------------------------------------
# Threshold search
# -----------------------------------------------------------------------------

# The decks search their input (the photocurrent, or tia's source in the core
# bench) about the expected midpoint over SEARCH_SPAN of the modulation either
# way (the half range) in SEARCH_STEPS decisions, and write each code they
# try. Code n stands for the midpoint plus the half range times
# n / 2**(SEARCH_STEPS - 1).
SEARCH_SPAN = 0.6
SEARCH_STEPS = 12

# tia and hold are read this long before a rising clock edge, where the
# latch decides.
EDGE_LEAD_S = 0.5e-9


@dataclass
class Search:
    """Instants and decisions of one search, as the deck wrote them.

    Each instant is a stop a little after a rising clock edge: the
    background sample, each decision (time, code, dec) and the lit level.
    """

    background_s: float
    decisions: list
    lit_s: float

    @property
    def codes(self):
        return [code for _, code, _ in self.decisions]

    @property
    def results(self):
        return [dec for _, _, dec in self.decisions]

    @property
    def instants(self):
        return [self.background_s] + [at for at, _, _ in self.decisions] + [self.lit_s]


def next_code(code, dec, decision, steps=SEARCH_STEPS):
    """Code tried after decision number decision (from 1): down after a 1."""
    if not 1 <= decision < steps:
        raise ValueError(f"decision {decision} is not one of 1 to {steps - 1}")
    step = 2 ** (steps - 1 - decision)
    return code - step if dec else code + step


def code_current_ua(code, centre_ua, modulation_ua, steps=SEARCH_STEPS):
    return centre_ua + SEARCH_SPAN * modulation_ua * code / 2 ** (steps - 1)


def check_codes(codes, results, steps=SEARCH_STEPS):
    """Every code must follow from the decisions before it, starting at 0."""
    if len(codes) != steps or len(results) != steps:
        raise MeasureError(f"{len(codes)} decisions in the search, expected {steps}")
    expected = 0
    for decision, (code, dec) in enumerate(zip(codes, results), start=1):
        if code != expected:
            raise MeasureError(f"decision {decision} tried code {code}, the rule gives {expected}")
        if dec not in (0, 1):
            raise MeasureError(f"decision {decision} is {dec!r}, not 0 or 1")
        if decision < steps:
            expected = next_code(code, dec, decision, steps)


def search_threshold(codes, results, levels):
    """Mean of tia at the highest code decided 0 and the lowest decided 1.

    The two codes must be neighbours, as a finished search leaves them.
    """
    zeros = [index for index, dec in enumerate(results) if not dec]
    ones = [index for index, dec in enumerate(results) if dec]
    if not ones:
        raise MeasureError("every decision is 0: the threshold lies above the search range")
    if not zeros:
        raise MeasureError("every decision is 1: the threshold lies below the search range")
    lower = max(zeros, key=lambda index: codes[index])
    upper = min(ones, key=lambda index: codes[index])
    if codes[upper] - codes[lower] != 1:
        raise MeasureError(f"the decisions bracket codes {codes[lower]} and {codes[upper]}, "
                           "which are not neighbours")
    return 0.5 * (levels[lower] + levels[upper])


def read_search(path, steps=SEARCH_STEPS):
    """The search table: a 'search HALF MODULATION STEPS' line, then
    'background T', 'decision N T CODE DEC' for N = 1 to STEPS, and 'lit T'."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    def numbers(number, fields, kinds):
        if len(fields) != len(kinds) + 1:
            raise MeasureError(f"{path}:{number}: expected {len(kinds)} values after {fields[0]!r}")
        try:
            values = [kind(float(field)) for kind, field in zip(kinds, fields[1:])]
        except (ValueError, OverflowError):
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        return values

    def integer(value):
        if value != int(value):
            raise ValueError
        return int(value)

    expected = ["search", "background"] + ["decision"] * steps + ["lit"]
    if [fields[0] for fields in lines] != expected:
        found = len([fields for fields in lines if fields[0] == "decision"])
        raise MeasureError(f"{path}: not a finished search ({len(lines)} lines, {found} decisions)")

    half, modulation, count = numbers(1, lines[0], (float, float, integer))
    if count != steps or not math.isclose(half, SEARCH_SPAN * modulation, rel_tol=1e-5):
        raise MeasureError(f"{path}: the deck searched -/+{1e6 * half:g} uA in {count} steps, "
                           f"the measurement expects -/+{1e6 * SEARCH_SPAN * modulation:g} uA "
                           f"in {steps}")
    background = numbers(2, lines[1], (float,))[0]
    decisions = []
    for number, fields in enumerate(lines[2:-1], start=3):
        index, at, code, dec = numbers(number, fields, (integer, float, integer, integer))
        if index != len(decisions) + 1:
            raise MeasureError(f"{path}:{number}: decision {index} out of order")
        decisions.append((at, code, dec))
    lit = numbers(len(lines), lines[-1], (float,))[0]

    search = Search(background, decisions, lit)
    if np.any(np.diff(search.instants) <= 0):
        raise MeasureError(f"{path}: the instants do not rise")
    check_codes(search.codes, search.results, steps)
    return search


def edges_before(time, clk, vdd, instants):
    """The rising clock edge before each instant, no more than half a period before."""
    edges = crossings(time, clk, vdd / 2, "rise")
    period = clock_period(time, clk, vdd)
    found = []
    for at in instants:
        if not time[0] < at <= time[-1]:
            raise MeasureError(f"instant {at:g} s outside the record {time[0]:g} to {time[-1]:g} s")
        earlier = edges[edges < at]
        if earlier.size == 0 or at - earlier[-1] > period / 2:
            raise MeasureError(f"no rising clock edge in the half period before {at:g} s")
        found.append(earlier[-1])
    return np.array(found)


def search_levels(waves, search, vdd):
    """tia just before the rising edge of the background sample, of each
    decision and of the lit level. Each decision in the table must be the
    dec of the record at its instant."""
    time, tia = waves["time"], column(waves, "tia")
    edges = edges_before(time, column(waves, "clk"), vdd, search.instants)
    levels = sample(time, tia, edges - EDGE_LEAD_S)

    at = [instant for instant, _, _ in search.decisions]
    recorded = (sample(time, column(waves, "dec"), at) > vdd / 2).astype(int)
    differ = [index + 1 for index, (seen, dec) in enumerate(zip(recorded, search.results))
              if seen != dec]
    if differ:
        raise MeasureError(f"decisions {differ} of the table differ from dec in the record")
    return levels[0], levels[1:-1], levels[-1]


def search_error_mv(waves, search, vdd):
    """Eye midpoint minus the threshold from the search, both on tia."""
    background, decisions, lit = search_levels(waves, search, vdd)
    threshold = search_threshold(search.codes, search.results, decisions)
    return 1e3 * (0.5 * (background + lit) - threshold)


def ready_for_search(waves, search, vdd):
    """The READY rise before the search, which must stay high to its end."""
    time, ready = waves["time"], column(waves, "ready")
    rises = crossings(time, ready, vdd / 2, "rise")
    rises = rises[rises < search.background_s]
    if rises.size == 0:
        raise MeasureError("READY does not rise before the search")
    falls = crossings(time, ready, vdd / 2, "fall")
    if np.any((falls > rises[-1]) & (falls < search.lit_s)):
        raise MeasureError("READY falls during the search")
    return float(rises[-1])


# -----------------------------------------------------------------------------
# Acquisition
# -----------------------------------------------------------------------------

def count_retries(time, clk, coarse, fine, vdd):
    """FINE extensions plus returns to COARSE."""
    period = clock_period(time, clk, vdd)
    coarse_starts = crossings(time, coarse, vdd / 2, "rise")
    if coarse_starts.size == 0:
        raise MeasureError("COARSE never starts")
    fine_starts = crossings(time, fine, vdd / 2, "rise")
    fine_ends = crossings(time, fine, vdd / 2, "fall")
    extensions = 0
    for begin in fine_starts:
        ends = fine_ends[fine_ends > begin]
        if ends.size == 0:
            raise MeasureError("FINE never ends")
        if ends[0] - begin > 12.5 * period:
            extensions += 1
    return extensions + coarse_starts.size - 1


def preset_mv(waves, vdd, after=-np.inf):
    """hold minus tia 1 ns before preset opens."""
    time = waves["time"]
    opens = first_crossing(time, column(waves, "preset"), vdd / 2, "fall", after=after)
    before = opens - 1e-9
    return 1e3 * (sample(time, column(waves, "hold"), before)
                  - sample(time, column(waves, "tia"), before))


def step_left_mv(waves, search, vdd, ready):
    """hold at the background sample minus hold at the first rising edge
    after READY, both read just before the edge, so the clock ripple drops out."""
    time, clk = waves["time"], column(waves, "clk")
    edges = crossings(time, clk, vdd / 2, "rise")
    later = edges[edges > ready]
    background = edges_before(time, clk, vdd, [search.background_s])[0]
    if later.size == 0 or later[0] >= background:
        raise MeasureError("no rising clock edge between READY and the background sample")
    hold = column(waves, "hold")
    return 1e3 * (sample(time, hold, background - EDGE_LEAD_S)
                  - sample(time, hold, later[0] - EDGE_LEAD_S))


def acquire_figures(waves, search, vdd):
    """thr_err_mv, ready_us, preset_mv, step_left_mv and retries."""
    time = waves["time"]
    figures = {"thr_err_mv": search_error_mv(waves, search, vdd)}

    enable = first_crossing(time, column(waves, "en"), vdd / 2, "rise")
    ready = ready_for_search(waves, search, vdd)
    if ready < enable:
        raise MeasureError("READY rises before EN")
    figures["ready_us"] = 1e6 * (ready - enable)

    figures["preset_mv"] = preset_mv(waves, vdd, after=enable)
    figures["step_left_mv"] = step_left_mv(waves, search, vdd, ready)
    figures["retries"] = count_retries(time, column(waves, "clk"), column(waves, "coarse"),
                                       column(waves, "fine"), vdd)
    return figures


def core_figures(waves, search, vdd):
    """thr_err_mv, preset_mv and step_ratio of the core alone.

    The step ratio is hold's step over vstep's, each read 0.5 ns before a
    rising clock edge, the last one before the step and the one of the
    background sample.
    """
    time = waves["time"]
    hold, clk = column(waves, "hold"), column(waves, "clk")
    vstep = column(waves, "vstep")
    background = edges_before(time, clk, vdd, [search.background_s])[0]

    figures = {"thr_err_mv": search_error_mv(waves, search, vdd),
               "preset_mv": preset_mv(waves, vdd)}

    low, high = vstep[0], sample(time, vstep, background)
    step_at = first_crossing(time, vstep, 0.5 * (low + high), "rise")
    edges = crossings(time, clk, vdd / 2, "rise")
    ahead = edges[edges < step_at]
    if ahead.size == 0 or background <= step_at:
        raise MeasureError("no clock edge on both sides of the step")
    start, end = ahead[-1] - EDGE_LEAD_S, background - EDGE_LEAD_S
    vstep_step = sample(time, vstep, end) - sample(time, vstep, start)
    if abs(vstep_step) < 1e-3:
        raise MeasureError(f"vstep moved by only {1e3 * vstep_step:.3g} mV")
    figures["step_ratio"] = (sample(time, hold, end) - sample(time, hold, start)) / vstep_step
    return figures


def offset_figure(waves, search, vdd):
    """Threshold from the search minus the frozen hold at the background sample."""
    time = waves["time"]
    _, decisions, _ = search_levels(waves, search, vdd)
    threshold = search_threshold(search.codes, search.results, decisions)
    edge = edges_before(time, column(waves, "clk"), vdd, [search.background_s])[0]
    return 1e3 * (threshold - sample(time, column(waves, "hold"), edge - EDGE_LEAD_S))


# -----------------------------------------------------------------------------
# EN pulses
# -----------------------------------------------------------------------------

def pulse_figures(waves, search, vdd):
    """Response to two short EN pulses, one in COARSE and one in READY.

    Each pulse is a fall of EN followed by its rise. The figures are the
    level of coarse and READY as each pulse starts (1 or 0), how long the
    controls take to drop after EN falls, the time from each pulse's end to
    READY, and the threshold error from the search after the last READY.
    """
    time = waves["time"]
    en, ready, coarse = column(waves, "en"), column(waves, "ready"), column(waves, "coarse")
    enable = first_crossing(time, en, vdd / 2, "rise")
    falls = crossings(time, en, vdd / 2, "fall")
    falls = falls[falls > enable]
    if falls.size != 2:
        raise MeasureError(f"expected two EN pulses after enable, found {falls.size}")

    figures = {}
    for name, fall, control in (("coarse", falls[0], coarse), ("ready", falls[1], ready)):
        end = first_crossing(time, en, vdd / 2, "rise", after=fall)
        figures[f"{name}_at_pulse"] = int(sample(time, control, fall) > vdd / 2)
        if figures[f"{name}_at_pulse"]:
            dropped = first_crossing(time, control, vdd / 2, "fall", after=fall)
            figures[f"{name}_off_ns"] = 1e9 * (dropped - fall)
        again = first_crossing(time, ready, vdd / 2, "rise", after=end)
        figures[f"ready_after_{name}_pulse_us"] = 1e6 * (again - end)

    if ready_for_search(waves, search, vdd) < falls[1]:
        raise MeasureError("READY does not rise between the second pulse and the search")
    figures["thr_err_mv"] = search_error_mv(waves, search, vdd)
    return figures


# -----------------------------------------------------------------------------
# Packet
# -----------------------------------------------------------------------------

def packet_bits(waves, vdd, count=127, latency_bits=2):
    """DATA bits of a packet, read latency_bits bit periods after each bit starts.

    The marker column 'bits' carries the transmitted pattern (0 or 1) and
    must be PRBS-7 from its first rising edge.
    """
    time, pattern = waves["time"], column(waves, "bits")
    period = clock_period(time, column(waves, "clk"), vdd)
    start = first_crossing(time, pattern, 0.5, "rise")

    centres = start + (np.arange(count) + 0.5) * period
    sent = (sample(time, pattern, centres) > 0.5).astype(int)
    expected = np.array(prbs7(count))
    if not np.array_equal(sent, expected):
        raise MeasureError("the transmitted pattern is not PRBS-7 from its first 1")

    at = start + (np.arange(count) + latency_bits) * period
    received = (sample(time, column(waves, "data"), at) > vdd / 2).astype(int)
    return int(np.sum(received == expected)), received


# -----------------------------------------------------------------------------
# Worst of several
# -----------------------------------------------------------------------------

def lowest(figures, names):
    """The smallest of the named figures; every one must be present."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"figures missing: {', '.join(missing)}")
    return min(figures[name] for name in names)


def highest(figures, names):
    """The largest of the named figures; every one must be present."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"figures missing: {', '.join(missing)}")
    return max(figures[name] for name in names)


# -----------------------------------------------------------------------------
# Phase margin from a small step
# -----------------------------------------------------------------------------

CRITICAL_MARGIN_DEG = 76.35


def margin_from_damping(zeta):
    """Phase margin of the two-pole loop whose closed loop has damping zeta."""
    root = np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)
    return float(np.degrees(np.arctan(2 * zeta / root)))


def step_phase_margin(time, values, step_at, end):
    """Phase margin read from the overshoot of a small-signal step response.

    The loop is taken as two-pole, so the overshoot gives the damping and the
    damping the margin. A response without overshoot is critically damped or
    slower, and gives the margin at critical damping as a lower bound.
    """
    if not time[0] < step_at < end <= time[-1]:
        raise MeasureError(f"step at {step_at:g} s and end {end:g} s lie outside the record")
    initial = sample(time, values, step_at - 1e-9)
    tail = (time >= end - 0.1 * (end - step_at)) & (time <= end)
    final = float(np.mean(values[tail]))
    inside = (time >= step_at) & (time <= end)
    swing = final - initial
    if abs(swing) < 1e-4:
        raise MeasureError(f"the step moved the output by only {1e3 * swing:.3g} mV")
    peak = values[inside].max() if swing > 0 else values[inside].min()
    overshoot = (peak - final) / swing
    if overshoot <= 1e-4:
        return CRITICAL_MARGIN_DEG
    logarithm = np.log(overshoot)
    zeta = -logarithm / np.sqrt(np.pi**2 + logarithm**2)
    return margin_from_damping(zeta)
