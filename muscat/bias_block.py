# =============================================================================
# bias_block.py     Start-up figures of the drawn bias block
# =============================================================================

import sys

import numpy as np

from muscat.measure import highest
from muscat.post import run_folder, supply
from muscat.waves import MeasureError, column, crossings, first_crossing, read_wrdata, sample

EN_EDGE_S = 100e-9
RAMP_END_S = 10e-6
FINAL_WINDOW_S = 0.2e-6
BAND = 0.1
STEADY = 0.01

# Below this supply the monitor's output has no meaning yet.
MONITOR_FLOOR_V = 0.8


def mean(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {end:g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def final_value(time, values, end):
    """Mean over the last FINAL_WINDOW_S before end, whose halves must agree."""
    start = end - FINAL_WINDOW_S
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"final window {start:g} to {end:g} s lies outside the record")
    middle = end - FINAL_WINDOW_S / 2
    early, late = mean(time, values, start, middle), mean(time, values, middle, end)
    if abs(late - early) > STEADY * abs(late):
        raise MeasureError(f"still settling at the end: {early:g}, then {late:g}")
    return mean(time, values, start, end)


def settling_time(time, values, start, end):
    """Instant after start from which values stay within BAND of their final value.

    The final value is the mean just before end, and the settling ends at
    start itself when values never leave the band after it.
    """
    final = final_value(time, values, end)
    if final <= 0:
        raise MeasureError(f"final value {final:g} is not positive")
    window = (time >= start) & (time <= end)
    low, high = final * (1 - BAND), final * (1 + BAND)
    outside = window & ((values < low) | (values > high))
    if not outside.any():
        return start, final
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= time.size or not window[last + 1]:
        raise MeasureError("the value is outside its band at the end of the window")
    level = low if values[last] < low else high
    direction = "rise" if values[last] < low else "fall"
    crossing = crossings(time[last:last + 2], values[last:last + 2], level, direction)
    return float(crossing[0]), final


def supply_ok_threshold(time, vdd, ok):
    """VDD where supply_ok first rises through half the supply, above MONITOR_FLOOR_V."""
    floor = first_crossing(time, vdd, MONITOR_FLOOR_V, "rise")
    rise = first_crossing(time, ok - vdd / 2, 0.0, "rise", after=floor)
    return sample(time, vdd, rise)


def figures(waves, vdd):
    time = waves["time"]
    en = column(waves, "en")
    t_en = first_crossing(time, en, vdd / 2, "rise")
    if abs(t_en - EN_EDGE_S) > 20e-9:
        raise MeasureError(f"EN rises at {t_en:g} s, not near {EN_EDGE_S:g} s")

    iu_en = column(waves, "iu_en")
    settled_en, iu_final = settling_time(time, iu_en, t_en, 2e-6)
    iu_ramp = column(waves, "iu_ramp")
    settled_ramp, iu_final_ramp = settling_time(time, iu_ramp, 0.0, RAMP_END_S + 1e-6 - 0.05e-6)
    if abs(iu_final_ramp / iu_final - 1) > 0.02:
        raise MeasureError(f"the ramp ends at {iu_final_ramp:g} A, the enable edge at {iu_final:g} A")

    t_ok = first_crossing(time, column(waves, "bias_ok"), vdd / 2, "rise", after=t_en)
    result = {
        "t_start_en_ns": 1e9 * (settled_en - t_en),
        "t_start_ramp_ns": 1e9 * max(settled_ramp - RAMP_END_S, 0.0),
        "iu_ua": 1e6 * iu_final,
        "bias_ok_ns": 1e9 * (t_ok - t_en),
        "bias_ok_margin_ns": 1e9 * (t_ok - settled_en),
        "supply_ok_rise_v": supply_ok_threshold(time, column(waves, "vdd_ramp"), column(waves, "supply_ok")),
    }
    result["t_start_ns"] = highest(result, ["t_start_en_ns", "t_start_ramp_ns"])
    return result


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    name = arguments[0] if arguments else "bias_block.dat"
    try:
        result = figures(read_wrdata(run_folder() / name), supply())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
