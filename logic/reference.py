# =============================================================================
# reference.py     Expected phases of the acquisition sequencer
# =============================================================================

from muscat.sequence import COARSE, FINE, READY, SETTLE, STEP, Sequencer

OFF = "OFF"

CONTROLS = ("preset", "coarse", "fine", "step", "ready")
OUTPUTS  = CONTROLS + ("data",)


class Reference:
    """The sequencer as seen at its pins, counted on the falling edge of CLK.

    The phase rules from SETTLE on are those of the loop model's sequencer.
    Around them stand the asynchronous clear and the two-flop synchronisers
    of EN and bias_ok, so a phase sees each on the third falling edge after
    it rises, and DATA, which takes dec at the falling edge and shows it
    from the rising edge.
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
        self.sequencer = None
        self.enable_sync = [0, 0]
        self.bias_sync = [0, 0]
        self.sampled = 0
        self.data = 0

    def release(self):
        self.cleared = False

    def enter(self, phase):
        self.phase = phase
        self.history.append(phase)

    # Falling edge
    def fall(self, dec, bias_ok):
        if self.cleared:
            return
        enabled = self.enable_sync[1]
        biased = self.bias_sync[1]
        self.enable_sync = [1, self.enable_sync[0]]
        self.bias_sync = [int(bias_ok), self.bias_sync[0]]
        self.sampled = int(dec)

        if self.phase == OFF:
            if enabled:
                self.sequencer = Sequencer()
                self.enter(SETTLE)
            return

        extensions, retries = self.sequencer.extensions, self.sequencer.retries
        phase = self.sequencer.clock(int(dec), bool(biased))
        self.extensions += self.sequencer.extensions - extensions
        self.retries += self.sequencer.retries - retries
        if phase != self.phase:
            self.enter(phase)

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
