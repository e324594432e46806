#!/usr/bin/env python3
"""COSQEF typical table"""

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|measured)( on the schematic)?( \(stretch\))?")
LOG_ROW = re.compile(r"row ([\w.+-]+), ([^:]+): (.*)")
RUN_LOGS = ("run.log", "command.log")
SIGNOFF_MISSED = 1


class TypicalError(Exception):
    def __init__(self, message, bench=None):
        super().__init__(message)
        self.bench = bench


def read_table(path):
    """Return (description, limit, worst, unit, where, status) per row of signoff's table.md."""
    if not path.is_file():
        raise TypicalError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TypicalError(f"{path} holds no rows")
    if cells(lines[0]) != TABLE_HEADER or set("".join(cells(lines[1]))) != {"-"}:
        raise TypicalError(f"{path} does not start with signoff's header")
    rows = []
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(TABLE_HEADER):
            raise TypicalError(f"{path}: expected {len(TABLE_HEADER)} columns in {line!r}")
        description, limit, worst, unit, where, _, _, status = fields
        if status != "not measured" and not STATUS.fullmatch(status):
            raise TypicalError(f"{path}: unknown status {status!r} in {line!r}")
        rows.append((description, limit, worst, unit, where, status))
    return rows


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_values(path):
    """Return the row names in signoff's values.csv, each with a finite value."""
    if not path.is_file():
        raise TypicalError(f"{path} does not exist")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise TypicalError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    names = set()
    for fields in lines[1:]:
        if len(fields) != len(VALUES_HEADER):
            raise TypicalError(f"{path}: expected {len(VALUES_HEADER)} fields in {fields}")
        try:
            value = float(fields[2])
        except ValueError:
            raise TypicalError(f"{path}: row {fields[0]} has no number: {fields[2]!r}") from None
        if not math.isfinite(value):
            raise TypicalError(f"{path}: row {fields[0]} is {value}")
        names.add(fields[0])
    return names


def read_log(path):
    """Return (name, status, detail) for each row line that signoff sim printed."""
    if not path.is_file():
        raise TypicalError(f"{path} does not exist")
    return [match.groups() for match in map(LOG_ROW.fullmatch, path.read_text().splitlines()) if match]


def read_status(path):
    try:
        return int(path.read_text())
    except (OSError, ValueError):
        raise TypicalError(f"{path} holds no exit status") from None


def row_benches(path):
    """Return the bench of each spec row in a configuration and the files that it includes."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TypicalError(f"cannot read {path}: {error}") from None
    includes = config.get("include", [])
    benches = {}
    for include in [includes] if isinstance(includes, str) else includes:
        benches.update(row_benches(include))
    for spec in config.get("spec", []):
        if "name" not in spec or "." not in spec.get("figure", ""):
            raise TypicalError(f"{path}: a spec row without a name or a BENCH.NAME figure: {spec}")
        benches[spec["name"]] = spec["figure"].split(".")[0]
    return benches


def pending_rows(path, config):
    """Return the patterns of the spec rows that signoff/pending lists for this configuration."""
    patterns = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key = fields[0].split(":")
        if len(key) == 3 and key[1] == "spec" and fnmatch.fnmatchcase(config, key[0]):
            patterns.append(key[2])
    return patterns


def check_run(folder, log, status, benches, owners):
    """Return the rows of one signoff sim over the benches in their order, or raise TypicalError."""
    table = read_table(folder / "spec" / "table.md")
    names = read_values(folder / "spec" / "values.csv")
    logged = read_log(log)

    # match the table to signoff's row lines
    if len(logged) != len(table):
        raise TypicalError(f"{log} names {len(logged)} rows, the table holds {len(table)}")
    rows = []
    for (name, said, detail), (description, limit, worst, unit, where, shown) in zip(logged, table):
        bench = owners.get(name)
        if bench not in benches:
            raise TypicalError(f"row {name} belongs to none of the benches run")
        if shown.removesuffix(" (stretch)") != said:
            raise TypicalError(f"row {name} is {said!r} in {log} and {shown!r} in the table", bench)
        if shown == "not measured":
            raise TypicalError(f"row {name} was not measured: {detail}", bench)
        if name not in names or not worst:
            raise TypicalError(f"row {name} has no value in values.csv", bench)
        rows.append({"bench": bench, "name": name, "description": description, "limit": limit,
                     "worst": worst, "unit": unit, "where": where, "status": shown})

    # demand rows and a log from every run of each bench, a deck's or a command's
    for bench in benches:
        if not any(row["bench"] == bench for row in rows):
            raise TypicalError(f"{folder / 'spec' / 'table.md'} holds none of its rows", bench)
        runs = [run for run in (folder / "spec" / bench).glob("*") if run.is_dir()]
        if not runs:
            raise TypicalError(f"{folder / 'spec' / bench} holds no runs", bench)
        for run in runs:
            if not any((run / name).is_file() and (run / name).stat().st_size for name in RUN_LOGS):
                raise TypicalError(f"{run} has no {' or '.join(RUN_LOGS)}", bench)

    # accept a non-zero exit only for a missed row
    missed = any(row["status"].startswith("missed") for row in rows)
    if status != 0 and not (status == SIGNOFF_MISSED and missed):
        raise TypicalError(f"signoff sim exited with {status} and no row was missed, see {log}")
    return sorted(rows, key=lambda row: benches.index(row["bench"]))


def remark(row, pending):
    if not row["status"].startswith("missed"):
        return ""
    if row["status"].endswith("(stretch)"):
        return "stretch"
    if any(fnmatch.fnmatchcase(row["name"], pattern) for pattern in pending):
        return "listed in signoff/pending"
    return "not listed in signoff/pending"


def print_table(rows, pending, write=print):
    write("| Bench | Row | Limit | Worst | Unit | Where | Status | Missed |")
    write("|---|---|---|---|---|---|---|---|")
    for row in rows:
        fields = [row[key] for key in ("bench", "name", "limit", "worst", "unit", "where", "status")]
        write("| " + " | ".join(fields + [remark(row, pending)]) + " |")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the typical benches' signoff sim and print their rows.")
    parser.add_argument("--build", default="build")
    parser.add_argument("--config", default="signoff/cosqef.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("benches", nargs="+")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    benches = arguments.benches

    # check the run that the Makefile left in the build folder
    try:
        owners = row_benches(arguments.config)
        status = read_status(build / "typical.status")
        rows = check_run(build / "signoff" / "typical", build / "typical.log", status, benches, owners)
    except TypicalError as error:
        failed = [error.bench] if error.bench else benches
        print(f"{'bench' if len(failed) == 1 else 'benches'} {', '.join(failed)} failed: {error}", file=sys.stderr)
        return 1

    # print each bench's count, then every row
    for bench in benches:
        mine = [row for row in rows if row["bench"] == bench]
        missed = sum(row["status"].startswith("missed") for row in mine)
        print(f"{bench}: {len(mine)} rows, {missed} missed")
    pending = pending_rows(arguments.pending, Path(arguments.config).stem)
    print_table(rows, pending)
    missed = [row for row in rows if row["status"].startswith("missed")]
    print(f"{len(benches)} benches ran at tt, {len(missed)} of {len(rows)} rows missed"
          + "".join(f"\n  {row['name']} ({row['bench']}, {remark(row, pending)})" for row in missed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
