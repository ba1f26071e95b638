# =============================================================================
# test_measure.py     Bench figures on signals with known answers
# =============================================================================

import numpy as np
import pytest

from conftest import PERIOD, VDD, clock, step
from muscat import measure
from muscat.prbs import prbs7
from muscat.waves import MeasureError

# -----------------------------------------------------------------------------
# Synthetic acquisition
# -----------------------------------------------------------------------------

BACKGROUND = 0.95
LIT = 1.05
EDGE0 = 2.0455e-6

# tia of the search at 4 uA of modulation: centre 1.0 V, 25 mV/uA and
# -/+2.4 uA, so a code is 0.06 V / 2048
CENTRE = 1.0
CODE_V = 0.06 / 2048


def decisions(time, clk, tia, threshold, delay=3e-9):
    """dec after each rising edge, changing delay after it, as the latch does."""
    dec = np.zeros_like(time)
    edges = measure.crossings(time, clk, VDD / 2, "rise")
    for edge, following in zip(edges, list(edges[1:]) + [time[-1] + 1]):
        level = np.interp(edge, time, tia)
        span = (time >= edge + delay) & (time < following + delay)
        dec[span] = VDD if level > threshold else 0.0
    return dec


def searched(time, tia, threshold, ready):
    """The deck's search: stops 10.5 ns after each rising edge from the first
    after READY, tia set at each stop, the decision read at the next."""
    stop = 16e-9 + PERIOD * np.ceil((ready - 16e-9) / PERIOD)
    background = stop + PERIOD
    tia[time >= background] = CENTRE
    rows, code = [], 0
    for decision in range(1, measure.SEARCH_STEPS + 1):
        at = background + decision * PERIOD
        tia[time >= at - PERIOD] = CENTRE + CODE_V * code
        dec = int(CENTRE + CODE_V * code > threshold)
        rows.append((at, code, dec))
        if decision < measure.SEARCH_STEPS:
            code = measure.next_code(code, dec, decision)
    lit = rows[-1][0] + 3 * PERIOD
    tia[time >= rows[-1][0]] = LIT
    return measure.Search(background, rows, lit)


def acquisition(time, threshold, phases=((505e-9, 625e-9, 1105e-9),), ready=1265e-9,
                ripple=0.001, settle=100e-9):
    """Waves and search table of an acquisition. hold steps at the last
    FINE end and settles with time constant settle, with a clock ripple."""
    clk = clock(time)
    tia = np.full_like(time, BACKGROUND)
    search = searched(time, tia, threshold, ready)

    hold = np.full_like(time, BACKGROUND + 0.002)
    step_start = phases[-1][2]
    rising = time > step_start
    hold[rising] += 0.05 * (1 - np.exp(-(time[rising] - step_start) / settle))
    hold += ripple * np.sin(2 * np.pi * (time - 5.5e-9) / PERIOD)

    coarse = np.zeros_like(time)
    fine = np.zeros_like(time)
    for coarse_start, fine_start, fine_end in phases:
        coarse += step(time, coarse_start) - step(time, fine_start)
        fine += step(time, fine_start) - step(time, fine_end)

    waves = {
        "time": time,
        "v(clk)": clk,
        "v(tia)": tia,
        "v(hold)": hold,
        "v(dec)": decisions(time, clk, tia, threshold),
        "v(en)": step(time, 100e-9),
        "v(preset)": step(time, 185e-9) - step(time, 505e-9),
        "v(coarse)": coarse,
        "v(fine)": fine,
        "v(ready)": step(time, ready),
    }
    return waves, search


@pytest.fixture
def short():
    return np.arange(0, 2.6e-6, 0.1e-9)


# -----------------------------------------------------------------------------
# Threshold search
# -----------------------------------------------------------------------------

def test_codes_of_a_search_by_hand():
    # 1, 0, 0, 1, ... from code 0: 0, -1024, -512, -256, -384
    assert measure.next_code(0, 1, 1) == -1024
    assert measure.next_code(-1024, 0, 2) == -512
    assert measure.next_code(-512, 0, 3) == -256
    assert measure.next_code(-256, 1, 4) == -384
    assert measure.next_code(17, 0, 11) == 18
    assert measure.next_code(17, 1, 11) == 16
    with pytest.raises(ValueError):
        measure.next_code(0, 1, 12)


def test_code_current_spans_the_half_range():
    assert measure.code_current_ua(0, 3.0, 4.0) == pytest.approx(3.0)
    assert measure.code_current_ua(2048, 3.0, 4.0) == pytest.approx(5.4)
    assert measure.code_current_ua(-1024, 10.0, 4.0) == pytest.approx(8.8)
    assert measure.code_current_ua(-2048, 1.75, 1.5) == pytest.approx(0.85)


def test_threshold_between_neighbour_codes():
    codes = [0, -1024, -512, -256, -128, -64, -32, -16, -24, -28, -30, -29]
    results = [1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0]
    levels = [0.01 * code for code in codes]
    assert measure.search_threshold(codes, results, levels) == pytest.approx(-0.285)
    measure.check_codes(codes, results)


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_in_either_order(order):
    # the highest 0 and the lowest 1 are picked wherever they stand
    codes = [5, 3, 9, 4, 1, 6][::order]
    results = [1, 0, 1, 1, 0, 1][::order]
    levels = [float(code) for code in codes]
    assert measure.search_threshold(codes, results, levels) == pytest.approx(3.5)


def test_threshold_beyond_the_range_fails():
    codes = [0, 1024, 1536, 1792, 1920, 1984, 2016, 2032, 2040, 2044, 2046, 2047]
    with pytest.raises(MeasureError, match="above the search range"):
        measure.search_threshold(codes, [0] * 12, codes)
    with pytest.raises(MeasureError, match="below the search range"):
        measure.search_threshold([-code for code in codes], [1] * 12, codes)


def test_bracket_of_distant_codes_fails():
    with pytest.raises(MeasureError, match="not neighbours"):
        measure.search_threshold([0, 4], [0, 1], [0.0, 1.0])


def test_code_against_the_rule_fails():
    codes = [0, -1024, -512, -256, -128, -64, -32, -16, -24, -28, -30, -29]
    results = [1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0]
    with pytest.raises(MeasureError, match="decision 3 tried code -512, the rule gives -1536"):
        measure.check_codes(codes, [1, 1] + results[2:])
    with pytest.raises(MeasureError, match="11 decisions"):
        measure.check_codes(codes[:-1], results[:-1])


TABLE = """search 2.4E-06 4E-06 12
background 1.336E-06
decision 1 1.376E-06 0 1
decision 2 1.416E-06 -1024 0
decision 3 1.456E-06 -512 0
decision 4 1.496E-06 -256 0
decision 5 1.536E-06 -128 0
decision 6 1.576E-06 -64 0
decision 7 1.616E-06 -32 0
decision 8 1.656E-06 -16 1
decision 9 1.696E-06 -24 1
decision 10 1.736E-06 -28 1
decision 11 1.776E-06 -30 0
decision 12 1.816E-06 -29 0
lit 1.936E-06
"""


def test_search_table(tmp_path):
    path = tmp_path / "search.dat"
    path.write_text(TABLE)
    search = measure.read_search(path)
    assert search.background_s == pytest.approx(1.336e-6)
    assert search.lit_s == pytest.approx(1.936e-6)
    assert search.codes[-3:] == [-28, -30, -29]
    assert search.results[-3:] == [1, 0, 0]
    assert search.decisions[0] == (pytest.approx(1.376e-6), 0, 1)


@pytest.mark.parametrize("text, reason", [
    (TABLE.replace("lit 1.936E-06\n", ""), "not a finished search"),
    (TABLE.replace("decision 12 1.816E-06 -29 0\n", ""), "not a finished search"),
    (TABLE.replace("search 2.4E-06 4E-06 12", "search 1.2E-06 4E-06 12"), "expects"),
    (TABLE.replace("search 2.4E-06 4E-06 12", "search 2.4E-06 2E-06 12"), "expects"),
    (TABLE.replace("search 2.4E-06 4E-06 12", "search 2.4E-06 4E-06 13"), "expects"),
    (TABLE.replace("search 2.4E-06 4E-06 12", "search 2.4E-06 12"), "expected 3 values"),
    (TABLE.replace("-24 1", "-24 x"), "not a number"),
    (TABLE.replace("-24 1", "-24 0.5"), "not a number"),
    (TABLE.replace("-24 1", "-24 1 7"), "expected 4 values"),
    (TABLE.replace("decision 9 ", "decision 8 "), "out of order"),
    (TABLE.replace("1.696E-06", "1.6E-06"), "do not rise"),
    (TABLE.replace("-30 0", "-31 0"), "the rule gives -30"),
    (TABLE.replace("-30 0", "-30 2"), "not 0 or 1"),
    ("", "not a finished search"),
])
def test_garbled_search_table_fails(tmp_path, text, reason):
    path = tmp_path / "search.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        measure.read_search(path)


def test_missing_search_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_search(tmp_path / "search.dat")


# -----------------------------------------------------------------------------
# Acquisition
# -----------------------------------------------------------------------------

def test_acquire_figures(short):
    # 1.0051 V falls between codes 174 and 175, 5.0977 and 5.1270 mV above
    # the midpoint
    figures = measure.acquire_figures(*acquisition(short, threshold=1.0051), VDD)
    assert figures["thr_err_mv"] == pytest.approx(-5.1123, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(1.165, abs=1e-5)
    # hold read 1 ns before preset opens at 505.05 ns, 18.55 ns into the
    # ripple's period
    assert figures["preset_mv"] == pytest.approx(2.0 + np.sin(2 * np.pi * 18.55 / 40), abs=1e-4)
    # hold read 0.5 ns before the edges at 1285.5 and 1325.5 ns, 180 and
    # 220 ns into its settling; the 1 mV ripple drops out
    assert figures["step_left_mv"] == pytest.approx(50 * (np.exp(-1.8) - np.exp(-2.2)), abs=1e-4)
    assert figures["retries"] == 0


def test_threshold_below_the_midpoint_is_positive(short):
    # 0.9921 V falls between codes -270 and -269
    figures = measure.acquire_figures(*acquisition(short, threshold=0.9921), VDD)
    assert figures["thr_err_mv"] == pytest.approx(7.8955, abs=1e-3)


def test_threshold_far_off_is_measured(short):
    # a threshold 45 mV above the midpoint, as a replica with one unit
    # would give, still lies inside the search
    waves, search = acquisition(short, threshold=1.045)
    assert measure.search_error_mv(waves, search, VDD) == pytest.approx(-45.0, abs=0.03)


def test_threshold_outside_the_search_fails(short):
    with pytest.raises(MeasureError, match="below the search range"):
        measure.acquire_figures(*acquisition(short, threshold=0.93), VDD)
    with pytest.raises(MeasureError, match="above the search range"):
        measure.acquire_figures(*acquisition(short, threshold=1.07), VDD)


def test_tia_read_before_the_edge(short):
    # tia moves 2 mV after each edge, so a reading after it fails to match
    waves, search = acquisition(short, threshold=1.0051)
    phase = np.mod(short - 5.5e-9, PERIOD)
    waves["v(tia)"] = waves["v(tia)"] + 0.002 * (phase < 5e-9)
    assert measure.search_error_mv(waves, search, VDD) == pytest.approx(-5.1123, abs=1e-3)


def test_retries_count_extension_and_return():
    time = np.arange(0, 3.3e-6, 0.1e-9)
    phases = ((505e-9, 625e-9, 1425e-9), (1425e-9, 1545e-9, 1785e-9))
    figures = measure.acquire_figures(*acquisition(time, threshold=1.0051, phases=phases,
                                                   ready=1945e-9), VDD)
    assert figures["retries"] == 2
    assert figures["ready_us"] == pytest.approx(1.845, abs=1e-5)


def test_step_left_of_a_falling_hold(short):
    waves, search = acquisition(short, threshold=1.0051)
    waves["v(hold)"] = 2 * waves["v(hold)"][0] - waves["v(hold)"]
    value = measure.step_left_mv(waves, search, VDD, 1265e-9)
    assert value == pytest.approx(-50 * (np.exp(-1.8) - np.exp(-2.2)), abs=1e-4)


def test_table_against_the_record_fails(short):
    waves, search = acquisition(short, threshold=1.0051)
    at, code, dec = search.decisions[4]
    search.decisions[4] = (at, code, 1 - dec)
    with pytest.raises(MeasureError, match=r"decisions \[5\]"):
        measure.search_error_mv(waves, search, VDD)


def test_search_past_the_record_fails(short):
    waves, search = acquisition(short, threshold=1.0051)
    cut = short < 1.9e-6
    waves = {name: values[cut] for name, values in waves.items()}
    with pytest.raises(MeasureError, match="outside the record"):
        measure.search_error_mv(waves, search, VDD)


def test_missing_ready_fails(short):
    waves, search = acquisition(short, threshold=1.0051)
    waves["v(ready)"] = np.zeros_like(short)
    with pytest.raises(MeasureError, match="READY does not rise"):
        measure.acquire_figures(waves, search, VDD)


def test_ready_falling_in_the_search_fails(short):
    waves, search = acquisition(short, threshold=1.0051)
    waves["v(ready)"] = step(short, 1265e-9) - step(short, 1500e-9)
    with pytest.raises(MeasureError, match="falls during"):
        measure.acquire_figures(waves, search, VDD)


def test_missing_column_fails(short):
    waves, search = acquisition(short, threshold=1.0051)
    del waves["v(hold)"]
    with pytest.raises(MeasureError, match="hold"):
        measure.acquire_figures(waves, search, VDD)


# -----------------------------------------------------------------------------
# Ramp, as the model's core deck uses it
# -----------------------------------------------------------------------------

def ramped(time, threshold):
    clk = clock(time)
    tia = np.full_like(time, BACKGROUND)
    ramp = (time >= 2.001e-6) & (time < 4.46e-6)
    tia[ramp] = 0.985 + 0.0005 * (time[ramp] - EDGE0) / PERIOD
    return {"time": time, "v(clk)": clk, "v(tia)": tia,
            "v(dec)": decisions(time, clk, tia, threshold)}


def test_threshold_interpolates_with_the_edge_before(timebase):
    waves = ramped(timebase, threshold=1.0051)
    level = measure.ramp_threshold(timebase, waves["v(clk)"], waves["v(tia)"], waves["v(dec)"],
                                   VDD, 2.06e-6, 4.46e-6)
    assert level == pytest.approx(1.00525, abs=1e-6)


def test_ramp_threshold_outside_the_window_fails(timebase):
    for threshold, reason in ((0.97, "already 1"), (1.04, "never turns")):
        waves = ramped(timebase, threshold)
        with pytest.raises(MeasureError, match=reason):
            measure.ramp_threshold(timebase, waves["v(clk)"], waves["v(tia)"], waves["v(dec)"],
                                   VDD, 2.06e-6, 4.46e-6)


# -----------------------------------------------------------------------------
# Core alone
# -----------------------------------------------------------------------------

def core_run(time, threshold, hold_step=0.048):
    """The core bench: vstep steps by 0.1 V at 1146 ns and hold by
    hold_step, then the search after READY at 1265 ns."""
    waves, search = acquisition(time, threshold)
    rise = np.clip((time - 1146e-9) / 20e-9, 0, 1)
    waves["v(vstep)"] = 0.92 + 0.1 * rise
    waves["v(hold)"] = BACKGROUND + 0.002 + hold_step * rise
    return waves, search


def test_core_figures(short):
    waves, search = core_run(short, threshold=1.0051)
    figures = measure.core_figures(waves, search, VDD)
    assert figures["thr_err_mv"] == pytest.approx(-5.1, abs=0.03)
    assert figures["preset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["step_ratio"] == pytest.approx(0.48, abs=1e-6)


def test_core_step_ratio_follows_hold(short):
    waves, search = core_run(short, threshold=0.9921, hold_step=0.025)
    figures = measure.core_figures(waves, search, VDD)
    assert figures["step_ratio"] == pytest.approx(0.25, abs=1e-6)
    assert figures["thr_err_mv"] == pytest.approx(7.9, abs=0.03)


def test_core_without_a_step_fails(short):
    waves, search = core_run(short, threshold=1.0051)
    waves["v(vstep)"] = np.full_like(short, 0.92)
    with pytest.raises(MeasureError):
        measure.core_figures(waves, search, VDD)


def test_core_without_vstep_fails(short):
    waves, search = core_run(short, threshold=1.0051)
    del waves["v(vstep)"]
    with pytest.raises(MeasureError, match="vstep"):
        measure.core_figures(waves, search, VDD)


# -----------------------------------------------------------------------------
# Packet
# -----------------------------------------------------------------------------

def packet(time, latency_bits=2, flips=()):
    start = 2.025e-6
    bits = prbs7(127)
    pattern = np.zeros_like(time)
    data = np.zeros_like(time)
    for index, bit in enumerate(bits):
        begin = start + index * PERIOD
        pattern[(time >= begin) & (time < begin + PERIOD)] = bit
        shown = bit ^ (index in flips)
        data_begin = begin + (latency_bits - 0.5) * PERIOD
        data[(time >= data_begin) & (time < data_begin + PERIOD)] = VDD * shown
    return {"time": time, "v(clk)": clock(time), "v(bits)": pattern, "v(data)": data}


def test_packet_counts_good_bits():
    time = np.arange(0, 7.5e-6, 0.5e-9)
    good, received = measure.packet_bits(packet(time), VDD)
    assert good == 127
    assert list(received[:8]) == [1] * 7 + [0]


def test_packet_counts_flipped_bits():
    time = np.arange(0, 7.5e-6, 0.5e-9)
    assert measure.packet_bits(packet(time, flips=(0, 64, 126)), VDD)[0] == 124


def test_packet_one_bit_late_fails_many():
    time = np.arange(0, 7.5e-6, 0.5e-9)
    assert measure.packet_bits(packet(time, latency_bits=3), VDD)[0] < 80


def test_packet_wrong_pattern_fails():
    time = np.arange(0, 7.5e-6, 0.5e-9)
    waves = packet(time)
    middle = (time > 2.025e-6 + 60.2 * PERIOD) & (time < 2.025e-6 + 60.8 * PERIOD)
    waves["v(bits)"][middle] = 1 - waves["v(bits)"][middle]
    with pytest.raises(MeasureError, match="PRBS-7"):
        measure.packet_bits(waves, VDD)


# -----------------------------------------------------------------------------
# Offset and worst cases
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold, offset", [(1.0051, 3.1), (0.9921, -9.9)])
def test_offset_is_threshold_minus_hold(short, threshold, offset):
    waves, search = acquisition(short, threshold)
    waves["v(hold)"] = np.full_like(short, 1.002)
    assert measure.offset_figure(waves, search, VDD) == pytest.approx(offset, abs=0.03)


def test_offset_with_a_wrong_table_fails(short):
    waves, search = acquisition(short, threshold=1.0051)
    waves["v(dec)"] = np.zeros_like(short)
    with pytest.raises(MeasureError, match="differ"):
        measure.offset_figure(waves, search, VDD)


@pytest.mark.parametrize("first, second", [(41.0, 63.0), (63.0, 41.0)])
def test_lowest_and_highest_in_both_orders(first, second):
    figures = {"pm_a": first, "pm_b": second}
    assert measure.lowest(figures, ["pm_a", "pm_b"]) == 41.0
    assert measure.highest(figures, ["pm_a", "pm_b"]) == 63.0


def test_worst_of_a_missing_figure_fails():
    with pytest.raises(MeasureError, match="pm_b"):
        measure.lowest({"pm_a": 50.0}, ["pm_a", "pm_b"])


# -----------------------------------------------------------------------------
# Phase margin from a step
# -----------------------------------------------------------------------------

def second_order_step(time, at, zeta, natural_hz, initial, final):
    """Closed-loop step response of a two-pole loop with damping zeta."""
    omega = 2 * np.pi * natural_hz
    t = np.clip(time - at, 0, None)
    damped = omega * np.sqrt(1 - zeta**2)
    phase = np.arccos(zeta)
    response = 1 - np.exp(-zeta * omega * t) * np.sin(damped * t + phase) / np.sqrt(1 - zeta**2)
    return initial + (final - initial) * response


@pytest.mark.parametrize("zeta, margin", [(0.5, 51.83), (0.25, 28.03), (0.7, 65.16)])
def test_step_margin_from_damping(zeta, margin):
    time = np.arange(0, 600e-9, 0.05e-9)
    tia = second_order_step(time, 400e-9, zeta, 40e6, 1.000, 1.005)
    assert measure.step_phase_margin(time, tia, 400e-9, 599e-9) == pytest.approx(margin, abs=0.3)


def test_step_margin_of_a_falling_step():
    time = np.arange(0, 600e-9, 0.05e-9)
    vstep = second_order_step(time, 400e-9, 0.5, 40e6, 1.005, 1.000)
    assert measure.step_phase_margin(time, vstep, 400e-9, 599e-9) == pytest.approx(51.83, abs=0.3)


def test_step_margin_without_overshoot_is_the_critical_bound():
    time = np.arange(0, 600e-9, 0.05e-9)
    slow = 1.0 + 0.005 * (1 - np.exp(-np.clip(time - 400e-9, 0, None) / 10e-9))
    assert measure.step_phase_margin(time, slow, 400e-9, 599e-9) == pytest.approx(76.35)


def test_step_margin_needs_a_step():
    time = np.arange(0, 600e-9, 0.05e-9)
    with pytest.raises(MeasureError, match="only"):
        measure.step_phase_margin(time, np.full_like(time, 1.0), 400e-9, 599e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.step_phase_margin(time, np.full_like(time, 1.0), 400e-9, 700e-9)


# -----------------------------------------------------------------------------
# EN pulses
# -----------------------------------------------------------------------------

def pulsed(time, coarse_drop=523e-9, ready_drop=1304e-9):
    waves, search = acquisition(time, threshold=1.0051, ready=1930e-9)
    waves["v(en)"] = (step(time, 100e-9) - step(time, 520e-9) + step(time, 550e-9)
                      - step(time, 1300e-9) + step(time, 1330e-9))
    waves["v(coarse)"] = step(time, 505e-9) - step(time, coarse_drop) + step(time, 900e-9) - step(time, 960e-9)
    waves["v(ready)"] = (step(time, 1200e-9) - step(time, ready_drop) + step(time, 1930e-9))
    return waves, search


def test_pulse_figures():
    time = np.arange(0, 3.3e-6, 0.1e-9)
    figures = measure.pulse_figures(*pulsed(time), VDD)
    assert figures["coarse_at_pulse"] == 1
    assert figures["coarse_off_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["ready_after_coarse_pulse_us"] == pytest.approx(0.65, abs=1e-5)
    assert figures["ready_at_pulse"] == 1
    assert figures["ready_off_ns"] == pytest.approx(4.0, abs=1e-3)
    assert figures["ready_after_ready_pulse_us"] == pytest.approx(0.6, abs=1e-5)
    assert figures["thr_err_mv"] == pytest.approx(-5.1123, abs=1e-3)


def test_pulse_figures_keep_the_order_of_the_pulses():
    time = np.arange(0, 3.3e-6, 0.1e-9)
    figures = measure.pulse_figures(*pulsed(time, coarse_drop=530e-9, ready_drop=1301e-9), VDD)
    assert figures["coarse_off_ns"] == pytest.approx(10.0, abs=1e-3)
    assert figures["ready_off_ns"] == pytest.approx(1.0, abs=1e-3)


def test_pulse_outside_its_phase_reads_zero():
    time = np.arange(0, 3.3e-6, 0.1e-9)
    waves, search = pulsed(time)
    waves["v(coarse)"] = np.zeros_like(time)
    figures = measure.pulse_figures(waves, search, VDD)
    assert figures["coarse_at_pulse"] == 0
    assert "coarse_off_ns" not in figures


def test_missing_pulse_fails():
    time = np.arange(0, 3.3e-6, 0.1e-9)
    waves, search = pulsed(time)
    waves["v(en)"] = step(time, 100e-9) - step(time, 520e-9) + step(time, 550e-9)
    with pytest.raises(MeasureError, match="two EN pulses"):
        measure.pulse_figures(waves, search, VDD)


def test_search_before_the_last_ready_fails():
    time = np.arange(0, 3.3e-6, 0.1e-9)
    waves, search = pulsed(time)
    waves["v(en)"] = (step(time, 100e-9) - step(time, 520e-9) + step(time, 550e-9)
                      - step(time, 2500e-9) + step(time, 2530e-9))
    with pytest.raises(MeasureError):
        measure.pulse_figures(waves, search, VDD)
