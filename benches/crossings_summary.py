#!/usr/bin/env python3
"""Summary of the runs at the crossings of the ranges (make crossings).

Reads FOLDER/CORNER.BENCH.txt for every corner and bench of benches/crossings.toml: each holds
what `signoff sim` printed, its exit status, and the bench's own log, whose `name = number` lines
are the bench's figures (read as signoff reads them; signoff's own line shows 30 at most). Prints,
as Markdown, each bench's figures per corner, then each of the configuration's rows against its
limit at each corner. Exits non-zero when a file is missing, a run failed or a bench printed no
figure; a row missed is printed as MISSED, and is no failure of the summary.

Usage: python3 benches/crossings_summary.py [FOLDER] [CONFIG]
"""

import math
import os
import re
import sys
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# as signoff's spice.values: 'name = number' lines, maybe behind a plot prefix such as tran1.
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
LOG_MARK = "== bench log "
STATUS = re.compile(r"^signoff exit status (\d+)\s*$", re.M)


def figures(log):
    """{name: last value} of a bench log; a name whose value was once not a number maps to nan."""
    found = {}
    for line in log.split("\n"):
        match = FAILED_MEASURE.match(line)
        if match:
            found[(match[1] or match[2]).lower()] = math.nan
            continue
        match = VALUE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        number = re.fullmatch(r"(%s)(,-?0\.0*e\+00)?" % NUMBER, match[2])
        name = match[1].lower()
        value = float(number[1]) if number else math.nan
        if name in found and math.isnan(found[name]):
            continue
        found[name] = value
    return found


def read_run(path, bench, corner):
    """(figures, signoff's lines, exit status, fault or None) of one run file."""
    with open(path) as handle:
        text = handle.read()
    head, _, logs = text.partition(LOG_MARK)
    status = STATUS.search(head)
    code = int(status[1]) if status else None
    lines = [line for line in head.split("\n") if line.strip()]
    fault = None
    summary = next((line for line in lines if line.startswith("%s %s:" % (bench, corner))), None)
    if code is None:
        fault = "no exit status: the run did not finish"
    elif summary is None:
        fault = "signoff printed no result: " + (lines[0] if lines else "nothing")
    else:
        rest = summary.split(":", 1)[1].strip()
        if not re.match(r"[A-Za-z_]\w*=", rest):
            fault = rest
    values = figures(logs) if logs else {}
    return values, lines, code, fault


def fmt(value):
    if value is None:
        return ""
    if math.isnan(value):
        return "failed"
    return "%.5g" % value


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/crossings"
    config_path = sys.argv[2] if len(sys.argv) > 2 else "benches/crossings.toml"
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    rows = config.get("spec", [])
    problems = []
    results = {}
    started = os.path.join(folder, "started.txt")
    if os.path.exists(started):
        with open(started) as handle:
            print("Runs started %s, `signoff sim %s BENCH --corner CORNER --samples 0`.\n"
                  % (handle.read().strip(), config_path))
    for bench in benches:
        for corner in corners:
            path = os.path.join(folder, "%s.%s.txt" % (corner, bench))
            if not os.path.exists(path):
                problems.append("%s at %s: no file %s" % (bench, corner, path))
                continue
            values, lines, code, fault = read_run(path, bench, corner)
            results[bench, corner] = (values, lines, code, fault)
            if fault:
                problems.append("%s at %s: run failed: %s" % (bench, corner, fault))
            elif not values:
                problems.append("%s at %s: no figure in %s" % (bench, corner, path))

    for bench in benches:
        names = []
        for corner in corners:
            for name in results.get((bench, corner), ({},))[0]:
                if name not in names:
                    names.append(name)
        print("### %s\n" % bench)
        print("| figure | " + " | ".join(corners) + " |")
        print("|---|" + "---|" * len(corners))
        status = []
        for corner in corners:
            run = results.get((bench, corner))
            status.append("missing" if run is None else "FAILED" if run[3] else
                          "no figure" if not run[0] else "ran")
        print("| run | " + " | ".join(status) + " |")
        for name in names:
            cells = [fmt(results[bench, corner][0].get(name)) if (bench, corner) in results else ""
                     for corner in corners]
            print("| %s | %s |" % (name, " | ".join(cells)))
        print()

    if rows:
        print("### project rows (figures of the single run, no mismatch)\n")
        print("| row | figure | limit | " + " | ".join(corners) + " |")
        print("|---|---|---|" + "---|" * len(corners))
        for row in rows:
            bench, _, name = row["figure"].partition(".")
            limit = " and ".join(part for part in (
                ">= %g" % row["min"] if "min" in row else "", "<= %g" % row["max"] if "max" in row else "") if part)
            if row.get("samples"):
                limit += " (%d samples asked)" % row["samples"]
            cells = []
            for corner in corners:
                run = results.get((bench, corner))
                value = run[0].get(name.lower()) if run else None
                if value is None or math.isnan(value):
                    cells.append("no figure")
                    continue
                met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
                cells.append("%s %s" % (fmt(value), "met" if met else "MISSED"))
            print("| %s | %s | %s | %s |" % (row["name"], row["figure"], limit, " | ".join(cells)))
        print()

    if problems:
        print("### problems\n")
        for problem in problems:
            print("- " + problem)
        sys.exit(1)


if __name__ == "__main__":
    main()
