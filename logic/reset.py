# =============================================================================
# reset.py     Unknown outputs through reset and release
# =============================================================================

import cocotb

from logic.bench import Bench
from muscat.model import Params


@cocotb.test()
async def reset_leaves_no_unknown(dut):
    bench = Bench(dut, Params(offset_mv=5.0), compare=False)

    # Both low from time zero
    await bench.start()
    bench.check_outputs("start")
    await bench.run(3)

    # supply_ok first, then EN
    bench.at(3, 8, "supply_ok", 1)
    await bench.run(3)
    bench.at(6, 8, "en", 1)
    bench.at(7, 30, "bias_ok", 1)
    await bench.run(60)

    # Each alone, in READY
    bench.at(bench.cycle, 12, "en", 0)
    bench.at(bench.cycle + 2, 12, "en", 1)
    await bench.run(12)
    bench.at(bench.cycle, 32, "supply_ok", 0)
    bench.at(bench.cycle + 2, 32, "supply_ok", 1)
    await bench.run(60)

    # An acquisition that never got through is no test of the outputs, so it
    # stops the run here instead of passing as zero unknown bits.
    controls = {"preset", "coarse", "fine", "step", "ready"}
    assert controls <= bench.raised, f"outputs never high: {sorted(controls - bench.raised)}"
    bench.finish()
