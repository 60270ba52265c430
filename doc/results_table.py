#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py  the results table from a sign-off run's values
# ------------------------------------------------------------------------------
# Reads the rows of signoff/ldo.toml and its locked limits, and the values that
# `signoff run` left in build/signoff/ldo/spec/values.csv, and prints a Markdown
# table with each row's worst figure at each corner (over samples and loads;
# for a row judged on a statistic, the worse of mean less and plus 3 sigma)
# and the netlist it was judged on. signoff's values.csv labels the rows of
# this configuration "schematic" even where a cell has its layout key; every
# bench then includes that cell's extraction, so such rows name what was
# extracted: "extracted macro" where the row's bench instantiates ldo_top (a
# deck's X line, or a command bench's cell list), its whole extraction with
# the wiring between the leaves; else the leaves that were extracted and
# those that were not (the view of each cell comes from the configuration's
# [[cell]] entries). Rows whose text ends in [model] are tagged with the model
# before the leaves (the model's fit and the transistors it is set against
# both run on the same views), those ending in [logic] "logic".
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_low")


def configuration():
    return tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())


def views(whole=False):
    """The view a bench ran on: the whole macro's extraction, or each leaf's view."""
    config = configuration()
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    if whole and "ldo_top" in drawn:
        return "extracted macro"
    leaves = [name for name in config["library"]["cells"]
              if name.startswith("ldo_") and name != "ldo_top"]
    extracted = [name.removeprefix("ldo_") for name in leaves if name in drawn]
    schematic = [name.removeprefix("ldo_") for name in leaves if name not in drawn]
    if not extracted:
        return "schematic"
    text = "extracted " + ", ".join(extracted)
    return text + ("; schematic " + ", ".join(schematic) if schematic else "")


def instantiates_top(bench):
    """Whether a bench simulates ldo_top: an X line of its deck ending in ldo_top, or its cell list."""
    if "deck" in bench:
        lines = []
        for line in (ROOT / bench["deck"]).read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
        return any(line.split()[0].upper().startswith("X") and line.split()[-1].lower() == "ldo_top"
                   for line in lines)
    return "ldo_top" in bench.get("cell", [])


def row_view(row):
    """The view of the bench that a row's figure comes from."""
    benches = {bench["name"]: bench for bench in configuration().get("bench", [])}
    bench = benches.get(row.get("figure", "").split(".")[0])
    return views(whole=bench is not None and instantiates_top(bench))


def rows():
    config = configuration()
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits["spec"] + config.get("spec", [])


def pending():
    path = ROOT / "signoff" / "pending"
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":")[2] for key in keys if key.count(":") == 2}


def values(path):
    found = {}
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            # "tt sample 3", "ff_hot istep=10m", or "tt, 3sigma of 30 samples" for a
            # row judged on a statistic (its two values: mean less and plus 3 sigma)
            where = record["where"]
            corner = where.split()[0].rstrip(",")
            found.setdefault((record["row"], corner), []).append(float(record["value"]))
            found.setdefault((record["row"], "netlist"), set()).add(record["netlist"])
            statistic = re.search(r", (\S+) of (\d+) samples", where)
            if statistic:
                found[(record["row"], corner, "statistic")] = f"{statistic[1]}, {statistic[2]}"
            continue
            found.setdefault((record["row"], "netlist"), set()).add(record["netlist"])
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    return ", ".join(parts)


def worst(row, numbers):
    return max(numbers) if "max" in row else min(numbers)


def within(row, number):
    return ("max" not in row or number <= row["max"]) and ("min" not in row or number >= row["min"])


def main(path):
    found, open_rows = values(path), pending()
    print("| row | limit | " + " | ".join(CORNERS) + " | netlist | status |")
    print("|---" * (len(CORNERS) + 4) + "|")
    for row in rows():
        cells, good = [], True
        for corner in CORNERS:
            numbers = found.get((row["name"], corner))
            if numbers:
                figure = worst(row, numbers)
                good &= within(row, figure)
                statistic = found.get((row["name"], corner, "statistic"))
                count = statistic or (str(len(numbers)) if len(numbers) > 1 else None)
                cells.append(f"{figure:.4g}" + (f" ({count})" if count else ""))
            else:
                cells.append("–")
        measured = any(cell != "–" for cell in cells)
        if not measured:
            status = "pending: not built"
        elif row.get("stretch"):
            status = "stretch, met" if good else "stretch, missed"
        elif row["name"] in open_rows:
            status = "pending" if not good else "met, still listed"
        else:
            status = "met" if good else "MISSED"
        netlist = ", ".join(sorted(found.get((row["name"], "netlist"), {"–"})))
        if netlist == "schematic":
            netlist = row_view(row)
        kind = row.get("about", "").rstrip()
        if measured and kind.endswith("[model]"):
            netlist = "model; " + row_view(row)
        elif measured and kind.endswith("[logic]"):
            netlist = "logic"
        print(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {netlist} | {status} |")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "ldo" / "spec" / "values.csv")
