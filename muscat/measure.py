# =============================================================================
# measure.py     Figures of the MUSCAT benches
# =============================================================================

import numpy as np

from muscat.prbs import prbs7
from muscat.waves import MeasureError, column, crossings, first_crossing, sample, window


# -----------------------------------------------------------------------------
# Bench markers
# -----------------------------------------------------------------------------

def ramp_marks(waves):
    """Instants that the bench's marker source gives.

    The marker steps 0, 1, 2, 1, 0: background sample, ramp start, ramp end,
    lit sample.
    """
    time, mark = waves["time"], column(waves, "mark")
    background = first_crossing(time, mark, 0.5, "rise")
    ramp_start = first_crossing(time, mark, 1.5, "rise", after=background)
    ramp_end = first_crossing(time, mark, 1.5, "fall", after=ramp_start)
    lit = first_crossing(time, mark, 0.5, "fall", after=ramp_end)
    return background, ramp_start, ramp_end, lit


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


def threshold_error_mv(waves, vdd):
    """Eye midpoint minus the threshold on the ramp, both on tia."""
    time, tia = waves["time"], column(waves, "tia")
    clk, dec = column(waves, "clk"), column(waves, "dec")
    background, ramp_start, ramp_end, lit = ramp_marks(waves)
    threshold = ramp_threshold(time, clk, tia, dec, vdd, ramp_start, ramp_end)
    midpoint = 0.5 * (sample(time, tia, background) + sample(time, tia, lit))
    return 1e3 * (midpoint - threshold)


def preset_mv(waves, vdd, after=-np.inf):
    """hold minus tia 1 ns before preset opens."""
    time = waves["time"]
    opens = first_crossing(time, column(waves, "preset"), vdd / 2, "fall", after=after)
    before = opens - 1e-9
    return 1e3 * (sample(time, column(waves, "hold"), before)
                  - sample(time, column(waves, "tia"), before))


def acquire_figures(waves, vdd):
    """thr_err_mv, ready_us, preset_mv, step_left_mv and retries."""
    time = waves["time"]
    hold = column(waves, "hold")
    clk = column(waves, "clk")
    background = ramp_marks(waves)[0]

    figures = {"thr_err_mv": threshold_error_mv(waves, vdd)}

    enable = first_crossing(time, column(waves, "en"), vdd / 2, "rise")
    ready = first_crossing(time, column(waves, "ready"), vdd / 2, "rise", after=enable)
    if ready > background:
        raise MeasureError("READY rises after the ramp has begun")
    figures["ready_us"] = 1e6 * (ready - enable)

    figures["preset_mv"] = preset_mv(waves, vdd, after=enable)
    figures["step_left_mv"] = 1e3 * (sample(time, hold, background) - sample(time, hold, ready))
    figures["retries"] = count_retries(time, clk, column(waves, "coarse"),
                                       column(waves, "fine"), vdd)
    return figures


def core_figures(waves, vdd):
    """thr_err_mv, preset_mv and step_ratio of the core alone.

    The step ratio is hold's step over vstep's, each read 0.5 ns before a
    rising clock edge, the last one before the step and the last one before
    the background sample.
    """
    time = waves["time"]
    hold, clk = column(waves, "hold"), column(waves, "clk")
    vstep = column(waves, "vstep")
    background = ramp_marks(waves)[0]

    figures = {"thr_err_mv": threshold_error_mv(waves, vdd), "preset_mv": preset_mv(waves, vdd)}

    low, high = vstep[0], vstep[time <= background][-1]
    step_at = first_crossing(time, vstep, 0.5 * (low + high), "rise")
    edges = crossings(time, clk, vdd / 2, "rise")
    ahead = edges[edges < step_at]
    behind = edges[edges < background]
    if ahead.size == 0 or behind.size == 0 or behind[-1] <= step_at:
        raise MeasureError("no clock edge on both sides of the step")
    start, end = ahead[-1] - 0.5e-9, behind[-1] - 0.5e-9
    vstep_step = sample(time, vstep, end) - sample(time, vstep, start)
    if abs(vstep_step) < 1e-3:
        raise MeasureError(f"vstep moved by only {1e3 * vstep_step:.3g} mV")
    figures["step_ratio"] = (sample(time, hold, end) - sample(time, hold, start)) / vstep_step
    return figures


def offset_figure(waves, vdd):
    """Threshold minus the frozen hold, with the loop bypassed."""
    time = waves["time"]
    _, ramp_start, ramp_end, _ = ramp_marks(waves)
    threshold = ramp_threshold(time, column(waves, "clk"), column(waves, "tia"),
                               column(waves, "dec"), vdd, ramp_start, ramp_end)
    return 1e3 * (threshold - sample(time, column(waves, "hold"), ramp_start))


# -----------------------------------------------------------------------------
# EN pulses
# -----------------------------------------------------------------------------

def pulse_figures(waves, vdd):
    """Response to two short EN pulses, one in COARSE and one in READY.

    Each pulse is a fall of EN followed by its rise. The figures are the
    level of coarse and READY as each pulse starts (1 or 0), how long the
    controls take to drop after EN falls, the time from each pulse's end to
    READY, and the threshold error on the ramp after the last READY.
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

    background = ramp_marks(waves)[0]
    if first_crossing(time, ready, vdd / 2, "rise", after=falls[1]) > background:
        raise MeasureError("READY rises after the ramp has begun")
    figures["thr_err_mv"] = threshold_error_mv(waves, vdd)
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
