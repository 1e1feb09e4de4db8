# Writes the datasheet's table of specification rows and its supply table (between their markers in doc/datasheet.md),
# and the README's short table of the specification's rows, from a signoff run of signoff/itaso.toml
# (run: python3 doc/plots/datasheet_table.py RUN RUN_NAME).
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DATASHEET = os.path.join(ROOT, "doc/datasheet.md")
README = os.path.join(ROOT, "README.md")
PENDING = os.path.join(ROOT, "signoff/pending")
RESULTS_BEGIN = "<!-- results: written by doc/plots/datasheet_table.py -->"
RESULTS_END = "<!-- end of results -->"
CONFIGS = [os.path.join(ROOT, "signoff/itaso.limits.toml"), os.path.join(ROOT, "signoff/itaso.toml")]
CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- table: written by doc/plots/datasheet_table.py -->"
END = "<!-- end of table -->"
POWER_BEGIN = "<!-- supply: written by doc/plots/datasheet_table.py -->"
POWER_END = "<!-- end of supply -->"

# what each bench simulates
SOURCE = {
    "adc": "whole circuit, extracted slice",
    "lookahead": "whole circuit, extracted slice",
    "offset": "extracted slice",
    "topplate": "extracted slice",
    "release": "extracted slice",
    "drift": "extracted slice",
    "cap_ratio": "extracted slice",
    "azloop": "schematic stage, extracted slice's operating point",
    "switches": "schematic",
    "ladder": "schematic",
    "timing": "schematic",
    "latch_hold": "schematic",
    "model": "model, block runs on the extracted slice",
    "logic": "logic bench (Icarus)",
    "flow": "OpenROAD flow",
}


# rows whose source is not their bench's alone
ROW_SOURCE = {"agree": "model against the whole circuit, extracted slice"}


def rows():
    found = []
    for path in CONFIGS:
        with open(path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def values(run):
    """{row: {corner: [values]}} from the run's values.csv; samples go to their corner."""
    found = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for line in csv.DictReader(handle):
            if not line["value"]:
                continue
            corner = line["where"].split()[0]
            found.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
    if not found:
        sys.exit("no values in %s" % run)
    return found


def margin(value, row):
    """Distance to the nearer limit, negative when missed."""
    gaps = []
    if "max" in row:
        gaps.append(row["max"] - value)
    if "min" in row:
        gaps.append(value - row["min"])
    return min(gaps)


def limit_text(row):
    if "min" in row and "max" in row:
        return "%g to %g" % (row["min"], row["max"])
    return (">= %g" % row["min"]) if "min" in row else ("<= %g" % row["max"])


def cell(samples, row):
    if not samples:
        return "", math.inf
    worst = min(samples, key=lambda value: margin(value, row))
    text = "%.4g" % worst
    if len(samples) > 1:
        text = "%.4g to %.4g (%d seeds)" % (min(samples), max(samples), len(samples))
    return text, margin(worst, row)


def table(run, run_name):
    measured = values(run)
    lines = ["| row | limit | unit | tt | ss_cold | ff_hot | least margin | met | source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows():
        by_corner = measured.get(row["name"], {})
        cells, margins = [], []
        for corner in CORNERS:
            text, gap = cell(by_corner.get(corner, []), row)
            cells.append(text)
            margins.append(gap)
        least = min(margins)
        if least == math.inf:
            status, least_text = "not measured", ""
        else:
            status = "yes" if least >= 0 else "no"
            least_text = "%.3g" % least
        if row.get("stretch"):
            status += " (stretch)"
        bench = row["figure"].split(".")[0]
        lines.append("| %s (%s) | %s | %s | %s | %s | %s |" % (
            row["about"], row["name"], limit_text(row), row.get("unit", ""), " | ".join(cells),
            least_text, status + " | " + ROW_SOURCE.get(row["name"], SOURCE.get(bench, bench)) + ", bench " + bench))
    lines.append("")
    lines.append("Figures from %s. Sampled rows give their range over the seeds; the margin is the"
                 " least distance to the limit, negative where it is missed. The logic and flow rows"
                 " have no process corner and stand in the tt column." % run_name)
    return "\n".join(lines)


# what each bench's figures come from, in the three words the README's table uses
KIND = {"adc": "extracted slice", "lookahead": "extracted slice", "offset": "extracted slice",
        "topplate": "extracted slice", "release": "extracted slice", "drift": "extracted slice",
        "cap_ratio": "extracted slice",
        "azloop": "extracted slice", "switches": "schematic", "ladder": "schematic", "timing": "schematic",
        "latch_hold": "schematic", "model": "model", "logic": "logic bench", "flow": "logic flow"}


def pending_rows():
    """Names of the rows that signoff/pending lists (keys NAME:spec:ROW)."""
    listed = set()
    with open(PENDING) as handle:
        for line in handle:
            key = line.split("#")[0].split()
            if key and key[0].count(":") == 2 and key[0].split(":")[1] == "spec":
                listed.add(key[0].split(":")[2])
    return listed


def readme_table(run, run_name):
    """The specification's own rows: limit, worst figure over the corners and where, met or
    listed, and what the figure comes from."""
    with open(CONFIGS[0], "rb") as handle:
        specification = tomllib.load(handle).get("spec", [])
    measured = values(run)
    listed = pending_rows()
    lines = ["| row | limit | worst over the corners | state | from |", "|---|---|---|---|---|"]
    for row in specification:
        by_corner = measured.get(row["name"], {})
        worst = None
        for corner in CORNERS:
            for value in by_corner.get(corner, []):
                if worst is None or margin(value, row) < margin(worst[0], row):
                    worst = (value, corner)
        if worst is None:
            figure, state = "not measured", "listed" if row["name"] in listed else "not measured"
        else:
            unit = (" " + row["unit"]) if row.get("unit") else ""
            corner = "" if row.get("corners") == ["tt"] else " (%s)" % worst[1]
            figure = "%.4g%s%s" % (worst[0], unit, corner)
            met = margin(worst[0], row) >= 0
            state = "met" if met else ("missed (stretch goal)" if row.get("stretch") else
                                       "listed" if row["name"] in listed else "missed")
        bench = row["figure"].split(".")[0]
        kind = "model against extracted slice" if row["name"] == "agree" else KIND.get(bench, bench)
        lines.append("| %s | %s | %s | %s | %s |" % (row["name"], limit_text(row) + ((" " + row["unit"]) if row.get("unit") else ""),
                                                    figure, state, kind))
    lines += ["", "From %s; the datasheet (`doc/datasheet.md`) has every row at every corner." % run_name]
    return "\n".join(lines)


def adc_figures(run, corner):
    path = os.path.join(run, "spec", "adc", corner, "command.log")
    found = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split(" = ")
            if len(parts) == 2:
                try:
                    found[parts[0].strip()] = float(parts[1])
                except ValueError:
                    continue
    for name in ("power_uw", "track_ua", "vref_uw"):
        if name not in found:
            sys.exit("the adc bench printed no %s at %s in %s" % (name, corner, run))
    return found


def power_table(run, run_name):
    """The supply table's rows: power and high-phase current as printed, the low phase from the two
    (average current = (high + low) / 2 at 50 % duty)."""
    with open(CONFIGS[0], "rb") as handle:
        vdd = {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}
    rows = {"power": [], "high": [], "low": [], "vref": []}
    for corner in CORNERS:
        figures = adc_figures(run, corner)
        average_ua = figures["power_uw"] / vdd[corner]
        rows["power"].append("%.1f" % figures["power_uw"])
        rows["high"].append("%.1f" % figures["track_ua"])
        rows["low"].append("%.1f" % (2 * average_ua - figures["track_ua"]))
        rows["vref"].append("%.2f" % figures["vref_uw"])
    return [
        "| phase, 200 kS/s, 50 % duty | tt | ss_cold | ff_hot |",
        "|---|---|---|---|",
        "| supply power, average over cycles after calibration, ladder off (uW) | %s |" % " | ".join(rows["power"]),
        "| supply current while CLK is high (uA) | %s |" % " | ".join(rows["high"]),
        "| supply current while CLK is low, from the two above (uA) | %s |" % " | ".join(rows["low"]),
        "| VREF power, average (uW) | %s |" % " | ".join(rows["vref"]),
        "",
        "From %s (adc bench, whole circuit with the extracted slice)." % run_name,
    ]


def replace_between(text, begin, end, body):
    if text.count(begin) != 1 or text.count(end) != 1:
        sys.exit("one pair of markers %s is needed" % begin)
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + body + "\n" + end + tail


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_table.py RUN_FOLDER RUN_NAME")
    with open(DATASHEET) as handle:
        text = handle.read()
    text = replace_between(text, POWER_BEGIN, POWER_END, "\n".join(power_table(sys.argv[1], sys.argv[2])))
    text = replace_between(text, BEGIN, END, table(sys.argv[1], sys.argv[2]))
    with open(DATASHEET, "w") as handle:
        handle.write(text)
    with open(README) as handle:
        text = handle.read()
    with open(README, "w") as handle:
        handle.write(replace_between(text, RESULTS_BEGIN, RESULTS_END, readme_table(sys.argv[1], sys.argv[2])))


if __name__ == "__main__":
    main()
