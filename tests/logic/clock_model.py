# Oscillator, div8 and detector around the logic

import csv
import math
from pathlib import Path

import numpy as np

from model import loop

GAINS = Path(__file__).resolve().parent / "band_gains.csv"
CORNERS = ("typ", "slow", "fast")
T_REF_PS = 8000
F_TARGET = loop.F_TARGET
CYCLES_PER_STATE = 4
CYCLES_PER_DIV = 32
# div8's unused cycle in its order, s0 as bit 0
UNUSED_CYCLE = (0b0010, 0b0101, 0b1011, 0b0110, 0b1101, 0b1010, 0b0100, 0b1001)


class ModelError(Exception):
    pass


def read_gains(path=GAINS):
    """Band tables of every corner from the generated gains file."""
    rows = {corner: {} for corner in CORNERS}
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
        for row in csv.DictReader(lines):
            band = int(row["band"])
            values = [float(row["f_zero_hz"])] + [float(row[f"weight{bit}"]) for bit in range(6)]
            rows[row["corner"]][band] = values + [float(row["prop_weight"])]
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise ModelError(f"cannot read the band gains in {path}: {error}") from error
    tables = {}
    for corner, bands in rows.items():
        if sorted(bands) != list(range(64)):
            raise ModelError(f"{path} holds {len(bands)} bands for {corner}, not 64")
        table = np.array([bands[band] for band in range(64)])
        tables[corner] = loop.Bands(table[:, 0], table[:, 1:7], table[:, 7])
    return tables


def johnson_state(count):
    """div8's four flops after count 1 GHz cycles: a thermometer code that fills, then empties."""
    count %= 8
    return (1 << count) - 1 if count <= 4 else 0xF & ~((1 << (count - 4)) - 1)


def johnson_count(state):
    """Count of a Johnson state, as the logic decodes it."""
    ones = bin(state & 0xF).count("1")
    return (-ones) % 8 if state & 0x8 else ones


def johnson_next(state):
    """div8's four flops one 1 GHz cycle on: each takes the one before, and s0 the inverse of s3."""
    return (state << 1) & 0xE | (~state >> 3) & 0x1


def johnson_legal(state):
    """Whether a state lies on the Johnson cycle that counts, not on the unused one."""
    return (state & 0xF) in {johnson_state(count) for count in range(8)}


def ring_after(state, clocks):
    """div8's state a number of 1 GHz cycles after it held state."""
    for _ in range(clocks % 8):
        state = johnson_next(state)
    return state


def band_frequency(bands, coarse, code):
    """Frequency of a band at a fractional fine code, between the two codes around it."""
    low = min(int(math.floor(code)), 62)
    fraction = code - low
    return (1 - fraction) * bands.frequency(coarse, low, 0) + fraction * bands.frequency(coarse, low + 1, 0)


def home_band(bands):
    """The band whose middle fine code lies nearest the target."""
    return int(np.argmin(np.abs(bands.table[:, 32, 0] - F_TARGET)))


def placed(bands, place, places=16):
    """Bands scaled so that the target falls at one of equally spaced places across the home band."""
    band = home_band(bands)
    code = (place + 0.5) * 63 / places
    factor = F_TARGET / band_frequency(bands, band, code)
    return bands.scaled(factor), band, code


def excursion(frequencies, target=F_TARGET):
    """Greatest relative distance of a run of frequencies from the target, either side."""
    values = np.asarray(frequencies, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no frequencies to judge")
    return float(np.max(np.abs(values / target - 1.0)))


class ClockModel:
    """Phase of the oscillator as div8 counts it, stepped by half reference cycles.

    The detector compares div's rising edge, at every 32 oscillator cycles counted, with the
    rising edge of ref and decides early when div came first.
    """

    def __init__(self, bands, seed=1, detector_sigma_ps=0.4, resolve_window_ps=0.0, start_phase=0.0):
        self.bands = bands
        self.rng = np.random.default_rng(seed)
        self.detector_sigma_ps = detector_sigma_ps
        self.resolve_window_ps = resolve_window_ps
        self.start_phase = start_phase
        self.phase = 0.0
        self.released = False
        self.frequency = 0.0
        self.scale = 1.0
        self.oscillator_dead = False
        self.divider_dead = False
        self.stuck_state = 0b0011
        self.stuck_mask = 0
        self.stuck_lines = 0
        self.loaded = None
        self.early = 0

    def set_codes(self, enable, div_rst_n, coarse, fine, prop):
        """Codes and controls that the logic drives from this rising edge on."""
        running = enable and not self.oscillator_dead
        self.frequency = self.bands.frequency(coarse, fine, prop) * self.scale if running else 0.0
        if not div_rst_n:
            self.released = False
            self.phase = 0.0
            self.loaded = None
        elif not self.released:
            self.released = True
            self.phase = self.start_phase

    def decide(self):
        """The detector's decision on the rising edge just passed.

        Off the Johnson cycle div rises three times a reference cycle, so the decision goes
        by div's level at the edge. div rises here at count 0, where s3 falls.
        """
        if self.frequency > 0 and self.released and not self.divider_dead and self.loaded is not None:
            self.early = int(not (self.ring() & 0x8))
        elif self.frequency > 0 and self.released and not self.divider_dead:
            error_cycles = (self.phase + CYCLES_PER_DIV / 2) % CYCLES_PER_DIV - CYCLES_PER_DIV / 2
            error_ps = error_cycles / self.frequency * 1e12 + self.rng.normal(0.0, self.detector_sigma_ps)
            self.early = int(error_ps > 0)
        return self.early

    def stop_divider(self):
        """Freeze div8 in the state that it holds now."""
        self.stuck_state = self.sample()
        self.divider_dead = True

    def load_state(self, state):
        """Put div8's flops in a state, from which the ring counts on until div_rst_n clears it.

        A legal state moves the phase to its count. A state of the unused cycle takes the
        ring onto that cycle, which the phase then only times.
        """
        if not self.released:
            raise ModelError("div8 is held in reset, so no state can be loaded")
        count = math.floor(self.phase / CYCLES_PER_STATE)
        if johnson_legal(state):
            self.phase += CYCLES_PER_STATE * ((johnson_count(state) - count) % 8)
            self.loaded = None
        else:
            self.loaded = (state & 0xF, count)

    def stick_lines(self, mask, value):
        """Hold the state lines in mask at their bits in value, whatever the flops hold."""
        self.stuck_mask = mask & 0xF
        self.stuck_lines = value & mask & 0xF

    def stop_oscillator(self):
        self.oscillator_dead = True
        self.frequency = 0.0

    def advance(self, time_ps):
        if self.released and not self.divider_dead:
            self.phase += self.frequency * time_ps * 1e-12

    def ring(self, count=None):
        """div8's flops at a count of 1 GHz cycles, the present one by default."""
        if count is None:
            count = math.floor(self.phase / CYCLES_PER_STATE)
        if self.loaded is not None:
            state, loaded_at = self.loaded
            return ring_after(state, count - loaded_at)
        return johnson_state(count)

    def sample(self):
        """div8's state as a synchroniser's first flop resolves it at this edge."""
        if self.divider_dead:
            state = self.stuck_state
        elif not self.released:
            state = 0
        else:
            position = self.phase / CYCLES_PER_STATE
            count = math.floor(position)
            nearest = round(position)
            if self.resolve_window_ps > 0 and self.frequency > 0:
                distance_ps = abs(position - nearest) * CYCLES_PER_STATE / self.frequency * 1e12
                if distance_ps < self.resolve_window_ps:
                    count = nearest - int(self.rng.integers(0, 2))
            state = self.ring(count)
        return state & ~self.stuck_mask | self.stuck_lines
