# COSQEF model records

import argparse
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
CARRIER_HZ = 2.44e9
OFFSETS_MHZ = [20, 50, 100, 200]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
REJECTION = re.compile(r"^filter_rejection (\S+) (\S+)$")


class RecordError(Exception):
    pass


def figures(text, names, source):
    """Named figures of a log, every one of them present and numeric."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{source}: unreadable figure: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{source}: no {', '.join(missing)}")
    return found


def transistor_rejection(text, source):
    """Rejection of the transistors at each offset from the peak, in dB, keyed by offset in MHz."""
    rejection = {}
    for line in text.splitlines():
        match = REJECTION.match(line.strip())
        if match:
            try:
                rejection[round(float(match.group(1)) / 1e6)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{source}: unreadable rejection: {line.strip()}")
    wanted = {sign * offset for offset in OFFSETS_MHZ for sign in (1, -1)}
    if set(rejection) != wanted:
        raise RecordError(f"{source}: rejection at {sorted(rejection)} MHz, not at {sorted(wanted)} MHz")
    return rejection


def p1db_figure(values_csv, corner):
    """The p1db bench's input P1dB at a corner, from signoff's values.csv."""
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == "ip1db" and row.get("where") == corner:
                return float(row["value"]), row.get("netlist", "")
    raise RecordError(f"{values_csv}: no ip1db row at {corner}")


def build(work):
    """Verilator builds of both record testbenches."""
    binaries = {}
    for top in ("cosqef_two_tone", "cosqef_blocker"):
        print(f"building {top} with Verilator", flush=True)
        folder = work / top
        result = subprocess.run(["verilator", "--binary", "-j", "1", "--Mdir", str(folder), "--top-module", top,
                                 "-I" + str(ROOT / "model"), "-o", top, str(ROOT / "model" / "cosqef_model.sv"),
                                 str(ROOT / "model" / f"{top}.sv")], capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"Verilator could not build {top}: {result.stderr[-2000:]}")
        binaries[top] = folder / top
    return binaries


def run_corner(binary, params, q_code, f_code, peak_hz, names):
    arguments = [str(binary), f"+cosqef_params={params}", f"+q={q_code}", f"+f={f_code}", f"+peak_hz={peak_hz:.6e}"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{binary.name} exited with {result.returncode}: {result.stdout[-1000:]}")
    return figures(result.stdout, names, binary.name)


def corner_record(corner, folder, binaries):
    print(f"recording {corner}", flush=True)
    bench = figures((folder / "command.log").read_text(),
                    ["transistor_f_code", "transistor_q_code", "transistor_f0_mhz", "icarus_f0_mhz",
                     "icarus_ip1db_dbm", "icarus_gain_db", "transistor_gain_db"], f"{corner} command.log")
    rejection = transistor_rejection((folder / "filter.log").read_text(), f"{corner} filter.log")
    q_code, f_code = int(bench["transistor_q_code"]), int(bench["transistor_f_code"])
    peak_hz = bench["icarus_f0_mhz"] * 1e6 - CARRIER_HZ
    params = folder / "cosqef_params.txt"
    two_tone = run_corner(binaries["cosqef_two_tone"], params, q_code, f_code, peak_hz,
                          [f"iip3_{side}_{level}_dbm" for side in ("above", "below") for level in (0, 1)])
    blocker = run_corner(binaries["cosqef_blocker"], params, q_code, f_code, peak_hz,
                         [f"rejection_{side}_{offset}_db" for side in ("above", "below") for offset in OFFSETS_MHZ]
                         + ["blocker_loss_above_db", "blocker_loss_below_db"])
    return {"bench": bench, "rejection": rejection, "two_tone": two_tone, "blocker": blocker}


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def write(out, records, failures, p1db, command, run_dir):
    today = datetime.date.today().isoformat()
    lines = [".. Generated by model/records.py from the model bench's runs; do not edit.", "",
             "Model records", "=============", "",
             "These records come from the real-number model (model/cosqef_model.sv, built with Verilator),",
             "with its parameters taken from block simulations of the extracted core and the schematic",
             "buffer at each corner by the model bench. The transistor figures beside them come from the",
             "same bench's AC of the whole filter (extracted core, buffer schematic).", "",
             f"The records were made on {today} by ``{command}``, from the runs in {run_dir}.", ""]

    done = [corner for corner in CORNERS if corner in records]
    if done:
        lines += ["Two-tone IIP3", "-------------", "",
                  "Two tones of equal available power are placed 5 and 10 MHz above the model's f0, and",
                  "then below it, so that the third-order product 2 f1 - f2 falls on f0. IIP3 is taken",
                  "from the product referred to the input at f0, at two tone levels. A cubic",
                  "nonlinearity gives the same IIP3 at both levels.", ""]
        rows = []
        for corner in done:
            two_tone = records[corner]["two_tone"]
            rows.append([corner] + [f"{two_tone[f'iip3_{side}_{level}_dbm']:.1f}"
                                    for side in ("above", "below") for level in (0, 1)])
        lines += table(["corner", "above, -45 dBm", "above, -40 dBm", "below, -45 dBm", "below, -40 dBm"], rows)
        lines += ["IIP3 is in dBm of available source power, for each tone's level.", ""]

        lines += ["Adjacent channels", "-----------------", "",
                  "Rejection is the small-signal gain at f0 less the gain at the offset. The model's",
                  "tank is linear in frequency about the carrier, so it reads the rejection at 200 MHz",
                  "with less accuracy than near f0; the transistors' AC is shown beside it.", ""]
        rows = []
        for corner in done:
            blocker = records[corner]["blocker"]
            rejection = records[corner]["rejection"]
            for offset in OFFSETS_MHZ:
                rows.append([corner, f"{offset}",
                             f"{blocker[f'rejection_below_{offset}_db']:.2f}", f"{rejection[-offset]:.2f}",
                             f"{blocker[f'rejection_above_{offset}_db']:.2f}", f"{rejection[offset]:.2f}"])
        lines += table(["corner", "offset, MHz", "below, model", "below, transistors", "above, model",
                        "above, transistors"], rows)
        lines += ["Rejection is in dB.", ""]

        lines += ["A wanted tone of -60 dBm at f0 is measured alone and beside a -30 dBm blocker 100 MHz",
                  "above or below it. The loss is the drop of the wanted tone's output.", ""]
        rows = [[corner, f"{records[corner]['blocker']['blocker_loss_below_db']:.2f}",
                 f"{records[corner]['blocker']['blocker_loss_above_db']:.2f}"] for corner in done]
        lines += table(["corner", "blocker below, dB", "blocker above, dB"], rows)

    if p1db is not None:
        model_dbm = records["tt"]["bench"]["icarus_ip1db_dbm"] if "tt" in records else None
        lines += ["Compression at typical", "----------------------", ""]
        if model_dbm is None:
            lines += ["The model's P1dB at typical is missing, because the tt record failed.", ""]
        else:
            bench_dbm, netlist = p1db
            lines += [f"The model gives an input P1dB of {model_dbm:.1f} dBm at tt, at its own f0, from a",
                      f"stepped tone in 0.5 dB steps. The p1db bench gives {bench_dbm:.1f} dBm on the",
                      f"transistors (signoff netlist: {netlist}). The model reads {model_dbm - bench_dbm:+.1f} dB",
                      "against the transistors. Its compression is a conductance against tank amplitude only,",
                      "so it leaves out the shift of f0 with amplitude and the buffer's own compression.", ""]

    if failures:
        lines += ["Failures", "--------", "", "These records could not be made:", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    Path(out).write_text("\n".join(lines))
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="two-tone and adjacent-channel records on the model")
    parser.add_argument("model_runs", help="the model bench's spec folder, holding one folder per corner")
    parser.add_argument("p1db_values", help="the p1db bench's spec/values.csv")
    parser.add_argument("out", help="the .rst file to write")
    parser.add_argument("--work", default="build/records", help="folder for the Verilator builds")
    parser.add_argument("--command", default="make records", help="the command named in the record")
    options = parser.parse_args()

    work = Path(options.work)
    work.mkdir(parents=True, exist_ok=True)
    binaries = build(work)
    records, failures = {}, []
    for corner in CORNERS:
        folder = Path(options.model_runs) / corner
        try:
            records[corner] = corner_record(corner, folder, binaries)
        except (RecordError, OSError) as error:
            failures.append(f"{corner}: {error}")
            print(f"Error: {corner}: {error}")
    p1db = None
    try:
        p1db = p1db_figure(options.p1db_values, "tt")
    except (RecordError, OSError, ValueError) as error:
        failures.append(f"p1db at tt: {error}")
        print(f"Error: p1db at tt: {error}")
    write(options.out, records, failures, p1db, options.command, options.model_runs)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
