# spilc detector bench

from spicerun import figure, say, simulate

SPAN_PS = 20
HALVINGS = 10


def detector(setup):
    say(f"detector offset by bisection over +-{SPAN_PS} ps, {HALVINGS} halvings")
    _, printed = simulate(setup, "detector", "detector.sp", {"span_ps": SPAN_PS, "halvings": HALVINGS})
    for name in ("offset_ps", "offset_resolution_ps", "t_early_ps", "kickback_div_mv"):
        figure(name, printed[name])
