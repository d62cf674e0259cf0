# Logic bench cases around the clock model

import functools
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "scripts"), str(Path(__file__).resolve().parent)]

import cocotb  # noqa: E402
from cocotb.clock import Clock  # noqa: E402
from cocotb.triggers import ReadOnly, RisingEdge, Timer  # noqa: E402

import clock_model  # noqa: E402
from model import tank  # noqa: E402
from clock_model import UNUSED_CYCLE, ClockModel, T_REF_PS, excursion, placed  # noqa: E402

# Register addresses and fields
CONTROL, MANUAL, STATUS, CODES = 0x00, 0x04, 0x10, 0x14
ENABLE, OVERRIDE = 0x1, 0x2
LOST_BIT, DEAD_BIT = 9, 11
FINE_SEARCH_STATE, TRACK_STATE = 5, 8
# The clock model releases div8 on the reference edge, where a real release lands whole
# div8 clocks off it, so the cases of a div8 reset release it three clocks late
RELEASE_OFFSET_CYCLES = 12
COARSE_SEARCH = 4

# Bounds in reference cycles
# A search is the bias wait, the divider release, then 12 windows and a check of
# 264 cycles each. A dead divider shows in the first window's first counted cycle.
LOCK_CYCLES = 7500
HOLD_CYCLES = 400
SEARCH_CYCLES = 128 + 8 + 13 * 264
DEAD_CYCLES = 128 + 8 + 8 + 16
DROP_CYCLES = 2
# A relock after a loss is the detection and div8's resets, a fine search of six
# windows and a check, then acquisition within the watchdog's 2000 cycles.
RELOCK_CYCLES = 8 + 7 * 264 + 2000
# A window that a div8 reset interrupts starts again, with its settling cycles.
RESTART_CYCLES = 8 + 264
STOP_OFFSETS_PS = (1000, 3000, 5000, 7000)
EXCURSION_LIMIT = 0.004
RAIL_LOW_CODE, RAIL_HIGH_CODE = 5, 58
HOLD_ERROR_PS = 20.0
PCLK_PS = 20000

GAINS = clock_model.read_gains()
RESULTS = []


def report(name, passed, detail, error=False):
    """One line for each case, kept for the bench's count."""
    RESULTS.append({"case": name, "passed": bool(passed), "detail": detail, "error": error})
    print(f"case {name}: {'pass' if passed else 'MISS'}, {detail}", flush=True)
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        Path(path).write_text(json.dumps(RESULTS, indent=1))


@functools.cache
def unit_lines(coarse, fine, prop):
    """The on lines of every unit as one word, unit 0 in bit 0."""
    return sum(1 << unit for unit, on in enumerate(tank.unit_live(coarse, fine, prop)) if on)


def check_lines(dut, values):
    """Refuse bank lines that are not the decode of the codes read in the same cycle."""
    expected = unit_lines(values["coarse"], values["fine"], values["prop"])
    on_lines, off_lines = int(dut.on_units.value), int(dut.off_units.value)
    if on_lines != expected or off_lines != expected ^ ((1 << len(tank.FINE_UNITS)) - 1):
        raise AssertionError(f"bank lines on {on_lines:043b} off {off_lines:043b} are not the decode of "
                             f"coarse {values['coarse']}, fine {values['fine']}, prop {values['prop']}")


class Bench:
    """The logic, clocked by ref, with the clock model stepped around it."""

    def __init__(self, dut, model, watch_state=False):
        self.dut = dut
        self.model = model
        self.watch_state = watch_state
        self.cycle = 0
        self.history = []
        self.stop = None

    @staticmethod
    async def start(dut):
        """Start both clocks once, with ref's rising edges on whole reference periods."""
        dut.early.value = 0
        dut.div_state.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rst_n.value = 0
        dut.presetn.value = 0
        Clock(dut.ref_clk, T_REF_PS, unit="ps").start(start_high=True)
        Clock(dut.pclk, PCLK_PS, unit="ps").start(start_high=False)
        await Timer(1000, unit="ps")

    def read(self, check=True):
        dut = self.dut
        values = {"en": int(dut.en.value), "div_rst_n": int(dut.div_rst_n.value),
                  "coarse": int(dut.coarse.value), "fine": int(dut.fine.value),
                  "prop": int(dut.prop.value), "locked": int(dut.locked.value),
                  "fail": int(dut.fail.value)}
        if check:
            check_lines(dut, values)
        if self.watch_state:
            values["state"] = int(dut.sequencer.current.value)
        return values

    async def step(self):
        """One reference cycle, from 1 ns after a rising edge of ref to 1 ns after the next."""
        model = self.model
        now = self.read()
        model.set_codes(now["en"], now["div_rst_n"], now["coarse"], now["fine"], now["prop"])
        now["frequency"] = model.frequency
        now["cycle"] = self.cycle
        self.history.append(now)
        self.dut.early.value = model.decide()

        # Present div8's state to the falling edge, then to the next rising edge
        # A planned stop or load falls at its own time within the cycle, so the
        # model runs up to it, acts, and runs on.
        stop_time, stop = self.stop if self.stop else (None, None)
        self.stop = None
        elapsed = 0
        for half in range(2):
            end = (half + 1) * T_REF_PS // 2
            if stop is not None and elapsed <= stop_time < end:
                model.advance(stop_time - elapsed)
                stop()
                elapsed = stop_time
            model.advance(end - elapsed)
            elapsed = end
            self.dut.div_state.value = model.sample()
            await Timer(T_REF_PS // 2, unit="ps")

            # Read the outputs after the falling edge too, because lock may drop there
            # The lines change on rising edges only, so they are checked once a cycle.
            if half == 0:
                now["middle"] = self.read(check=False)
        self.cycle += 1
        return now

    async def run(self, cycles, until=None):
        """Step up to a count of cycles; the cycle, in halves, where until first held, or None."""
        for _ in range(cycles):
            now = await self.step()
            if until is not None and until(now):
                return now["cycle"]
            if until is not None and until(now["middle"]):
                return now["cycle"] + 0.5
        return None

    async def beside(self, coroutine):
        """Run the model while an APB access completes."""
        task = cocotb.start_soon(coroutine)
        for _ in range(200):
            if task.done():
                return task.result()
            await self.step()
        raise RuntimeError("an APB access did not end within 200 reference cycles")

    async def apb(self, address, data=None):
        """One APB access; returns (prdata, pslverr)."""
        dut = self.dut
        await RisingEdge(dut.pclk)
        await Timer(1000, unit="ps")
        dut.psel.value = 1
        dut.penable.value = 0
        dut.paddr.value = address
        dut.pwrite.value = int(data is not None)
        dut.pwdata.value = data or 0
        await RisingEdge(dut.pclk)
        await Timer(1000, unit="ps")
        dut.penable.value = 1
        for _ in range(400):
            await RisingEdge(dut.pclk)
            await ReadOnly()
            if int(dut.pready.value):
                result = int(dut.prdata.value), int(dut.pslverr.value)
                await RisingEdge(dut.pclk)
                await Timer(1000, unit="ps")
                dut.psel.value = 0
                dut.penable.value = 0
                return result
        raise RuntimeError(f"APB access to {address:#04x} gave no pready in 400 cycles")

    async def write(self, address, data):
        _, error = await self.beside(self.apb(address, data))
        if error:
            raise RuntimeError(f"APB write of {data:#x} to {address:#04x} ended in pslverr")

    async def read_register(self, address):
        value, error = await self.beside(self.apb(address))
        if error:
            raise RuntimeError(f"APB read of {address:#04x} ended in pslverr")
        return value

    async def reset(self, cycles=3):
        self.dut.rst_n.value = 0
        self.dut.presetn.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        self.dut.presetn.value = 1
        await self.run(2)
        self.history.clear()

    async def lock(self, control=ENABLE):
        """Enable the loop; the cycle count from enable to locked, or None."""
        await self.write(CONTROL, control)
        start = self.cycle
        hit = await self.run(LOCK_CYCLES, until=lambda now: now["locked"] or now["fail"])
        if hit is None or not self.history[-1]["locked"]:
            return None
        return hit - start

    async def hold(self, cycles=HOLD_CYCLES):
        """Stay in lock for some cycles: (cycles held, worst phase error in ps)."""
        worst = 0.0
        for held in range(cycles):
            now = await self.step()
            phase = self.model.phase % clock_model.CYCLES_PER_DIV
            error = min(phase, clock_model.CYCLES_PER_DIV - phase) / max(now["frequency"], 1.0) * 1e12
            worst = max(worst, error)
            if not now["locked"] or now["fail"]:
                return held, worst
        return cycles, worst


def codes(now):
    return f"coarse {now['coarse']} fine {now['fine']}"


async def guarded(name, body):
    """Run one case; a fault of the bench itself is listed and stops the bench."""
    try:
        await body()
    except Exception as error:  # noqa: BLE001
        report(name, False, f"bench error: {error!r}", error=True)
        raise


async def lock_case(dut, name, bands, seed, quiet=False, **model_options):
    """Lock from reset and hold lock; returns the bench for later steps, or None.

    A quiet lock is the start of a longer case, which reports only its failure.
    """
    bench = Bench(dut, ClockModel(bands, seed=seed, **model_options))
    await bench.reset()
    cycles = await bench.lock()
    if cycles is None:
        last = bench.history[-1]
        report(name, False, f"no lock in {LOCK_CYCLES} cycles, fail {last['fail']}, {codes(last)}")
        return None
    held, worst = await bench.hold()
    last = bench.history[-1]
    passed = held == HOLD_CYCLES and worst < HOLD_ERROR_PS
    if quiet and passed:
        return bench
    report(name, passed, f"locked in {cycles * T_REF_PS / 1e6:.1f} us at {codes(last)}, "
           f"held {held} of {HOLD_CYCLES} cycles, worst phase error {worst:.1f} ps")
    return bench


@cocotb.test()
async def lock_sweep(dut):
    """Lock from reset with the target at 16 places across the home band, at each corner's gains."""
    await Bench.start(dut)
    for corner in clock_model.CORNERS:
        for place in range(16):
            bands, band, code = placed(GAINS[corner], place)
            name = f"lock_{corner}_place{place:02d}"

            async def body():
                await lock_case(dut, name, bands, seed=100 + place)
            await guarded(name, body)


@cocotb.test()
async def out_of_range(dut):
    """A target above and below the whole range: fail without locked, within the search's bound."""
    await Bench.start(dut)
    for name, factor in (("out_of_range_high", 0.88), ("out_of_range_low", 1.15)):
        async def body():
            bench = Bench(dut, ClockModel(GAINS["typ"].scaled(factor), seed=3))
            await bench.reset()
            await bench.write(CONTROL, ENABLE)
            start = bench.cycle
            hit = await bench.run(SEARCH_CYCLES + 400, until=lambda now: now["fail"])
            ever_locked = any(now["locked"] for now in bench.history)
            last = bench.history[-1]
            passed = hit is not None and hit - start <= SEARCH_CYCLES and not ever_locked
            when = "never" if hit is None else f"after {hit - start} cycles"
            report(name, passed, f"fail {when} (bound {SEARCH_CYCLES}), locked seen {int(ever_locked)}, "
                   f"{codes(last)}")
        await guarded(name, body)


@cocotb.test()
async def dead_clocks(dut):
    """A divider and an oscillator that never run: fail and dead within the bound, never locked."""
    await Bench.start(dut)
    for name in ("dead_divider", "dead_oscillator"):
        async def body():
            model = ClockModel(GAINS["typ"], seed=5)
            if name == "dead_divider":
                model.divider_dead = True
            else:
                model.oscillator_dead = True
            bench = Bench(dut, model)
            await bench.reset()
            await bench.write(CONTROL, ENABLE)
            start = bench.cycle
            hit = await bench.run(DEAD_CYCLES + 400, until=lambda now: now["fail"])
            status = await bench.read_register(STATUS)
            ever_locked = any(now["locked"] for now in bench.history)
            dead = (status >> DEAD_BIT) & 1
            passed = hit is not None and hit - start <= DEAD_CYCLES and dead and not ever_locked
            when = "never" if hit is None else f"after {hit - start} cycles"
            report(name, passed, f"fail {when} (bound {DEAD_CYCLES}), dead flag {dead}, "
                   f"locked seen {int(ever_locked)}")
        await guarded(name, body)


@cocotb.test()
async def stop_while_locked(dut):
    """A divider and an oscillator that stop in lock, at four times within a reference cycle."""
    await Bench.start(dut)
    for kind in ("divider", "oscillator"):
        for offset in STOP_OFFSETS_PS:
            name = f"{kind}_stops_locked_{offset // 1000}ns"

            async def body():
                bands, _, _ = placed(GAINS["typ"], 8)
                bench = await lock_case(dut, name, bands, seed=7, quiet=True)
                if bench is None:
                    return
                model = bench.model
                stopped = bench.cycle
                bench.stop = (offset, model.stop_divider if kind == "divider" else model.stop_oscillator)
                hit = await bench.run(64, until=lambda now: not now["locked"])
                if hit is None:
                    report(name, False, "locked stayed high for 64 cycles after the stop")
                    return
                drop = hit - stopped - offset / T_REF_PS
                report(name, drop <= DROP_CYCLES, f"stopped {offset / 1000:.0f} ns after a rising edge of ref, "
                       f"locked fell {drop:.3f} cycles later (bound {DROP_CYCLES})")
            await guarded(name, body)


@cocotb.test()
async def frequency_jump(dut):
    """A step of oscillator frequency in lock near a band edge: relock by a fine search alone."""
    await Bench.start(dut)
    name = "frequency_jump"

    async def body():
        bands, _, _ = placed(GAINS["typ"], 8)
        bench = await lock_case(dut, name, bands, seed=11, quiet=True)
        if bench is None:
            return

        # Step the oscillator so that the fine code it needs lies past the nearer rail margin
        before = bench.history[-1]
        coarse_before = before["coarse"]
        needed = RAIL_HIGH_CODE if before["fine"] >= 32 else RAIL_LOW_CODE
        factor = (clock_model.band_frequency(bands, coarse_before, before["fine"])
                  / clock_model.band_frequency(bands, coarse_before, needed))
        bench.watch_state = True
        bench.model.scale *= factor
        start = bench.cycle
        lost = await bench.run(2000, until=lambda now: not now["locked"])
        relocked = None if lost is None else await bench.run(LOCK_CYCLES, until=lambda now: now["locked"] or now["fail"])
        after = bench.history[start - bench.history[0]["cycle"]:]
        worst = excursion([now["frequency"] for now in after if now["frequency"] > 0])
        searched = any(now.get("state") == COARSE_SEARCH for now in after)
        last = bench.history[-1]
        # Allow coarse to stay, or to step once towards the rail that the fine code needed
        toward = 1 if needed == RAIL_HIGH_CODE else -1
        moved = last["coarse"] - coarse_before
        passed = (relocked is not None and last["locked"] and not searched and moved in (0, toward)
                  and worst <= EXCURSION_LIMIT)
        relock = "never" if relocked is None else f"{(relocked - start) * T_REF_PS / 1e6:.1f} us"
        report(name, passed, f"{(factor - 1) * 100:+.3f}% step at {codes(before)}: lost after "
               f"{None if lost is None else lost - start} cycles, relocked {relock} after the step at "
               f"{codes(last)}, coarse search {int(searched)}, greatest excursion {worst * 100:.3f}% "
               f"(limit 0.4%)")
    await guarded(name, body)


@cocotb.test()
async def register_override(dut):
    """Manual codes through APB: a right pair locks on exactly those codes, a wrong band fails."""
    await Bench.start(dut)
    for name, offset in (("override_lock", 0), ("override_wrong_band", 4)):
        async def body():
            bands, band, code = placed(GAINS["typ"], 8)
            manual_coarse, manual_fine = band + offset, int(round(code))
            bench = Bench(dut, ClockModel(bands, seed=13))
            await bench.reset()
            await bench.write(MANUAL, manual_coarse | manual_fine << 8)
            readback = await bench.read_register(MANUAL)
            start = len(bench.history)
            cycles = await bench.lock(ENABLE | OVERRIDE)
            coarses = {now["coarse"] for now in bench.history[start:] if now["en"]}
            codes_word = await bench.read_register(CODES)
            last = bench.history[-1]
            pins = last["coarse"] | last["fine"] << 8 | last["prop"] << 16
            readback_ok = readback == (manual_coarse | manual_fine << 8)
            if offset == 0:
                passed = cycles is not None and readback_ok and coarses <= {manual_coarse, 32}
                result = "never locked" if cycles is None else f"locked in {cycles * T_REF_PS / 1e6:.1f} us"
            else:
                passed = cycles is None and last["fail"] and readback_ok
                result = f"fail {last['fail']}, locked seen {int(any(now['locked'] for now in bench.history))}"
            report(name, passed, f"manual coarse {manual_coarse} fine {manual_fine}, {result}, coarse driven "
                   f"{sorted(coarses)}, MANUAL read {readback:#x}, CODES read {codes_word:#x} "
                   f"against pins {pins:#x}")
        await guarded(name, body)


@cocotb.test()
async def reset_in_search(dut):
    """A reset in the middle of the coarse search returns every output to rest, then the loop locks."""
    await Bench.start(dut)
    name = "reset_in_search"

    async def body():
        bands, _, _ = placed(GAINS["typ"], 5)
        bench = Bench(dut, ClockModel(bands, seed=17))
        await bench.reset()
        await bench.write(CONTROL, ENABLE)
        await bench.run(900)
        during = bench.history[-1]
        bench.dut.rst_n.value = 0
        bench.dut.presetn.value = 0
        await bench.run(2)
        rest = bench.history[-1]
        bench.dut.rst_n.value = 1
        bench.dut.presetn.value = 1
        await bench.run(2)
        cycles = await bench.lock()
        at_rest = (rest["en"], rest["div_rst_n"], rest["locked"], rest["fail"]) == (0, 0, 0, 0)
        passed = at_rest and cycles is not None
        result = "never locked" if cycles is None else f"locked {cycles * T_REF_PS / 1e6:.1f} us after enable"
        report(name, passed, f"reset at {codes(during)}, in reset en {rest['en']} div_rst_n "
               f"{rest['div_rst_n']} locked {rest['locked']} fail {rest['fail']}, then {result}")
    await guarded(name, body)


@cocotb.test()
async def state_at_sampling_edge(dut):
    """div8's state changing at ref's edges, resolved either way at random: lock and hold it."""
    await Bench.start(dut)
    name = "div_state_at_edge"

    async def body():
        bands, _, _ = placed(GAINS["typ"], 8)
        bench = await lock_case(dut, name, bands, seed=19, quiet=True, resolve_window_ps=30.0)
        if bench is None:
            return
        held, _ = await bench.hold(2000)
        report(name, held == 2000, f"held lock {held} of 2000 more cycles with every sample within 30 ps "
               f"of a transition resolved at random")
    await guarded(name, body)


def resets(history):
    """div8 resets in a stretch of history: pulses of div_rst_n low, and the cycles they last."""
    levels = [now["div_rst_n"] for now in history]
    if any(level not in (0, 1) for level in levels):
        raise ValueError(f"div_rst_n levels other than 0 and 1 in {levels}")
    pulses = sum(1 for before, after in zip([1] + levels, levels) if before and not after)
    return pulses, levels.count(0)


@cocotb.test()
async def unused_cycle(dut):
    """div8 put into its unused cycle while locked, at four times within a reference cycle: relock alone."""
    await Bench.start(dut)
    for offset, state in zip(STOP_OFFSETS_PS, UNUSED_CYCLE[::2]):
        name = f"unused_cycle_locked_{offset // 1000}ns"

        async def body():
            bands, _, _ = placed(GAINS["typ"], 8)
            bench = await lock_case(dut, name, bands, seed=23, quiet=True, start_phase=RELEASE_OFFSET_CYCLES)
            if bench is None:
                return
            # Put div8 into its unused cycle
            model = bench.model
            loaded = bench.cycle
            start = len(bench.history)
            bench.stop = (offset, lambda: model.load_state(state))

            # Wait for the drop, then for lock without a new enable
            dropped = await bench.run(64, until=lambda now: not now["locked"])
            if dropped is None:
                report(name, False, f"locked stayed high for 64 cycles after div8 took {state:04b}")
                return
            relocked = await bench.run(LOCK_CYCLES, until=lambda now: now["locked"] or now["fail"])
            pulses, low = resets(bench.history[start:])
            last = bench.history[-1]
            drop = dropped - loaded - offset / T_REF_PS
            if relocked is None or not last["locked"]:
                report(name, False, f"div8 took {state:04b} (s3 to s0) {offset / 1000:.0f} ns after a rising edge, "
                       f"locked fell {drop:.3f} cycles later, no relock in {LOCK_CYCLES} cycles, fail {last['fail']}, "
                       f"{pulses} div8 resets")
                return
            relock = relocked - loaded
            held, worst = await bench.hold()
            passed = (drop <= DROP_CYCLES and relock <= RELOCK_CYCLES and pulses >= 1 and model.loaded is None
                      and held == HOLD_CYCLES and worst < HOLD_ERROR_PS)
            report(name, passed, f"div8 took {state:04b} (s3 to s0) {offset / 1000:.0f} ns after a rising edge, "
                   f"locked fell {drop:.3f} cycles later (bound {DROP_CYCLES}), {pulses} div8 resets of {low} cycles "
                   f"in all, relocked {relock:.0f} cycles after the load (bound {RELOCK_CYCLES}) at {codes(last)}, "
                   f"held {held} of {HOLD_CYCLES} cycles, worst phase error {worst:.1f} ps")
        await guarded(name, body)


@cocotb.test()
async def unused_cycle_in_search(dut):
    """div8 put into its unused cycle in the middle of a coarse search window: the window restarts, then lock."""
    await Bench.start(dut)
    name = "unused_cycle_in_search"

    async def body():
        bands, _, _ = placed(GAINS["typ"], 5)
        bench = Bench(dut, ClockModel(bands, seed=29, start_phase=RELEASE_OFFSET_CYCLES))
        await bench.reset()
        await bench.write(CONTROL, ENABLE)
        start = bench.cycle
        await bench.run(800)

        # Put div8 into its unused cycle in the third coarse window
        during = bench.history[-1]
        model = bench.model
        mark = len(bench.history)
        bench.stop = (3000, lambda: model.load_state(UNUSED_CYCLE[3]))
        hit = await bench.run(LOCK_CYCLES + RESTART_CYCLES, until=lambda now: now["locked"] or now["fail"])
        status = await bench.read_register(STATUS)
        pulses, low = resets(bench.history[mark:])
        last = bench.history[-1]
        bound = LOCK_CYCLES + RESTART_CYCLES
        dead = (status >> DEAD_BIT) & 1
        locked = hit is not None and last["locked"]
        passed = locked and hit - start <= bound and pulses >= 1 and not dead
        result = f"locked {hit - start:.0f} cycles after enable" if locked else "never locked"
        report(name, passed, f"div8 took {UNUSED_CYCLE[3]:04b} (s3 to s0) at {codes(during)}, {pulses} div8 resets "
               f"of {low} cycles in all, {result} (bound {bound}) at {codes(last)}, fail {last['fail']}, "
               f"dead flag {dead}")
    await guarded(name, body)


@cocotb.test()
async def unused_cycle_in_track(dut):
    """div8 put into its unused cycle in the track gear before lock: a fine search and acquisition again, then lock."""
    await Bench.start(dut)
    name = "unused_cycle_in_track"

    async def body():
        bands, _, _ = placed(GAINS["typ"], 8)
        bench = Bench(dut, ClockModel(bands, seed=41, start_phase=RELEASE_OFFSET_CYCLES), watch_state=True)
        await bench.reset()
        await bench.write(CONTROL, ENABLE)
        reached = await bench.run(LOCK_CYCLES, until=lambda now: now.get("state") == TRACK_STATE)
        if reached is None or bench.history[-1]["locked"]:
            report(name, False, f"the track gear was not reached before lock in {LOCK_CYCLES} cycles")
            return

        # Put div8 into its unused cycle
        model = bench.model
        loaded = bench.cycle
        mark = len(bench.history)
        bench.stop = (5000, lambda: model.load_state(UNUSED_CYCLE[5]))
        hit = await bench.run(RELOCK_CYCLES, until=lambda now: now["locked"] or now["fail"])
        status = await bench.read_register(STATUS)
        after = bench.history[mark:]
        pulses, low = resets(after)
        searched = any(now.get("state") == FINE_SEARCH_STATE for now in after)
        last = bench.history[-1]
        dead = (status >> DEAD_BIT) & 1
        locked = hit is not None and last["locked"]
        passed = locked and hit - loaded <= RELOCK_CYCLES and pulses >= 1 and searched and not dead
        result = f"locked {hit - loaded:.0f} cycles after the load" if locked else "never locked"
        report(name, passed, f"div8 took {UNUSED_CYCLE[5]:04b} (s3 to s0) in the track gear at {codes(after[0])}, "
               f"{pulses} div8 resets of {low} cycles in all, fine search {int(searched)}, {result} "
               f"(bound {RELOCK_CYCLES}) at {codes(last)}, fail {last['fail']}, dead flag {dead}")
    await guarded(name, body)


@cocotb.test()
async def loss_and_fine_search(dut):
    """div8 slips half a divided cycle in lock: a loss, a div8 reset and a fine search that end in lock, not in fail."""
    await Bench.start(dut)
    name = "loss_relock"

    async def body():
        bands, _, _ = placed(GAINS["typ"], 8)
        bench = await lock_case(dut, name, bands, seed=31, quiet=True, start_phase=RELEASE_OFFSET_CYCLES)
        if bench is None:
            return
        model = bench.model
        bench.watch_state = True
        slipped = bench.cycle
        start = len(bench.history)

        # Move div8 on by four counts, half a divided cycle
        def slip():
            model.load_state(clock_model.johnson_state(clock_model.johnson_count(model.ring()) + 4))
        bench.stop = (1000, slip)
        lost = await bench.run(64, until=lambda now: not now["locked"])
        if lost is None:
            report(name, False, "locked stayed high for 64 cycles after a slip of four counts")
            return
        relocked = await bench.run(LOCK_CYCLES, until=lambda now: now["locked"] or now["fail"])
        status = await bench.read_register(STATUS)
        after = bench.history[start:]
        pulses, low = resets(after)
        searched = any(now.get("state") == COARSE_SEARCH for now in after)
        last = bench.history[-1]
        lost_flag, dead = (status >> LOST_BIT) & 1, (status >> DEAD_BIT) & 1
        relock = None if relocked is None or not last["locked"] else relocked - slipped
        passed = (relock is not None and relock <= RELOCK_CYCLES and pulses >= 1 and not searched
                  and lost_flag and not dead)
        result = "never relocked" if relock is None else f"relocked {relock:.0f} cycles after the slip"
        report(name, passed, f"lost lock {lost - slipped:.1f} cycles after the slip, {pulses} div8 resets of {low} "
               f"cycles in all, {result} (bound {RELOCK_CYCLES}) at {codes(last)}, fail {last['fail']}, "
               f"coarse search {int(searched)}, lost flag {lost_flag}, dead flag {dead}")
    await guarded(name, body)


@cocotb.test()
async def stuck_state_line(dut):
    """A div8 state line stuck high, so that the ring reads off its cycle after every reset: fail and dead."""
    await Bench.start(dut)
    name = "div_line_stuck"

    async def body():
        model = ClockModel(GAINS["typ"], seed=37)
        model.stick_lines(0b0010, 0b0010)
        bench = Bench(dut, model)
        await bench.reset()
        await bench.write(CONTROL, ENABLE)
        start = bench.cycle
        mark = len(bench.history)
        hit = await bench.run(DEAD_CYCLES + 400, until=lambda now: now["fail"])
        status = await bench.read_register(STATUS)
        pulses, _ = resets(bench.history[mark:])
        ever_locked = any(now["locked"] for now in bench.history)
        dead = (status >> DEAD_BIT) & 1
        passed = hit is not None and hit - start <= DEAD_CYCLES and dead and not ever_locked
        when = "never" if hit is None else f"after {hit - start} cycles"
        report(name, passed, f"s1 held high, fail {when} (bound {DEAD_CYCLES}), {pulses} div8 resets, dead flag "
               f"{dead}, locked seen {int(ever_locked)}")
    await guarded(name, body)
