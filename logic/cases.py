# =============================================================================
# cases.py     Acquisition cases of the sequencer against the loop model
# =============================================================================

import cocotb

from logic.bench import PERIOD_NS, Bench
from logic.reference import COARSE, FINE, OFF, READY, SETTLE, STEP
from muscat.model import Params
from muscat.prbs import prbs7

READY_LIMIT = 80      # cycles, against 43 for the longest acquisition without a retry
SWING_MV    = 25      # half swing at tia about the frozen threshold


def after(history, first, second):
    """True when phase second follows phase first somewhere in history."""
    return any(a == first and b == second for a, b in zip(history, history[1:]))


async def acquire(bench, limit=READY_LIMIT):
    await bench.start()
    bench.power_up()
    reached = await bench.run_until(READY, limit)
    bench.expect(reached, f"READY within {limit} cycles")
    return reached


async def run_until_phase(bench, phase, limit):
    reached = await bench.run_until(phase, limit)
    bench.expect(reached, f"{phase} within {limit} cycles")
    return reached


# -----------------------------------------------------------------------------
# Acquisition
# -----------------------------------------------------------------------------

@cocotb.test()
async def normal_acquisition(dut):
    bench = Bench(dut, Params(offset_mv=6.0))
    await acquire(bench)
    await bench.run(10)

    reference = bench.reference
    bench.expect(reference.history == [SETTLE, COARSE, FINE, STEP, READY],
                 f"phases {reference.history}")
    bench.expect(reference.extensions == 0, "no FINE extension")
    bench.expect(len(bench.ready_cycles) == 1, f"READY rose once, at cycles {bench.ready_cycles}")
    bench.finish()


@cocotb.test()
async def late_reversal_in_coarse(dut):
    # 20.5 mV takes seven coarse steps down, so the first reversal comes on
    # the eighth and last COARSE decision and COARSE ends on its count.
    bench = Bench(dut, Params(offset_mv=20.5))
    await bench.start()
    bench.power_up()
    await run_until_phase(bench, COARSE, READY_LIMIT)
    start = bench.cycle
    await run_until_phase(bench, FINE, 10)
    coarse = [bench.decisions[cycle] for cycle in range(start, bench.cycle)]
    bench.expect(coarse == [0] * 7 + [1], f"coarse decisions {coarse}")

    await run_until_phase(bench, READY, READY_LIMIT)
    bench.expect(bench.reference.extensions == 0, "no FINE extension")
    bench.finish()


@cocotb.test()
async def fine_needs_extension(dut):
    # 28 mV is beyond the eight coarse steps, so FINE starts 4 mV out and sees
    # exactly three reversals in its first 12 cycles.
    bench = Bench(dut, Params(offset_mv=20.0, preset_mv=8.0))
    await acquire(bench)
    await bench.run(5)

    reference = bench.reference
    bench.expect(reference.extensions == 1, f"{reference.extensions} FINE extensions")
    bench.expect(reference.retries == 0, f"{reference.retries} COARSE retries")
    bench.finish()


@cocotb.test()
async def fine_reversals_within_phase(dut):
    # The first FINE decision reverses the last COARSE one. Counted across
    # the boundary it would be the fourth reversal and skip the extension.
    bench = Bench(dut, Params(offset_mv=-21.0, fine_up_mv=0.4, fine_down_mv=0.6))
    await bench.start()
    bench.power_up()
    await run_until_phase(bench, FINE, READY_LIMIT)
    boundary = bench.cycle
    await run_until_phase(bench, READY, READY_LIMIT)

    bench.expect(bench.decisions[boundary] != bench.decisions[boundary - 1],
                 "first FINE decision unlike the last COARSE one")
    bench.expect(bench.reference.extensions == 1, f"{bench.reference.extensions} FINE extensions")
    bench.finish()


@cocotb.test()
async def fine_never_converges(dut):
    # With the fine pump dead hold never moves in FINE, so no reversal can
    # come there and READY must stay low through every retry.
    bench = Bench(dut, Params(offset_mv=6.0, fine_up_mv=0.0, fine_down_mv=0.0))
    await bench.start()
    bench.power_up()
    await bench.run(120)

    reference = bench.reference
    bench.expect(reference.retries >= 3, f"{reference.retries} COARSE retries")
    bench.expect(after(reference.history, FINE, COARSE), f"phases {reference.history}")
    bench.expect(not bench.ready_cycles, f"READY rose at cycles {bench.ready_cycles}")
    bench.finish()


@cocotb.test()
async def bias_late(dut):
    bench = Bench(dut, Params(offset_mv=-6.0))
    await bench.start()
    bench.power_up(bias_ns=600)
    await run_until_phase(bench, SETTLE, 10)
    start = bench.cycle
    await run_until_phase(bench, COARSE, 30)
    bench.expect(bench.cycle - start > 12, f"SETTLE lasted {bench.cycle - start} cycles")

    await run_until_phase(bench, READY, READY_LIMIT)
    bench.finish()


# -----------------------------------------------------------------------------
# Clears
# -----------------------------------------------------------------------------

async def restart(bench, name, phase, offset_ns, width_ns):
    """Drop EN or supply_ok in the given phase, then acquire again."""
    reached = await run_until_phase(bench, phase, READY_LIMIT)
    if phase == COARSE:
        await bench.run(2)
    bench.expect(reached and bench.reference.phase == phase, f"in {phase} before the pulse")
    begin = len(bench.reference.history)
    risen = len(bench.ready_cycles)
    bench.pulse(name, bench.cycle, offset_ns, width_ns)
    await bench.run(2)
    await run_until_phase(bench, READY, READY_LIMIT)
    await bench.run(5)

    history = bench.reference.history[begin:]
    bench.expect(history == [OFF, SETTLE, COARSE, FINE, STEP, READY], f"phases after the pulse {history}")
    bench.expect(len(bench.ready_cycles) == risen + 1, f"READY rose at cycles {bench.ready_cycles}")


@cocotb.test()
async def enable_pulse_in_coarse(dut):
    # 13 ns inside the high half of CLK, so no clock edge sees EN low.
    bench = Bench(dut, Params(offset_mv=9.0))
    await bench.start()
    bench.power_up()
    await restart(bench, "en", COARSE, 5, 13)
    bench.finish()


@cocotb.test()
async def enable_pulse_in_ready(dut):
    # 30 ns across a falling edge.
    bench = Bench(dut, Params(offset_mv=-9.0))
    await bench.start()
    bench.power_up()
    await restart(bench, "en", READY, 25, 30)
    bench.finish()


@cocotb.test()
async def supply_drop_in_ready(dut):
    bench = Bench(dut, Params(offset_mv=4.0))
    await bench.start()
    bench.power_up()
    await restart(bench, "supply_ok", READY, 28, 3 * PERIOD_NS)
    bench.finish()


# -----------------------------------------------------------------------------
# Data
# -----------------------------------------------------------------------------

@cocotb.test()
async def data_latency(dut):
    bench = Bench(dut, Params(offset_mv=3.0))
    await acquire(bench)

    bits = prbs7()
    first = bench.cycle
    bench.tia = lambda cycle: SWING_MV if 0 <= cycle - first < len(bits) and bits[cycle - first] else -SWING_MV
    await bench.run(len(bits) + 2)

    received = [bench.rise_data[first + 1 + index] for index in range(len(bits))]
    errors = sum(1 for sent, seen in zip(bits, received) if sent != seen)
    bench.expect(errors == 0, f"{errors} of {len(bits)} bits differ at one cycle of latency")
    bench.finish()
