# =============================================================================
# bench.py     Clock, loop model and checks of the sequencer bench
# =============================================================================

from cocotb.triggers import Timer

from logic.reference import CONTROLS, OUTPUTS, Reference
from muscat.model import Loop

PERIOD_NS    = 40
HALF_NS      = 20
DECIDE_NS    = 3      # dec settles this long after the rising edge
LOOK_NS      = 1      # outputs are read this long after an edge or an input change
LEAD_NS      = 10     # from time zero to the first rising edge
CONVERGED_MV = 1.5    # three fine steps of 0.5 mV from balance
BIAS_NS      = 145    # bias_ok after EN, inside the bias block's 150 ns
TRACE_CYCLES = 12


class CheckFailures(AssertionError):
    """Raised at the end of a test whose checks failed, with their count."""


def level(handle):
    text = str(handle.value).strip()
    return int(text) if text in ("0", "1") else None


def clear_of_edges(offset_ns):
    return (DECIDE_NS + LOOK_NS < offset_ns < HALF_NS - LOOK_NS
            or HALF_NS + LOOK_NS < offset_ns < PERIOD_NS - LOOK_NS)


def clear_active(inputs):
    return not (inputs["en"] and inputs["supply_ok"])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

class Bench:
    """Drives one sequencer against the loop model, half a cycle at a time.

    With compare False the bench only counts output bits that are unknown
    (x or z), which is the reset test.
    """

    def __init__(self, dut, params, seed=1, compare=True):
        self.dut = dut
        self.log = dut._log
        self.loop = Loop(params, seed=seed)
        self.reference = Reference()
        self.compare = compare
        self.inputs = {"en": 0, "supply_ok": 0, "bias_ok": 0}
        self.tia = lambda cycle: 0.0
        self.cycle = 0
        self.now = 0
        self.events = []
        self.checks = 0
        self.failures = 0
        self.lost = False
        self.dec = 0
        self.decisions = {}
        self.ready_cycles = []
        self.rise_data = {}
        self.seen = {name: 0 for name in OUTPUTS}
        self.raised = set()
        self.trace = []

    # Stimulus
    async def start(self):
        for name, value in self.inputs.items():
            getattr(self.dut, name).value = value
        self.dut.dec.value = 0

        # CLK is driven only once the clear holds. A first edge at time zero
        # would clock the phase logic out of unknown state into its default
        # and hide a register left out of the reset.
        await Timer(LOOK_NS, unit="ns")
        self.dut.clk.value = 0
        await Timer(LEAD_NS - LOOK_NS, unit="ns")

    def at(self, cycle, offset_ns, name, value):
        """Set an input at a time given by its cycle and ns after the rising edge."""
        if not clear_of_edges(offset_ns):
            raise ValueError(f"{name} at {offset_ns} ns into a cycle collides with an edge or a check")
        self.events.append((cycle * PERIOD_NS + offset_ns, name, value))
        self.events.sort(key=lambda event: event[0])

    def power_up(self, cycle=1, bias_ns=BIAS_NS):
        self.at(cycle, 5, "supply_ok", 1)
        self.at(cycle + 1, 10, "en", 1)
        self.bias_after(cycle + 1, 10, bias_ns)

    def bias_after(self, cycle, offset_ns, bias_ns):
        moment = cycle * PERIOD_NS + offset_ns + bias_ns
        while not clear_of_edges(moment % PERIOD_NS):
            moment += 1
        self.at(moment // PERIOD_NS, moment % PERIOD_NS, "bias_ok", 1)

    def pulse(self, name, cycle, offset_ns, width_ns, bias_ns=BIAS_NS):
        """Drop EN or supply_ok for width_ns. The bias drops with it and restarts."""
        end = cycle * PERIOD_NS + offset_ns + width_ns
        self.at(cycle, offset_ns, name, 0)
        self.at(cycle, offset_ns, "bias_ok", 0)
        self.at(end // PERIOD_NS, end % PERIOD_NS, name, 1)
        self.bias_after(end // PERIOD_NS, end % PERIOD_NS, bias_ns)

    # Time
    async def wait_until(self, moment):
        if moment > self.now:
            await Timer(moment - self.now, unit="ns")
            self.now = moment

    async def run(self, cycles):
        for _ in range(cycles):
            await self.run_cycle()

    async def run_until(self, phase, limit):
        """Run until the reference enters phase, at most limit cycles."""
        for _ in range(limit):
            await self.run_cycle()
            if self.reference.phase == phase and not self.reference.cleared:
                return True
        return False

    async def run_cycle(self):
        begin = self.cycle * PERIOD_NS
        steps = [
            (begin, 0, self.rise),
            (begin + LOOK_NS, 0, self.check_rise),
            (begin + DECIDE_NS, 0, self.decide),
            (begin + HALF_NS, 0, self.fall),
            (begin + HALF_NS + LOOK_NS, 0, self.check_fall),
        ]
        while self.events and self.events[0][0] < begin + PERIOD_NS:
            moment, name, value = self.events.pop(0)
            steps.append((moment, 1, lambda name=name, value=value: self.apply(name, value)))
            steps.append((moment + LOOK_NS, 2, self.check_input))
        steps.sort(key=lambda step: (step[0], step[1]))
        for moment, _, action in steps:
            await self.wait_until(moment)
            action()
        await self.wait_until(begin + PERIOD_NS)
        self.cycle += 1

    # Edges
    def rise(self):
        self.dut.clk.value = 1
        self.reference.rise()

    def decide(self):
        preset, coarse, fine = (level(getattr(self.dut, name)) for name in ("preset", "coarse", "fine"))
        if preset == 1:
            self.loop.preset()
        self.dec = self.loop.decide(self.tia(self.cycle))
        self.dut.dec.value = self.dec
        self.decisions[self.cycle] = self.dec
        self.loop.pump(coarse == 1, fine == 1, self.dec)

    def fall(self):
        self.dut.clk.value = 0
        self.reference.fall(self.dec, self.inputs["bias_ok"])

    def apply(self, name, value):
        was_clear = clear_active(self.inputs)
        self.inputs[name] = value
        getattr(self.dut, name).value = value
        now_clear = clear_active(self.inputs)
        if now_clear and not was_clear:
            self.reference.clear()
            self.lost = False
        elif was_clear and not now_clear:
            self.reference.release()

    # Checks
    def expect(self, condition, what):
        self.checks += 1
        if not condition:
            self.failures += 1
            self.log.error("check failed at cycle %d: %s", self.cycle, what)
        return bool(condition)

    def sample(self):
        return {name: level(getattr(self.dut, name)) for name in OUTPUTS}

    def record(self, where, seen):
        expected = self.reference.outputs()
        self.trace.append((self.cycle, where, self.reference.phase, self.inputs["en"],
                           self.inputs["supply_ok"], self.inputs["bias_ok"], self.dec,
                           round(self.loop.threshold_mv, 3), seen, expected))
        del self.trace[:-TRACE_CYCLES * 3]
        return expected

    def dump_trace(self):
        self.log.error("cycle  point   phase   en sok bok dec thr_mv  dut(p c f s r d)  ref(p c f s r d)")
        for cycle, where, phase, en, supply, bias, dec, threshold, seen, expected in self.trace:
            self.log.error("%5d  %-6s  %-6s  %d  %d   %d   %d  %6.2f  %s  %s", cycle, where, phase,
                           en, supply, bias, dec, threshold, bits(seen), bits(expected))

    def check_outputs(self, where):
        seen = self.sample()
        expected = self.record(where, seen)
        self.raised |= {name for name, value in seen.items() if value == 1}
        if not self.compare:
            for name, value in seen.items():
                self.expect(value is not None, f"{name} unknown ({where})")
            return seen

        if not self.lost:
            same = all(seen[name] == expected[name] for name in CONTROLS)
            if not self.expect(same, f"controls {bits(seen)} against {bits(expected)} "
                                     f"in {self.reference.phase} ({where})"):
                self.dump_trace()
                self.log.error("reference lost: phase checks resume after the next clear")
                self.lost = True
        self.expect(seen["data"] == expected["data"],
                    f"data {seen['data']} against {expected['data']} ({where})")

        if seen["ready"] == 1 and self.seen["ready"] != 1:
            self.ready_cycles.append(self.cycle)
            self.expect(abs(self.loop.threshold_mv) <= CONVERGED_MV,
                        f"READY rose with the threshold {self.loop.threshold_mv:.2f} mV from balance")
        self.seen = seen
        return seen

    def check_rise(self):
        self.rise_data[self.cycle] = self.check_outputs("rise")["data"]

    def check_fall(self):
        self.check_outputs("fall")

    def check_input(self):
        seen = self.check_outputs("input")
        if self.compare and clear_active(self.inputs):
            self.expect(all(value == 0 for value in seen.values()),
                        f"outputs {bits(seen)} 1 ns after the clear")

    def finish(self):
        self.log.info("%d checks, %d failed", self.checks, self.failures)
        if self.failures:
            raise CheckFailures(f"failed checks: {self.failures}")


def bits(values):
    return " ".join("x" if values[name] is None else str(values[name]) for name in OUTPUTS)
