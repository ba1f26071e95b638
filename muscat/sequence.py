# =============================================================================
# sequence.py     Phase rules of the acquisition sequencer
# =============================================================================

from dataclasses import dataclass

SETTLE, COARSE, FINE, STEP, READY = "SETTLE", "COARSE", "FINE", "STEP", "READY"


@dataclass
class Sequencer:
    """Phase register of the acquisition sequencer, from SETTLE on.

    clock() is the falling edge: it takes the decision of the cycle that
    ends there, and bias_ok as the synchroniser passes it, and returns the
    phase of the next cycle. The counters saturate as the register's do.
    """

    settle_cycles: int = 8
    coarse_cycles: int = 8
    coarse_turns: int = 2
    fine_cycles: int = 12
    extend_cycles: int = 8
    fine_turns: int = 4
    step_cycles: int = 4
    phase: str = SETTLE
    count: int = 0
    turns: int = 0
    extended: bool = False
    last_dec: int = 0
    first: bool = True
    extensions: int = 0
    retries: int = 0

    def clock(self, dec, biased=True):
        turn = int(not self.first and dec != self.last_dec)
        phase, count, turns = self.phase, min(self.count + 1, 31), self.turns
        extended, first = self.extended, False

        if self.phase == SETTLE:
            if self.count >= self.settle_cycles - 1 and biased:
                phase, count, turns, first = COARSE, 0, 0, True
        elif self.phase == COARSE:
            turns = self.turns + turn
            if turns >= self.coarse_turns or self.count >= self.coarse_cycles - 1:
                phase, count, turns, extended, first = FINE, 0, 0, False, True
        elif self.phase == FINE:
            if self.turns != 7:
                turns = self.turns + turn
            if self.count >= self.fine_cycles - 1 and not self.extended:
                if turns >= self.fine_turns:
                    phase, count = STEP, 0
                else:
                    extended, count = True, 0
                    self.extensions += 1
            elif self.count >= self.extend_cycles - 1 and self.extended:
                count = 0
                if turns >= self.fine_turns:
                    phase = STEP
                else:
                    phase, turns, first = COARSE, 0, True
                    self.retries += 1
        elif self.phase == STEP:
            if self.count >= self.step_cycles - 1:
                phase, count = READY, 0
        elif self.phase == READY:
            count = 0

        self.phase, self.count, self.turns = phase, count, turns
        self.extended, self.last_dec, self.first = extended, dec, first
        return phase
