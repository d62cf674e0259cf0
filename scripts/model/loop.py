# Bang-bang loop stepped at the reference rate

import contextlib
import math
from dataclasses import dataclass, field

import numpy as np

import measure

F_REF = 125e6
T_REF = 1.0 / F_REF
RATIO = 32
F_TARGET = RATIO * F_REF


# Reference clock

@dataclass(frozen=True)
class Reference:
    """The reference clock that the benches and the model run at, F_REF unless a bench sets another."""
    frequency: float = F_REF

    def __post_init__(self):
        if not (math.isfinite(self.frequency) and self.frequency > 0):
            raise measure.MeasureError(f"a reference of {self.frequency} Hz is not a finite positive frequency")

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def target(self):
        return RATIO * self.frequency


# The benches read the reference at call time, so set it only through reference_at
REFERENCES = [Reference()]


def reference():
    return REFERENCES[-1]


@contextlib.contextmanager
def reference_at(frequency):
    """Run the benches and the model within the block at another reference frequency (Hz)."""
    REFERENCES.append(Reference(float(frequency)))
    try:
        yield REFERENCES[-1]
    finally:
        REFERENCES.pop()

# bb_filter, integral in 1/256 code
INTEGRAL_MAXIMUM = 63 * 256
STEP = {"acquire": 32, "pull_in": 8, "track": 4}
KICK = {"acquire": 8, "pull_in": 1}
CHANGES_PER_GEAR = 16

# lock_detect
LOCK_WINDOW = 256
LOCK_CYCLES = 256
LONGEST_RUN = 16

# Sequencer and band search
# Start-up, settling before each window and divider alignment are estimates of the sequencer.
START_CYCLES = 16
SEARCH_FINE = 12
SEARCH_WINDOW = 256
SEARCH_SETTLE = 2
STATES_PER_CYCLE = 8
COUNT_TARGET = SEARCH_WINDOW * STATES_PER_CYCLE
COUNT_TOLERANCE = 2
ALIGN_CYCLES = 4
WATCHDOG_CYCLES = 2000
SEARCH_TRIES = 2


# Bit-true filter

@dataclass
class Filter:
    integral: int = 8192
    sigma_delta: int = 0
    fine: int = 32
    prop: int = 0

    def clock(self, decision, gear):
        """One rising edge of ref; decision 1 (early) raises the code."""

        # Step and clamp the integral
        step = STEP[gear]
        total = self.integral + step if decision else self.integral - step
        integral = min(max(total, 0), INTEGRAL_MAXIMUM)

        # Add the sigma-delta carry of the fraction
        code, fraction = integral >> 8, integral & 0xFF
        accumulated = self.sigma_delta + fraction
        carry = accumulated >> 8

        # Form the fine code
        if gear == "track":
            fine = code + carry
        else:
            kicked = code + carry + (KICK[gear] if decision else -KICK[gear])
            fine = min(max(kicked, 0), 63)

        self.integral = integral
        self.sigma_delta = accumulated & 0xFF
        self.fine = fine
        self.prop = int(gear == "track" and decision)


@dataclass
class Gears:
    """Gear shifts of the sequencer: 16 sign changes end acquire, 16 more end pull-in."""
    pull_in: int = 0
    track: int = 0
    changes: int = 0

    @property
    def name(self):
        return "track" if self.track else "pull_in" if self.pull_in else "acquire"

    def clock(self, changed):
        if not self.track and changed:
            if self.changes == CHANGES_PER_GEAR - 1:
                self.pull_in, self.track = 1 - self.pull_in, self.pull_in
            self.changes = (self.changes + 1) % CHANGES_PER_GEAR


@dataclass
class LockDetector:
    """lock_detect without its divider checks: within one code for 256 cycles, a sign change in every 16."""
    locked: int = 0
    stable: int = 0
    anchor: int = 8192
    run_length: int = 0
    rail_count: int = 0

    def clock(self, enable, changed, integral):
        drift = integral - self.anchor
        in_window = -LOCK_WINDOW <= drift <= LOCK_WINDOW
        long_run = not changed and self.run_length == LONGEST_RUN - 2
        railed = integral in (0, INTEGRAL_MAXIMUM)
        rail_stuck = railed and self.rail_count == 15

        # Count equal decisions and railed cycles
        self.run_length = 0 if changed else min(self.run_length + 1, 15)
        self.rail_count = 0 if not railed else min(self.rail_count + 1, 15)

        # Declare and drop lock
        if not enable:
            self.locked, self.stable, self.anchor = 0, 0, integral
        elif self.locked:
            if rail_stuck:
                self.locked, self.stable, self.anchor = 0, 0, integral
        elif not in_window or long_run:
            self.stable, self.anchor = 0, integral
        elif self.stable == LOCK_CYCLES - 1:
            self.locked = 1
        else:
            self.stable += 1


# spilc_cosim's parameters, and those whose default is taken from another
PRESET_DEFAULTS = {"PRESET_COARSE": 32, "PRESET_INTEGRAL": 8192, "PRESET_SIGMA_DELTA": 0, "PRESET_PROP": 0,
                   "PRESET_PULL_IN": 0, "PRESET_TRACK": 0, "PRESET_ACQUIRE_CHANGES": 0, "PRESET_LOCKED": 0,
                   "PRESET_STABLE_COUNT": 0, "PRESET_RUN_LENGTH": 0, "PRESET_RAIL_COUNT": 0,
                   "PRESET_DIV_SAMPLED": 0, "PRESET_EARLY": 0}
PRESET_FOLLOWERS = {"PRESET_FINE": "PRESET_INTEGRAL", "PRESET_ANCHOR": "PRESET_INTEGRAL",
                    "PRESET_DIV_AT_LOCK": "PRESET_DIV_SAMPLED", "PRESET_PREVIOUS": "PRESET_EARLY"}


@dataclass
class Logic:
    """Capture, filter, gears and lock detection as clocked by ref."""
    filter: Filter = field(default_factory=Filter)
    gears: Gears = field(default_factory=Gears)
    lock: LockDetector = field(default_factory=LockDetector)
    decision: int = 0
    previous: int = 0

    @classmethod
    def acquiring(cls, fine):
        return cls(filter=Filter(integral=fine * 256, fine=fine), lock=LockDetector(anchor=fine * 256))

    @classmethod
    def preset(cls, presets):
        """The state that spilc_cosim's PRESET_ parameters give at reset."""
        unknown = set(presets) - set(PRESET_DEFAULTS) - set(PRESET_FOLLOWERS)
        if unknown:
            raise measure.MeasureError(f"presets the logic does not have: {sorted(unknown)}")
        value = PRESET_DEFAULTS | {name: int(number) for name, number in presets.items()}
        for name, source in PRESET_FOLLOWERS.items():
            value.setdefault(name, value[source] >> 8 if name == "PRESET_FINE" else value[source])
        return cls(filter=Filter(integral=value["PRESET_INTEGRAL"], sigma_delta=value["PRESET_SIGMA_DELTA"],
                                 fine=value["PRESET_FINE"], prop=value["PRESET_PROP"]),
                   gears=Gears(pull_in=value["PRESET_PULL_IN"], track=value["PRESET_TRACK"],
                               changes=value["PRESET_ACQUIRE_CHANGES"]),
                   lock=LockDetector(locked=value["PRESET_LOCKED"], stable=value["PRESET_STABLE_COUNT"],
                                     anchor=value["PRESET_ANCHOR"], run_length=value["PRESET_RUN_LENGTH"],
                                     rail_count=value["PRESET_RAIL_COUNT"]),
                   decision=value["PRESET_EARLY"], previous=value["PRESET_PREVIOUS"])

    def rising_edge(self):
        """Act on the decision captured at the last falling edge."""
        changed = self.decision != self.previous
        self.lock.clock(self.gears.track, changed, self.filter.integral)
        self.filter.clock(self.decision, self.gears.name)
        self.gears.clock(changed)
        self.previous = self.decision

    def falling_edge(self, early):
        self.decision = int(early)


# Oscillator

@dataclass(frozen=True)
class CodeChange:
    """Delays (s) from a code change at the reference edge until the bank's capacitance acts.

    delay_in: until a unit switched in acts (the frequency falls); delay_out: until a
    unit switched out acts (it rises). From code set A to B (fine bits and prop) the
    oscillator runs at A until the shorter delay, then at A and B's common units
    (delay_out first) or at all units of either (delay_in first), and at B after the
    longer one. A change and its return therefore move the phase by
    (delay_in - delay_out) times the weight of every unit that changed.
    """
    delay_in: float = 0.0
    delay_out: float = 0.0

    def __post_init__(self):
        for name in ("delay_in", "delay_out"):
            value = getattr(self, name)
            if not (math.isfinite(value) and 0.0 <= value < reference().period / 2):
                raise measure.MeasureError(f"{name} {value * 1e12:.1f} ps is not from 0 to half a reference period")

    def segments(self, before, after):
        """Codes (fine, prop) in force from the change on: [(codes, end in s)], the last without an end."""
        if before == after or self.delay_in == self.delay_out:
            return [(before, min(self.delay_in, self.delay_out)), (after, None)]
        if self.delay_out < self.delay_in:
            middle = (before[0] & after[0], before[1] & after[1])
        else:
            middle = (before[0] | after[0], before[1] | after[1])
        return [(before, min(self.delay_in, self.delay_out)), (middle, max(self.delay_in, self.delay_out)),
                (after, None)]


def divided_period(table, code_change, before, after):
    """Time from a code change (before to after, each (fine, prop)) to RATIO oscillator cycles after it.

    The delays are under half a reference period, so the divided edge always comes at the new codes.
    """
    if code_change.delay_in == 0.0 and code_change.delay_out == 0.0:
        return RATIO / table[after]
    start, cycles = 0.0, 0.0
    for codes, end in code_change.segments(before, after)[:-1]:
        cycles += table[codes] * (end - start)
        start = end
    return start + (RATIO - cycles) / table[after]


@dataclass
class Bands:
    """Frequency of every band at fine 0, and each band's capacitance weights of the fine bits and prop.

    table[coarse, fine, prop] is the frequency of any set of live fine bits and prop,
    for example the common or joint units of two codes (fine_a & fine_b, prop_a & prop_b).
    """
    f_zero: np.ndarray
    fine_weights: np.ndarray
    prop_weight: np.ndarray
    code_change: CodeChange = field(default_factory=CodeChange)

    def __post_init__(self):
        self.f_zero = np.asarray(self.f_zero, dtype=float)
        self.fine_weights = np.asarray(self.fine_weights, dtype=float)
        self.prop_weight = np.asarray(self.prop_weight, dtype=float)
        bands = self.f_zero.size
        if self.fine_weights.shape != (bands, 6) or self.prop_weight.shape != (bands,):
            raise measure.MeasureError(f"band table shapes differ: {self.f_zero.shape}, "
                                       f"{self.fine_weights.shape}, {self.prop_weight.shape}")
        if not (np.all(np.isfinite(self.f_zero)) and np.all(self.f_zero > 0)):
            raise measure.MeasureError("band frequencies must be finite and positive")
        if not (np.all(np.isfinite(self.fine_weights)) and np.all(self.fine_weights > 0)
                and np.all(np.isfinite(self.prop_weight)) and np.all(self.prop_weight > 0)):
            raise measure.MeasureError("fine and prop weights must be finite and positive")
        self.bits = (np.arange(64)[:, None] >> np.arange(6)[None, :]) & 1
        self.table = self.f_zero[:, None, None] / np.sqrt(
            1.0 + (self.bits @ self.fine_weights.T).T[:, :, None] + self.prop_weight[:, None, None] * np.arange(2))

    def frequency(self, coarse, fine, prop):
        return self.table[coarse, fine, prop]

    def scaled(self, factor):
        return Bands(self.f_zero * factor, self.fine_weights, self.prop_weight, self.code_change)

    def relative_gain(self, coarse, fine=32):
        """Relative frequency step of one fine code and of prop, in the band and near the code given."""
        f = self.table[coarse]
        return (f[fine - 1, 0] / f[fine, 0] - 1.0), (f[fine, 0] / f[fine, 1] - 1.0)


@dataclass
class LinearBand:
    """One band whose frequency is a straight line in code, as the loop bench fits it; prop adds prop_codes.

    The line holds for any set of live fine bits and prop, read as its fine code and prop bit.
    """
    band: int
    code: float
    frequency: float
    slope: float
    prop_codes: float
    code_change: CodeChange = field(default_factory=CodeChange)

    def __post_init__(self):
        codes = np.arange(64)[:, None] + self.prop_codes * np.arange(2)[None, :]
        frequencies = self.frequency + self.slope * (codes - self.code)
        if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
            raise measure.MeasureError(f"the fit of band {self.band} gives no finite positive frequency at every code")
        self.table = {self.band: frequencies}

    @classmethod
    def from_fit(cls, fit, code_change=None):
        return cls(int(fit["band"]), float(fit["code"]), float(fit["frequency"]), float(fit["slope"]),
                   float(fit["prop_codes"]), code_change or CodeChange())


# Band search

def window_count(bands, codes, phase):
    """div8 states counted in one search window, and the oscillator phase (cycles) after it."""
    cycles = SEARCH_WINDOW * reference().period * bands.frequency(*codes)
    quarter = phase / 4.0
    return int(math.floor(quarter + cycles / 4.0) - math.floor(quarter)), phase + cycles


def band_search(bands, phase=0.0):
    """Binary search of coarse at fine 12, then of fine; keep a bit while the count is not below target."""
    period = reference().period
    cycles = 0
    coarse, fine = 0, SEARCH_FINE
    for bit in reversed(range(6)):
        trial = coarse | (1 << bit)
        phase += SEARCH_SETTLE * period * bands.frequency(trial, fine, 0)
        count, phase = window_count(bands, (trial, fine, 0), phase)
        cycles += SEARCH_SETTLE + SEARCH_WINDOW
        if count >= COUNT_TARGET:
            coarse = trial
    fine = 0
    for bit in reversed(range(6)):
        trial = fine | (1 << bit)
        phase += SEARCH_SETTLE * period * bands.frequency(coarse, trial, 0)
        count, phase = window_count(bands, (coarse, trial, 0), phase)
        cycles += SEARCH_SETTLE + SEARCH_WINDOW
        if count >= COUNT_TARGET:
            fine = trial

    # Judge the final codes' count
    final = SEARCH_WINDOW * period * bands.frequency(coarse, fine, 0) / 4.0
    failed = abs(final - COUNT_TARGET) > COUNT_TOLERANCE
    return {"coarse": coarse, "fine": fine, "cycles": cycles, "count_error": final - COUNT_TARGET,
            "failed": failed}


# Closed loop

@dataclass
class Noise:
    """Per-cycle noise sequences in seconds: reference and oscillator time errors, detector noise."""
    reference: np.ndarray = None
    oscillator: np.ndarray = None
    detector_sigma: float = 0.0
    detector_offset: float = 0.0
    seed: int = 1


def track_loop(bands, coarse, logic, error, cycles, noise=None, record=True, previous=None, decisions=None):
    """Step the loop for a number of reference cycles from a phase error (s, div late positive).

    Each divided period starts at the reference edge that changed the code, and runs
    through the bands' code_change delays. previous: codes (fine, prop) in force before
    the first cycle, when its edge changed them; the logic's own codes by default.
    decisions: the logic takes these (1 early) in its first cycles in place of the
    model's own detector, which still reads the model's phase in own_decisions.
    Returns per cycle the phase error at the detector, the div time error, the decision, and the
    codes, integral, lock flag and gear in force while that cycle's divided period runs.
    """
    t_ref = reference().period
    noise = noise or Noise()
    rng = np.random.default_rng(noise.seed)
    detector = rng.normal(0.0, noise.detector_sigma, cycles) if noise.detector_sigma > 0 else np.zeros(cycles)
    ref_errors = noise.reference if noise.reference is not None else np.zeros(cycles + 1)
    oscillator = noise.oscillator if noise.oscillator is not None else np.zeros(cycles + 1)
    if ref_errors.size < cycles + 1 or oscillator.size < cycles + 1:
        raise measure.MeasureError(f"noise sequences hold fewer than {cycles + 1} cycles")
    table = bands.table[coarse]
    code_change = bands.code_change
    before = previous if previous is not None else (logic.filter.fine, logic.filter.prop)

    errors = np.empty(cycles)
    output = np.empty(cycles)
    forced = [] if decisions is None else [int(decision) for decision in decisions]
    if any(decision not in (0, 1) for decision in forced):
        raise measure.MeasureError(f"decisions must be 0 or 1: {forced}")
    taken = np.empty(cycles, dtype=int)
    own = np.empty(cycles, dtype=int)
    codes = np.empty(cycles)
    integrals = np.empty(cycles)
    locked = np.empty(cycles, dtype=int)
    gears = np.empty(cycles, dtype=int)
    div_time = error
    for k in range(cycles):

        # Keep the codes that this cycle's divided period runs on
        fine, prop = logic.filter.fine, logic.filter.prop
        codes[k] = fine + prop * 0.25
        integrals[k] = logic.filter.integral / 256
        locked[k] = logic.lock.locked
        gears[k] = logic.gears.track * 2 + logic.gears.pull_in

        # Decide on this cycle's edges, act at the next rising edge
        measured = div_time - ref_errors[k] + noise.detector_offset + detector[k]
        errors[k] = measured
        output[k] = div_time
        own[k] = int(measured < 0.0)
        logic.falling_edge(forced[k] if k < len(forced) else own[k])
        taken[k] = logic.decision
        logic.rising_edge()

        # Run the divided period to the next edge, from the change to this cycle's codes
        period = divided_period(table, code_change, before, (fine, prop))
        div_time += period - t_ref + oscillator[k + 1] - oscillator[k]
        before = (fine, prop)
    return {"errors": errors, "output": output, "decisions": taken, "own_decisions": own, "codes": codes,
            "integrals": integrals, "locked": locked, "gears": gears}


def lock_from_reset(bands, align_error, detector_sigma=0.0, seed=1):
    """Cycles from reset to locked: start-up, band search, alignment, acquisition and detection."""
    cycles = START_CYCLES
    for attempt in range(SEARCH_TRIES):
        search = band_search(bands)
        cycles += search["cycles"]
        if search["failed"]:
            return {"locked": False, "cycles": cycles, "search": search, "reason": "count"}
        cycles += ALIGN_CYCLES
        logic = Logic.acquiring(search["fine"])
        run = track_loop(bands, search["coarse"], logic, align_error, WATCHDOG_CYCLES,
                         Noise(detector_sigma=detector_sigma, seed=seed + attempt))
        hits = np.nonzero(run["locked"])[0]
        if hits.size:
            return {"locked": True, "cycles": cycles + int(hits[0]) + 1, "search": search, "run": run}
        cycles += WATCHDOG_CYCLES
    return {"locked": False, "cycles": cycles, "search": search, "reason": "watchdog", "run": run}


def phase_step(bands, coarse, logic, error, step, step_after, cycles):
    """The loop's answer to a reference edge that moves by step (s, later positive) after step_after cycles."""
    reference = np.where(np.arange(cycles + 1) >= step_after, step, 0.0)
    return track_loop(bands, coarse, logic, error, cycles, Noise(reference=reference))
