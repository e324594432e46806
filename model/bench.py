# COSQEF model bench

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parameters  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "cosqef_model.sv", ROOT / "model" / "cosqef_response.sv"]
FIGURE = re.compile(r"^(model_\w+) = (\S+)$")


def run(command, log, cwd):
    """Run a tool; return its standard output, with its standard error kept beside it."""
    print("running " + " ".join(str(part) for part in command), flush=True)
    errors = Path(str(log) + ".err")
    # The streams go to two files, because ngspice's notes on stderr can land inside a
    # record line that echo writes to stdout word by word.
    with open(log, "w") as handle, open(errors, "w") as error_handle:
        result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=handle,
                                stderr=error_handle, text=True)
    text = Path(log).read_text()
    error_text = errors.read_text()
    if result.returncode != 0:
        print(text[-3000:])
        print(error_text[-3000:])
        raise SystemExit(f"Error: {command[0]} exited with {result.returncode}, see {log} and {errors}")
    for line in error_text.splitlines():
        if line.startswith("Error"):
            raise SystemExit(f"Error: {command[0]} reported '{line.strip()}', see {errors}")
    return text


def spice(work, name, body, header, netlist, lines=()):
    """Run one block deck after the corner's header and cells."""
    deck = work / f"{name}.sp"
    deck.write_text("\n".join([f"COSQEF model bench: {name}", f".include {header}", f".include {netlist}",
                               *lines, f".include {ROOT / 'model' / body}", ".end", ""]))
    text = run(["ngspice", "-b", deck], work / f"{name}.log", work)
    for line in text.splitlines():
        if line.startswith("Error"):
            raise SystemExit(f"Error: ngspice reported '{line.strip()}' in {name}")
    return text


def model_figures(text, simulator):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("model_f0_mhz", "model_gain_db", "model_ip1db_dbm"):
        if name not in figures or not math.isfinite(figures[name]):
            raise SystemExit(f"Error: {simulator} printed no {name}")
    return figures


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work.mkdir(parents=True, exist_ok=True)

    # trim the whole filter at its corner
    text = spice(work, "filter", "filter.sp", header, netlist)
    records = parameters.read_records(text)
    f_code, q_code = (int(value) for value in parameters.expect(records, "filter_codes", 1)[0])
    f0_hz, gain_db, q_loaded, sign = parameters.expect(records, "filter_peak", 1)[0]
    print(f"transistor_f_code = {f_code}")
    print(f"transistor_q_code = {q_code}")
    print(f"transistor_f0_mhz = {f0_hz / 1e6:.3f}")
    print(f"transistor_gain_db = {gain_db:.4f}")
    print(f"transistor_q_loaded = {q_loaded * sign:.3f}")

    # block simulations at the same corner
    trimmed = [".control", "setplot const", f"let trim_f = {f_code}", f"let trim_q = {q_code}", ".endc"]
    block_text = spice(work, "blocks", "blocks.sp", header, netlist, trimmed)
    records.update(parameters.read_records(block_text))
    params = parameters.build(records)
    params_file = work / "cosqef_params.txt"
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    parameters.write(params, params_file, f"COSQEF model parameters at {corner}, from block simulations by model/bench.py")

    # per-code figures of the bank and the DAC
    f0_codes, bank_steps, dac_steps = parameters.per_code(params, q_code)
    print(f"tank_f0_mhz = {f0_codes[f_code] / 1e6:.3f}")
    print(f"tank_q_loaded = {parameters.loaded_q(params, f_code, q_code):.3f}")
    print(f"bank_step_min_mhz = {min(bank_steps) / 1e6:.3f}")
    print(f"bank_step_max_mhz = {max(bank_steps) / 1e6:.3f}")
    print(f"dac_step_min_us = {min(dac_steps) * 1e6:.3f}")
    print(f"dac_step_max_us = {max(dac_steps) * 1e6:.3f}")

    # the model at the trimmed codes in both simulators
    arguments = [f"+cosqef_params={params_file}", f"+q={q_code}", f"+f={f_code}"]
    run(["iverilog", "-g2012", "-I", ROOT / "model", "-o", work / "response.vvp", "-s", "cosqef_response",
         *SOURCES], work / "iverilog.log", work)
    icarus = model_figures(run(["vvp", "-n", work / "response.vvp", *arguments], work / "icarus.log", work), "Icarus")
    run(["verilator", "--binary", "-j", "1", "-I" + str(ROOT / "model"), "--Mdir", work / "verilator",
         "--top-module", "cosqef_response",
         "-o", "response", *SOURCES], work / "verilator_build.log", work)
    verilator = model_figures(run([work / "verilator" / "response", *arguments], work / "verilator.log", work),
                              "Verilator")

    for simulator, figures in (("icarus", icarus), ("verilator", verilator)):
        print(f"{simulator}_f0_mhz = {figures['model_f0_mhz']:.3f}")
        print(f"{simulator}_gain_db = {figures['model_gain_db']:.4f}")
        print(f"{simulator}_ip1db_dbm = {figures['model_ip1db_dbm']:.3f}")
        print(f"{simulator}_error_db = {figures['model_gain_db'] - gain_db:.4f}")
    print(f"f0_error_mhz = {icarus['model_f0_mhz'] - f0_hz / 1e6:.3f}")


if __name__ == "__main__":
    main()
