# Fine bank alone: its step by .ac at every coarse setting of its groups

import re

import measure
from spicerun import ROOT, figure, say, simulate_many

SCHEMATIC = ROOT / "spice" / "fine_bank.sp"
SCALE = {"p": 1e-12, "f": 1e-15}


def design_tank():
    """The tank capacitance that the bank's groups are sized against: the schematic's ctank0 and cunit."""
    text = SCHEMATIC.read_text()
    values = {}
    for name in ("ctank0", "cunit"):
        match = re.search(rf"^\.param {name}=([0-9.]+)([pf])\b", text, re.M)
        if not match:
            raise measure.MeasureError(f"{SCHEMATIC} sets no plain .param {name}")
        values[name] = float(match[1]) * SCALE[match[2]]
    return values["ctank0"], values["cunit"]


def tank(setting, ctank0, cunit):
    """Differential tank capacitance at typ with coarse bits 3 to 5 as in setting, bits 0 to 2 at their middle."""
    c3, c4, c5 = ((setting >> bit) & 1 for bit in range(3))
    return ctank0 + (3.5 + 8 * c3 + 16 * c4 + 32 * c5) * cunit


def fine_step(setup):
    ctank0, cunit = design_tank()
    jobs = []
    for setting in range(8):
        c3, c4, c5 = ((setting >> bit) & 1 for bit in range(3))
        jobs.append((f"coarse{setting}", "fine_step.sp",
                     {"c3v": c3, "c4v": c4, "c5v": c5, "ctank": tank(setting, ctank0, cunit)}))
    runs = simulate_many(setup, jobs)
    for setting in range(8):
        printed = runs[f"coarse{setting}"][1]
        for name in ("step_ppm", "step_min_ppm", "step_max_ppm", "prop_ppm"):
            if name not in printed:
                raise measure.MeasureError(f"fine_step.sp printed no {name} at coarse setting {setting}")
        say(f"coarse bits 5 to 3 = {setting >> 2 & 1}{setting >> 1 & 1}{setting & 1}: step {printed['step_ppm']:.2f} ppm, "
            f"least {printed['step_min_ppm']:.2f}, most {printed['step_max_ppm']:.2f}, prop {printed['prop_ppm']:.2f}")
        figure("step_ppm", printed["step_ppm"])
        figure("step_min_ppm", printed["step_min_ppm"])
        figure("step_max_ppm", printed["step_max_ppm"])
        figure("prop_ppm", printed["prop_ppm"])
