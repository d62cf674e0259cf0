#!/usr/bin/env python3
# Electrical characteristics table of the datasheet from a sign-off run

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typ", "slow", "fast"]
CONFIGURATION = ROOT / "signoff/spilc.toml"


def specification_rows(configuration=CONFIGURATION):
    """Every row of the configuration and its included limits, in their order."""
    text = tomllib.loads(configuration.read_text())
    rows = list(tomllib.loads((ROOT / text["include"]).read_text()).get("spec", [])) if "include" in text else []
    return rows + list(text.get("spec", []))


def read_values(path):
    """Values of every row by the corner where it was judged: {row: {corner: ([values], netlist)}}.

    A row judged on mismatch samples gives the mean less and plus three sigma at its corner."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise SystemExit(f"characteristics: {path} has no column {', '.join(sorted(missing))}")
        for line in reader:
            if not line["value"]:
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"characteristics: {path} holds '{line['value']}' for {line['row']}") from None
            if not math.isfinite(value):
                raise SystemExit(f"characteristics: {path} holds a non-finite value for {line['row']}")
            corner = line["where"].split(",")[0].strip()
            found = values.setdefault(line["row"], {}).setdefault(corner, ([], line["netlist"]))
            found[0].append(value)
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    return f"at least {number(low)}" if low is not None else f"at most {number(high)}"


# Benches judged on no netlist of the analog blocks
BENCH_BASIS = {"flow": "routed logic", "logic": "logic in Icarus"}


def basis(row, netlists):
    about = row.get("about", "")
    bench = row.get("figure", "").split(".")[0]
    if "model" in about.lower():
        kind = "model"
    elif bench in BENCH_BASIS:
        kind = BENCH_BASIS[bench]
    else:
        kind = ", ".join(sorted(netlists)) or "not measured"
    return kind + (", stretch" if row.get("stretch") else "")


def shown(values):
    return number(values[0]) if len(values) == 1 else f"{number(min(values))} to {number(max(values))}"


def table(rows, values):
    """list-table lines: each row's figure at every corner, the least and greatest, its limit and basis."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 8 8 8 8 8 8 12 10", ""]
    header = ["Parameter", "Unit", "typ", "slow", "fast", "Min", "Max", "Limit", "Basis"]
    lines += [f"   {'*' if index == 0 else ' '} - {name}" for index, name in enumerate(header)]
    for row in rows:
        found = values.get(row["name"], {})
        cells = [shown(found[corner][0]) if corner in found else "" for corner in CORNERS]
        others = [corner for corner in found if corner not in CORNERS]
        if not found:
            cells = ["not measured", "", ""]
        elif others and not any(cells):
            # Rows judged once, with no corner, stand in the typ column
            cells = [shown(found[others[0]][0]), "", ""]
        judged = [value for values_at, _ in found.values() for value in values_at]
        entries = [row.get("about", row["name"]), row.get("unit", "")] + cells
        entries += [number(min(judged)) if judged else "", number(max(judged)) if judged else ""]
        entries += [limit_text(row), basis(row, {netlist for _, netlist in found.values()})]
        lines += [f"   {'*' if index == 0 else ' '} - {entry}" if entry else f"   {'*' if index == 0 else ' '} -"
                  for index, entry in enumerate(entries)]
    return lines


def main():
    parser = argparse.ArgumentParser(description="the datasheet's electrical characteristics from a sign-off run")
    parser.add_argument("values", help="values.csv of a signoff run of signoff/spilc.toml")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("--run", required=True, help="name of the run in Recorded runs")
    arguments = parser.parse_args()
    print(f"characteristics: reading {arguments.values}", flush=True)
    rows = specification_rows()
    values = read_values(arguments.values)
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise SystemExit(f"characteristics: {arguments.values} holds rows that the configuration has not: "
                         f"{', '.join(unknown)}")
    lines = [f".. This file is generated by scripts/characteristics.py from the values of the {arguments.run}.",
             "   Run it again rather than editing it.", "",
             f"Every figure below comes from the {arguments.run} (Recorded runs).", ""]
    lines += table(rows, values)
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    print(f"characteristics: wrote {len(rows)} rows to {arguments.output}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
