# =============================================================================
# test_model.py     Cycle model of the acquisition loop
# =============================================================================

import numpy as np
import pytest

from muscat import model
from muscat.waves import MeasureError

# coarse 3 mV, fine 0.5 up and 0.4 down, offset 10 mV, preset at balance:
# hold before each COARSE and FINE decision, then the hold left at freeze
HAND_HOLDS = [0, -3, -6, -9, -12, -9, -12,
              -11.5, -11, -10.5, -10, -10.4, -9.9, -10.3, -9.8, -10.2, -9.7, -10.1]
HAND_FINAL = -9.6


def hand_params(**changes):
    values = dict(offset_mv=10.0, preset_mv=0.0, coarse_up_mv=3.0, coarse_down_mv=3.0,
                  fine_up_mv=0.5, fine_down_mv=0.4)
    values.update(changes)
    return model.Params(**values)


def linear_eye(background_ua=1.0, mv_per_ua=25.0):
    current = np.linspace(0.0, 12.0, 49)
    return model.Eye(current, 900.0 + mv_per_ua * current, background_ua)


# -----------------------------------------------------------------------------
# Loop and sequencer
# -----------------------------------------------------------------------------

def test_limit_cycle_worked_by_hand():
    acquisition = model.acquire(model.Loop(hand_params()), step_mv=0.0)
    active = [hold for hold, phase in zip(acquisition.holds_mv, acquisition.phases)
              if phase in (model.COARSE, model.FINE)]
    assert active == pytest.approx(HAND_HOLDS, abs=1e-9)
    assert acquisition.phases.count(model.COARSE) == 6
    assert acquisition.phases.count(model.FINE) == 12
    assert acquisition.hold_mv == pytest.approx(HAND_FINAL, abs=1e-9)

    # the first whole pulse after EN falls at edge 3, SETTLE starts at edge
    # 5, then 8 + 6 + 12 + 4 cycles to READY
    assert acquisition.ready_ns == pytest.approx(25.5 + 40 * 35)
    assert acquisition.retries == 0 and acquisition.extensions == 0


def test_decision_sign_and_offset():
    loop = model.Loop(model.Params(offset_mv=2.0))
    loop.hold_mv = 1.0
    assert loop.decide(3.5) == 1
    assert loop.decide(2.5) == 0
    loop.pump(False, True, 1)
    assert loop.hold_mv == pytest.approx(1.5)
    loop.pump(True, False, 0)
    assert loop.hold_mv == pytest.approx(-1.5)


def test_freeze_adds_the_step_share_and_the_last_direction():
    params = hand_params(step_ratio=0.25, freeze_up_mv=0.3, freeze_down_mv=-0.7)
    acquisition = model.acquire(model.Loop(params), step_mv=40.0)
    assert acquisition.hold_mv == pytest.approx(HAND_FINAL + 10.0 + 0.3, abs=1e-9)


def test_fine_phase_without_convergence_extends_then_retries():
    # up steps far larger than down steps never give 4 reversals in 20 cycles
    sequencer = model.Sequencer(phase=model.FINE)
    for _ in range(11):
        assert sequencer.clock(1) == model.FINE
    assert sequencer.clock(1) == model.FINE and sequencer.extended
    for _ in range(7):
        assert sequencer.clock(1) == model.FINE
    assert sequencer.clock(1) == model.COARSE
    assert sequencer.extensions == 1 and sequencer.retries == 1


def test_coarse_ends_after_eight_cycles_without_reversal():
    sequencer = model.Sequencer(phase=model.COARSE)
    phases = [sequencer.clock(0) for _ in range(8)]
    assert phases == [model.COARSE] * 7 + [model.FINE]


def test_step_ratio():
    assert model.step_ratio(2e-12, 2e-12, 46e-15) == pytest.approx(0.494315, abs=1e-6)
    assert model.step_ratio(1.0, 3.0) == pytest.approx(0.25)
    assert model.step_ratio(3.0, 1.0) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        model.step_ratio(0.0, 1.0)


# -----------------------------------------------------------------------------
# Threshold error from the search
# -----------------------------------------------------------------------------

def test_search_instants_after_ready():
    # READY at 1265.5 ns is seen at the stop of 1295.5 ns, the background is
    # read at the edge of 1325.5 ns and the decisions follow, one a period
    background, decisions, lit = model.search_edges(1265.5)
    assert background == pytest.approx(1325.5)
    assert decisions == pytest.approx(1365.5 + 40 * np.arange(12))
    assert lit == pytest.approx(1805.5 + 120)

    # READY before the first poll: the search starts from it
    background, _, _ = model.search_edges(425.5)
    assert background == pytest.approx(1045.5)

    with pytest.raises(RuntimeError, match="after the last poll"):
        model.search_edges(3300.0)


def test_search_codes_follow_the_rule():
    # threshold 5.1 mV above the midpoint of a 100 mV eye on 25 mV/uA: codes
    # 174 and 175 bracket it, 0.0293 mV a code
    loop = model.Loop(hand_params(offset_mv=0.0))
    acquisition = model.Acquisition(hold_mv=55.1, ready_ns=1265.5)
    found = model.search(loop, acquisition, linear_eye(), modulation_ua=4.0)
    assert found.codes[:5] == [0, 1024, 512, 256, 128]
    assert found.decisions[:5] == [0, 1, 1, 1, 0]
    assert sorted(found.codes)[5:7] == [174, 175]
    assert found.thr_err_mv == pytest.approx(-5.1123, abs=1e-3)


def test_threshold_error_follows_the_data_offset():
    # a step of exactly the swing on a ratio of one half puts the threshold at
    # the frozen hold plus half the swing plus the data offset
    eye = linear_eye()
    base = hand_params(offset_mv=0.0, step_ratio=0.5)
    expected = 50.0 - model.predict(base, eye, step_mv=100.0, modulation_ua=4.0).hold_mv
    for offset in (0.0, 2.0, -3.0):
        params = hand_params(offset_mv=0.0, offset_data_mv=offset, step_ratio=0.5)
        prediction = model.predict(params, eye, step_mv=100.0, modulation_ua=4.0)
        assert prediction.thr_err_mv == pytest.approx(expected - offset, abs=0.03)


def test_threshold_error_of_a_short_step():
    # the replica step 10 mV short of the swing puts the threshold 5 mV low
    eye = linear_eye()
    params = hand_params(offset_mv=0.0, step_ratio=0.5)
    full = model.predict(params, eye, step_mv=100.0, modulation_ua=4.0)
    short = model.predict(params, eye, step_mv=90.0, modulation_ua=4.0)
    assert short.thr_err_mv - full.thr_err_mv == pytest.approx(5.0, abs=0.06)


def test_threshold_of_a_halved_step_is_printed():
    # a replica with one Rf unit halves the step: the threshold lies 25 mV
    # low, far beyond the limit but inside the search
    eye = linear_eye()
    params = hand_params(offset_mv=0.0, step_ratio=0.5)
    full = model.predict(params, eye, step_mv=100.0, modulation_ua=4.0)
    half = model.predict(params, eye, step_mv=50.0, modulation_ua=4.0)
    assert half.thr_err_mv - full.thr_err_mv == pytest.approx(25.0, abs=0.06)


def test_threshold_beyond_the_search_fails():
    params = hand_params(offset_mv=0.0, offset_data_mv=65.0, step_ratio=0.5)
    with pytest.raises(MeasureError, match="above the search range"):
        model.predict(params, linear_eye(), step_mv=100.0, modulation_ua=4.0)


def test_search_of_the_lowest_code_stays_in_the_sweep():
    # 1.5 uA on 1 uA of background: the search spans 0.85 to 2.65 uA, and a
    # step of exactly the swing leaves the threshold at hold plus the offset
    eye = linear_eye()
    params = hand_params(offset_mv=0.0, step_ratio=0.5)
    prediction = model.predict(params, eye, step_mv=37.5, modulation_ua=1.5)
    assert prediction.thr_err_mv == pytest.approx(18.75 - prediction.hold_mv, abs=0.02)


def test_eye_short_of_the_search_fails():
    current = np.linspace(0.0, 5.0, 21)
    eye = model.Eye(current, 900.0 + 25.0 * current, 1.0)
    with pytest.raises(ValueError, match="leaves the photocurrent sweep"):
        model.predict(hand_params(offset_mv=0.0, step_ratio=0.5), eye, step_mv=100.0,
                      modulation_ua=4.0)


def test_random_part_grows_with_noise():
    eye = linear_eye()
    quiet = model.random_part_mv(hand_params(offset_mv=0.0, step_ratio=0.5, noise_mv=0.2),
                                 eye, 100.0, 4.0, runs=60)
    loud = model.random_part_mv(hand_params(offset_mv=0.0, step_ratio=0.5, noise_mv=1.0),
                                eye, 100.0, 4.0, runs=60)
    assert 0 < quiet < loud
    assert model.random_part_mv(hand_params(), eye, 100.0, 4.0) == 0.0


def test_photocurrent_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        linear_eye().level_mv(13.0)


# -----------------------------------------------------------------------------
# Bit-error ratio
# -----------------------------------------------------------------------------

def test_q_function_at_one_in_a_billion():
    assert model.q_function(5.998) == pytest.approx(1e-9, rel=2e-3)
    assert model.q_function(0.0) == pytest.approx(0.5)


def test_sensitivity_worked_by_hand():
    # 25 mV/uA, threshold 18.75 mV, 1 mV rms on both levels: the zero level
    # adds nothing, so Q(25 I - 18.75) = 2e-9 and 25 I - 18.75 = 5.8842
    level = lambda current: 25.0 * current
    flat = lambda current: 1.0
    sensitivity = model.sensitivity_ua(18.75, level, 1.0, flat, highest_ua=10.0)
    assert sensitivity == pytest.approx(0.98537, abs=2e-4)

    # a threshold 2 mV higher needs 0.08 uA more; 2 mV lower, 0.08 uA less
    assert model.sensitivity_ua(20.75, level, 1.0, flat, 10.0) == pytest.approx(1.06537, abs=2e-4)
    assert model.sensitivity_ua(16.75, level, 1.0, flat, 10.0) == pytest.approx(0.90537, abs=2e-4)


def test_sensitivity_out_of_reach_gives_the_highest_current():
    # a threshold 3 sigma from the zero level misses 1e-9 at any modulation
    level = lambda current: 25.0 * current
    assert model.sensitivity_ua(3.0, level, 1.0, lambda current: 1.0, highest_ua=10.0) == 10.0


def test_terms_add_up_to_the_threshold_error():
    eye = linear_eye()
    params = hand_params(offset_mv=0.5, offset_data_mv=1.0, step_ratio=0.5, freeze_up_mv=0.2,
                         freeze_down_mv=-0.2)
    prediction = model.predict(params, eye, step_mv=96.0, modulation_ua=4.0)
    terms = prediction.terms
    assert sum(terms.values()) == pytest.approx(prediction.thr_err_mv)
    assert terms["step"] == pytest.approx(2.0)
    assert terms["offset_shift"] == pytest.approx(-0.5)
    assert abs(terms["resolution"]) < 0.03


def test_tia_still_settling_moves_the_acquired_hold():
    # tia 2 mV low through acquisition: hold settles about 2 mV lower
    params = hand_params(offset_mv=0.0)
    settled = model.acquire(model.Loop(params), step_mv=0.0)
    low = model.acquire(model.Loop(params), step_mv=0.0, tia_mv=[-2.0] * 60)
    assert low.settled_mv - settled.settled_mv == pytest.approx(-2.0, abs=0.5)
