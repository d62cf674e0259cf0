# spilc simulation runs

import concurrent.futures
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["coil", "osc_core", "coarse_bank", "fine_bank", "cml_div2", "cml_cmos_buf",
         "tspc_div2", "div8", "bbpd", "ref_buf", "cgm_bias"]
WORKERS = max(1, int(os.environ.get("SPILC_JOBS", "3")))


def say(text):
    print(f"bench: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Corner set-up

def corner_header(corner_name):
    """Models, temperature and supplies of a corner, for runs outside signoff."""
    limits = tomllib.loads((ROOT / "signoff/spilc.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if corner_name not in corners:
        raise SystemExit(f"bench: no corner named {corner_name} in the limits file")
    corner = corners[corner_name]
    return header_for(corner_name, corner), corner


def header_for(corner_name, corner):
    """The header of a corner given as a table entry: process, temp, vdd, params and the passives' sections."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
                ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
                ("cornerDIO.lib", f"dio_{process}")]
    lines = [f"* {corner_name}"] + [f".lib {models / name} {section}" for name, section in sections]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def bank_is_flat(cells):
    """Whether the fine bank in a netlist is the extractor's flat one rather than the schematic's units."""
    match = re.search(r"^\.subckt fine_bank\b(.*?)^\.ends fine_bank\b", cells, re.S | re.M | re.I)
    return bool(match) and not re.search(r"^XU0 ", match[1], re.M | re.I)


def with_cell(cells, name, netlist):
    """cells with the subcircuit name replaced by the one in netlist, such as an extracted view."""
    pattern = rf"^\.subckt {name}\b.*?^\.ends {name}\b[^\n]*\n"
    found = re.search(pattern, netlist, re.S | re.M | re.I)
    if not found or not re.search(pattern, cells, re.S | re.M | re.I):
        raise measure.MeasureError(f"no .subckt {name} to replace")
    return re.sub(pattern, lambda _: found[0], cells, count=1, flags=re.S | re.M | re.I)


def cells_netlist():
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in CELLS)


class Setup:
    """Where a bench works and what it simulates."""

    def __init__(self, corner_name=None, folder=None, corner=None):
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if header and netlist:
            self.header = Path(header).read_text()
            self.cells = Path(netlist).read_text()
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "typ")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vdda = float(os.environ["SIGNOFF_VDDA"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.process = os.environ.get("SIGNOFF_PROCESS")
        else:
            self.corner = corner_name or "typ"
            if corner is None:
                self.header, corner = corner_header(self.corner)
            else:
                self.header = header_for(self.corner, corner)
            self.cells = cells_netlist()
            if bank := os.environ.get("SPILC_BANK"):
                # Runs outside signoff may take another netlist of the fine bank, such as the
                # reduced extraction that signoff simulates: SPILC_BANK=build/extracted/fine_bank_reduced.spice
                self.cells = with_cell(self.cells, "fine_bank", Path(bank).read_text())
                say(f"the fine bank is {bank}")
            self.folder = Path(folder or ROOT / "build/bench" / self.corner)
            self.vdd = float(corner["vdd"])
            self.process = corner.get("process")
            self.vdda = float(corner["params"]["vdda"])
            self.temp = float(corner["temp"])
        self.folder.mkdir(parents=True, exist_ok=True)
        self.pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        # The extracted fine bank is one flat subcircuit: its plates are xu0_nat, not xu0.nat
        self.bank_flat = bank_is_flat(self.cells)

    def spiceinit(self):
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {path}" for path in sorted((self.pdk / "libs.tech/ngspice/osdi").glob("*.osdi"))]
        lines += [f"setcs sourcepath = ( $sourcepath {self.pdk / 'libs.ref/sg13g2_stdcell/spice'} )"]
        return "\n".join(lines) + "\n"

    def prepare(self, name, deck, params, extra=()):
        """A run folder with the corner, the cells, this run's parameters and the deck."""
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(self.spiceinit())
        (folder / "header.spice").write_text(self.header)
        (folder / "cells.spice").write_text(self.cells)
        (folder / "run.spice").write_text(run_parameters(params) + f".csparam bank_flat={int(self.bank_flat)}\n")
        shutil.copy(ROOT / "benches" / deck, folder / deck)
        for path in extra:
            shutil.copy(ROOT / path, folder / Path(path).name)
        return folder


def run_parameters(params):
    lines = ["* parameters of this run"]
    for name, value in params.items():
        if isinstance(value, str):
            lines.append(value)
        else:
            lines.append(f".param {name}={value:.12g}")
    return "\n".join(lines) + "\n"


# Measures that search for the end of an edge list and are expected to miss
SEARCHES = {"cml_chain.sp": ["tk"]}
# CPU time of every run by its folder
RUN_CPU_SECONDS = {}


def ngspice(folder, deck, reversal_limit=None):
    """Run one deck in its folder; the figures it printed, or MeasureError.

    ngspice writes its notes to stderr unbuffered while the deck's figures go to stdout,
    so the two are kept in files of their own, ngspice.log and ngspice.err: in one file a
    note can land in the middle of a figure's line. Both are read for failures.
    """
    log, errors = folder / "ngspice.log", folder / "ngspice.err"
    with open(log, "w") as stream, open(errors, "w") as error_stream:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=error_stream,
                                   stdin=subprocess.DEVNULL, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})

        # Reap the run here to keep its own CPU time, which runs side by side cannot tell apart
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    RUN_CPU_SECONDS[str(folder)] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace") + "\n" + errors.read_text(errors="replace")
    if process.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise measure.MeasureError(f"ngspice exited with {process.returncode} in {folder}:\n{tail}")
    try:
        return measure.parse_figures(text, may_fail=SEARCHES.get(deck, ()), reversal_limit=reversal_limit)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{folder}: {error}") from None


def simulate(setup, name, deck, params, extra=()):
    folder = setup.prepare(name, deck, params, extra)
    return folder, ngspice(folder, deck)


def simulate_many(setup, jobs):
    """jobs: (name, deck, params) or (name, deck, params, extra files); run side by side, one ngspice thread each."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {job[0]: pool.submit(simulate, setup, *job) for job in jobs}
        return {name: future.result() for name, future in futures.items()}


def run_cpu_seconds(folders):
    """CPU time of the runs in these folders together."""
    missing = [str(folder) for folder in folders if str(folder) not in RUN_CPU_SECONDS]
    if missing:
        raise measure.MeasureError(f"no CPU time was kept for the runs in {', '.join(missing)}")
    return sum(RUN_CPU_SECONDS[str(folder)] for folder in folders)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
