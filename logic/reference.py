# =============================================================================
# reference.py     Expected phases of the acquisition sequencer
# =============================================================================

OFF, SETTLE, COARSE, FINE, STEP, READY = "OFF", "SETTLE", "COARSE", "FINE", "STEP", "READY"

SETTLE_CYCLES = 8
COARSE_CYCLES = 8
COARSE_TURNS  = 2
FINE_CYCLES   = 12
EXTEND_CYCLES = 8
FINE_TURNS    = 4
STEP_CYCLES   = 4

CONTROLS = ("preset", "coarse", "fine", "step", "ready")
OUTPUTS  = CONTROLS + ("data",)


class Reference:
    """The phases, counted on the falling edge of CLK.

    EN and bias_ok each pass a two-flop synchroniser, so a phase sees them
    on the third falling edge after they rise. Reversals are counted within
    a phase: its first decision has nothing to reverse.
    """

    def __init__(self):
        self.extensions = 0
        self.retries = 0
        self.history = []
        self.clear()

    # Asynchronous clear
    def clear(self):
        if self.history and self.history[-1] != OFF:
            self.history.append(OFF)
        self.cleared = True
        self.phase = OFF
        self.enable_sync = [0, 0]
        self.bias_sync = [0, 0]
        self.cycles = 0
        self.turns = 0
        self.previous = None
        self.extended = False
        self.sampled = 0
        self.data = 0

    def release(self):
        self.cleared = False

    def enter(self, phase):
        self.phase = phase
        self.cycles = 0
        self.turns = 0
        self.previous = None
        self.extended = False
        self.history.append(phase)

    def count_reversal(self, dec):
        if self.previous is not None and dec != self.previous:
            self.turns += 1
        self.previous = dec

    # Falling edge
    def fall(self, dec, bias_ok):
        if self.cleared:
            return
        enabled = self.enable_sync[1]
        biased = self.bias_sync[1]
        self.enable_sync = [1, self.enable_sync[0]]
        self.bias_sync = [int(bias_ok), self.bias_sync[0]]
        self.sampled = int(dec)
        self.cycles += 1

        if self.phase == OFF:
            if enabled:
                self.enter(SETTLE)

        elif self.phase == SETTLE:
            if self.cycles >= SETTLE_CYCLES and biased:
                self.enter(COARSE)

        elif self.phase == COARSE:
            self.count_reversal(dec)
            if self.turns >= COARSE_TURNS or self.cycles >= COARSE_CYCLES:
                self.enter(FINE)

        elif self.phase == FINE:
            self.count_reversal(dec)
            if self.cycles == FINE_CYCLES and not self.extended:
                if self.turns >= FINE_TURNS:
                    self.enter(STEP)
                else:
                    self.extended = True
                    self.extensions += 1
            elif self.cycles == FINE_CYCLES + EXTEND_CYCLES:
                if self.turns >= FINE_TURNS:
                    self.enter(STEP)
                else:
                    self.retries += 1
                    self.enter(COARSE)

        elif self.phase == STEP:
            if self.cycles >= STEP_CYCLES:
                self.enter(READY)

    # Rising edge
    def rise(self):
        if not self.cleared:
            self.data = self.sampled

    def outputs(self):
        return {
            "preset": int(self.phase == SETTLE),
            "coarse": int(self.phase == COARSE),
            "fine":   int(self.phase == FINE),
            "step":   int(self.phase in (STEP, READY)),
            "ready":  int(self.phase == READY),
            "data":   self.data,
        }
