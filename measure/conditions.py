"""Test conditions: the sample clock, the LO and the code records of the stimuli."""

import numpy as np

SAMPLE_RATE = 305.0e6
LO_PER_SAMPLE = 8
LO_FREQUENCY = LO_PER_SAMPLE * SAMPLE_RATE
SAMPLE_PERIOD = 1.0 / SAMPLE_RATE
FULL_SCALE = 63
LSB_AMPS = 8.0e-3 / FULL_SCALE
LOAD_OHMS = 25.0
DIFFERENTIAL_LOAD_OHMS = 50.0


class Stimulus:
    """x[n] over one record of N samples, and the input tone's bin (cycles per record)."""

    def __init__(self, name, length, tones):
        self.name = name
        self.length = length
        self.tones = tones  # (amplitude, cycles per record, phase)

    def levels(self):
        n = np.arange(self.length)
        x = np.full(self.length, 31.5)
        for amplitude, cycles, phase in self.tones:
            x += amplitude * np.sin(2 * np.pi * cycles * n / self.length + phase)
        return x

    def codes(self):
        return np.clip(np.floor(self.levels() + 0.5), 0, FULL_SCALE).astype(int)

    @property
    def input_bin(self):
        return self.tones[0][1]

    @property
    def lo_bin(self):
        return LO_PER_SAMPLE * self.length


TONE = Stimulus("tone", 32, [(31.5, 5, np.pi / 96)])
SHORT_TONE = Stimulus("short_tone", 8, [(31.5, 1, np.pi / 96)])
TWO_TONE = Stimulus("two_tone", 4096, [(15.75, 521, 0.1), (15.75, 547, 0.7)])
HIGH_TONE = Stimulus("high_tone", 32, [(31.5, 9, np.pi / 7)])
STIMULI = {stimulus.name: stimulus for stimulus in (TONE, SHORT_TONE, TWO_TONE, HIGH_TONE)}
