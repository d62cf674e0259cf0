# spilc reference deck

import measure
from spicerun import cpu_seconds, figure, say, simulate

DECK = "reference.sp"
LENGTH_NS = 50.0

# Readings of the fixed deck at typ; another reading means that the deck, the kit
# or ngspice has changed, and its time no longer compares with earlier ones
EXPECTED = {"reference_f_ghz": (4.0948, 0.01), "reference_amp_pp_v": (1.7055, 0.05)}


def check_run(printed):
    """The deck's figures, or MeasureError when it stopped short or the oscillator did not run."""
    missing = [name for name in ["reference_ns", *EXPECTED] if name not in printed]
    if missing:
        raise measure.MeasureError(f"the reference deck printed no {', '.join(missing)}")
    if abs(printed["reference_ns"] - LENGTH_NS) > 1e-3:
        raise measure.MeasureError(f"the reference deck stopped at {printed['reference_ns']:.4f} ns, "
                                   f"not at {LENGTH_NS:.0f} ns")
    for name, (expected, tolerance) in EXPECTED.items():
        if abs(printed[name] / expected - 1.0) > tolerance:
            raise measure.MeasureError(f"the reference deck read {name} = {printed[name]:.6g}, not "
                                       f"{expected:g} within {tolerance:.0%}")
    return printed


def reference(setup):
    if setup.corner != "typ":
        raise measure.MeasureError(f"the reference deck runs at typ only, not at {setup.corner}")

    # Run the deck alone, one ngspice thread
    say(f"{DECK}: {LENGTH_NS:.0f} ns of the oscillator without the fine bank, coarse 32")
    before = cpu_seconds()
    _, printed = simulate(setup, "reference", DECK, {})
    cpu = cpu_seconds() - before

    # Check that it ran its whole length
    check_run(printed)
    say(f"ran {printed['reference_ns']:.1f} ns at {printed['reference_f_ghz']:.4f} GHz, "
        f"{printed['reference_amp_pp_v']:.3f} V pp, in {cpu:.1f} CPU-s")
    figure("reference_ns", printed["reference_ns"])
    figure("reference_f_ghz", printed["reference_f_ghz"])
    figure("reference_amp_pp_v", printed["reference_amp_pp_v"])
    figure("reference_cpu_s", cpu)
    figure("reference_cpu_s_per_ns", cpu / printed["reference_ns"])
