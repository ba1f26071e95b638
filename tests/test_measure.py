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


def decisions(time, clk, tia, threshold, delay=3e-9):
    """dec after each rising edge, changing delay after it, as the latch does."""
    dec = np.zeros_like(time)
    edges = measure.crossings(time, clk, VDD / 2, "rise")
    for edge, following in zip(edges, list(edges[1:]) + [time[-1] + 1]):
        level = np.interp(edge, time, tia)
        span = (time >= edge + delay) & (time < following + delay)
        dec[span] = VDD if level > threshold else 0.0
    return dec


def acquisition(time, threshold, phases=((505e-9, 625e-9, 1105e-9),), ready=1265e-9):
    clk = clock(time)
    tia = np.full_like(time, BACKGROUND)
    ramp = (time >= 2.001e-6) & (time < 4.46e-6)
    tia[ramp] = 0.985 + 0.0005 * (time[ramp] - EDGE0) / PERIOD
    tia[time >= 4.46e-6] = LIT

    hold = np.full_like(time, BACKGROUND + 0.002)
    step_start = phases[-1][2]
    rising = time > step_start
    hold[rising] += 0.05 * (1 - np.exp(-(time[rising] - step_start) / 30e-9))

    coarse = np.zeros_like(time)
    fine = np.zeros_like(time)
    for coarse_start, fine_start, fine_end in phases:
        coarse += step(time, coarse_start) - step(time, fine_start)
        fine += step(time, fine_start) - step(time, fine_end)

    mark = (step(time, 2.0e-6, high=1) + step(time, 2.06e-6, high=1)
            - step(time, 4.46e-6, high=1) - step(time, 4.76e-6, high=1))
    return {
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
        "v(mark)": mark,
    }


def test_threshold_interpolates_with_the_edge_before(timebase):
    waves = acquisition(timebase, threshold=1.0051)
    level = measure.ramp_threshold(timebase, waves["v(clk)"], waves["v(tia)"], waves["v(dec)"],
                                   VDD, 2.06e-6, 4.46e-6)
    assert level == pytest.approx(1.00525, abs=1e-6)


def test_acquire_figures(timebase):
    figures = measure.acquire_figures(acquisition(timebase, threshold=1.0051), VDD)
    assert figures["thr_err_mv"] == pytest.approx(-5.25, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(1.165, abs=1e-4)
    assert figures["preset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["step_left_mv"] == pytest.approx(50 * np.exp(-160 / 30), abs=2e-3)
    assert figures["retries"] == 0


def test_threshold_below_the_midpoint_is_positive(timebase):
    figures = measure.acquire_figures(acquisition(timebase, threshold=0.9921), VDD)
    assert figures["thr_err_mv"] == pytest.approx(7.75, abs=1e-3)


def test_retries_count_extension_and_return(timebase):
    phases = ((505e-9, 625e-9, 1425e-9), (1425e-9, 1545e-9, 1785e-9))
    waves = acquisition(timebase, threshold=1.0051, phases=phases, ready=1945e-9)
    assert measure.acquire_figures(waves, VDD)["retries"] == 2


def test_threshold_outside_the_window_fails(timebase):
    with pytest.raises(MeasureError, match="already 1"):
        measure.acquire_figures(acquisition(timebase, threshold=0.97), VDD)
    with pytest.raises(MeasureError, match="never turns"):
        measure.acquire_figures(acquisition(timebase, threshold=1.04), VDD)


def test_missing_ready_fails(timebase):
    waves = acquisition(timebase, threshold=1.0051)
    waves["v(ready)"] = np.zeros_like(timebase)
    with pytest.raises(MeasureError):
        measure.acquire_figures(waves, VDD)


def test_missing_column_fails(timebase):
    waves = acquisition(timebase, threshold=1.0051)
    del waves["v(hold)"]
    with pytest.raises(MeasureError, match="hold"):
        measure.acquire_figures(waves, VDD)


# -----------------------------------------------------------------------------
# Core alone
# -----------------------------------------------------------------------------

def core_run(time, threshold, hold_step=0.048):
    waves = acquisition(time, threshold=threshold)
    rise = np.clip((time - 1146e-9) / 20e-9, 0, 1)
    waves["v(vstep)"] = 0.92 + 0.1 * rise
    waves["v(hold)"] = BACKGROUND + 0.002 + hold_step * rise
    return waves


def test_core_figures(timebase):
    figures = measure.core_figures(core_run(timebase, threshold=1.0051), VDD)
    assert figures["thr_err_mv"] == pytest.approx(-5.25, abs=1e-3)
    assert figures["preset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["step_ratio"] == pytest.approx(0.48, abs=1e-6)


def test_core_step_ratio_follows_hold(timebase):
    figures = measure.core_figures(core_run(timebase, threshold=0.9921, hold_step=0.025), VDD)
    assert figures["step_ratio"] == pytest.approx(0.25, abs=1e-6)
    assert figures["thr_err_mv"] == pytest.approx(7.75, abs=1e-3)


def test_core_without_a_step_fails(timebase):
    waves = core_run(timebase, threshold=1.0051)
    waves["v(vstep)"] = np.full_like(timebase, 0.92)
    with pytest.raises(MeasureError):
        measure.core_figures(waves, VDD)


def test_core_without_vstep_fails(timebase):
    waves = core_run(timebase, threshold=1.0051)
    del waves["v(vstep)"]
    with pytest.raises(MeasureError, match="vstep"):
        measure.core_figures(waves, VDD)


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

def test_offset_is_threshold_minus_hold(timebase):
    waves = acquisition(timebase, threshold=1.0051)
    waves["v(hold)"] = np.full_like(timebase, 1.001)
    assert measure.offset_figure(waves, VDD) == pytest.approx(4.25, abs=1e-3)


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
    waves = acquisition(time, threshold=1.0051)
    waves["v(en)"] = (step(time, 100e-9) - step(time, 520e-9) + step(time, 550e-9)
                      - step(time, 1300e-9) + step(time, 1330e-9))
    waves["v(coarse)"] = step(time, 505e-9) - step(time, coarse_drop) + step(time, 900e-9) - step(time, 960e-9)
    waves["v(ready)"] = (step(time, 1200e-9) - step(time, ready_drop) + step(time, 1930e-9))
    return waves


def test_pulse_figures(timebase):
    figures = measure.pulse_figures(pulsed(timebase), VDD)
    assert figures["coarse_at_pulse"] == 1
    assert figures["coarse_off_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["ready_after_coarse_pulse_us"] == pytest.approx(0.65, abs=1e-5)
    assert figures["ready_at_pulse"] == 1
    assert figures["ready_off_ns"] == pytest.approx(4.0, abs=1e-3)
    assert figures["ready_after_ready_pulse_us"] == pytest.approx(0.6, abs=1e-5)
    assert figures["thr_err_mv"] == pytest.approx(-5.25, abs=1e-3)


def test_pulse_figures_keep_the_order_of_the_pulses(timebase):
    figures = measure.pulse_figures(pulsed(timebase, coarse_drop=530e-9, ready_drop=1301e-9), VDD)
    assert figures["coarse_off_ns"] == pytest.approx(10.0, abs=1e-3)
    assert figures["ready_off_ns"] == pytest.approx(1.0, abs=1e-3)


def test_pulse_outside_its_phase_reads_zero(timebase):
    waves = pulsed(timebase)
    waves["v(coarse)"] = np.zeros_like(timebase)
    figures = measure.pulse_figures(waves, VDD)
    assert figures["coarse_at_pulse"] == 0
    assert "coarse_off_ns" not in figures


def test_missing_pulse_fails(timebase):
    waves = pulsed(timebase)
    waves["v(en)"] = step(timebase, 100e-9) - step(timebase, 520e-9) + step(timebase, 550e-9)
    with pytest.raises(MeasureError, match="two EN pulses"):
        measure.pulse_figures(waves, VDD)
