"""Tone bench with the control logic on the behavioural toy filter"""

import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from spice_cases import case_text, ngspice_environment
from test_trim import Toy, expected_trim

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tone.sp"
TOY = ROOT / "tests" / "cases" / "toy_cosqef.spice"
CONFIG = ROOT / "signoff" / "cosqef.toml"
LOGIC = ROOT / "build" / "cosqef_ctrl_cosim.vvp"
INCLUDES = {
    ".include ../spice/cosqef.spice": ".include toy.spice",
    ".include harness.inc": f".include {ROOT}/benches/harness.inc",
    ".include trim.ctl": f".include {ROOT}/benches/trim.ctl",
}
TONE_HZ = 2.44e9
FIGURES = ["trim_f", "trim_q", "reset_q_code", "reset_f_code", "loaded_q_code", "loaded_f_code",
           "tone_samples", "tone_drift_db", "gain_db"]


def toy_with_every_f_bit_moving():
    # The pair capacitance moves the trim to f 7, so all four f pins change at the load.
    toy = Toy(toy_cq_full=0.3e-12)
    assert expected_trim(toy) == (7, 14)
    return toy


def tone_gain_db(toy, fcode, qcode):
    """Gain from the input gates to the outputs at the tone, from the toy's equations."""
    omega = 2 * math.pi * TONE_HZ
    admittance = toy.gnet(qcode) + 1j * (omega * toy.capacitance(fcode, qcode) - 1 / (omega * toy.inductance()))
    return 20 * math.log10(toy.gm / abs(admittance))


def bench_deck(changes, models):
    """The tone bench on the toy, with the logic read from the run folder and each change applied once."""
    text = BENCH.read_text()
    for original, replacement in INCLUDES.items():
        text, count = re.subn(rf"^{re.escape(original)}$", replacement, text, flags=re.M)
        assert count == 1, f"the bench holds {original!r} {count} times"
    text, count = re.subn(r'sim_args=\["\$ROOT/build/cosqef_ctrl_cosim\.vvp"\]', 'sim_args=["logic.vvp"]', text)
    assert count == 1, "the bench names the logic's build in another way"
    for original, replacement in changes.items():
        assert text.count(original) == 1, f"the bench holds {original!r} {text.count(original)} times"
        text = text.replace(original, replacement)
    title, body = text.split("\n", 1)
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    header = (f"{title}\n"
              f".lib {models}/models/cornerMOSlv.lib mos_tt\n"
              f".option seed=1 {options}\n"
              ".temp 27\n"
              ".param vdd=1.2\n")
    return header + body


def run_tone(folder, toy, changes=None):
    """Run the bench; return the exit code, the figures it printed, its error lines and its log."""
    # ngspice waits for ever when Icarus finds no file, so stop here first.
    assert LOGIC.is_file(), f"{LOGIC} is missing; build it with make cosim"
    models = ngspice_environment(folder)
    (folder / "logic.vvp").symlink_to(LOGIC)
    (folder / "toy.spice").write_text(case_text(TOY, toy.values))
    (folder / "tone.sp").write_text(bench_deck(changes or {}, models))
    run = subprocess.run(["ngspice", "-b", "tone.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (folder / "tone.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    errors = [line.strip() for line in log.splitlines() if line.startswith("Error")]
    for line in log.splitlines():
        if line.startswith(("code pins", "tone window")):
            print("  " + line)
    print(f"  exit {run.returncode}, " + ", ".join(f"{name} {value:g}" for name, value in figures.items()))
    return run.returncode, figures, errors, log


def stopped(folder, toy, changes, message):
    code, figures, errors, log = run_tone(folder, toy, changes)
    print(f"  errors: {errors}")
    assert code != 0, "the bench should have stopped"
    assert "gain_db" not in figures, "a stopped bench printed a gain"
    assert len(errors) == 1 and message in errors[0], f"expected {message!r}, got {errors}\n{log[-2000:]}"


def test_logic_loads_the_trimmed_word_and_the_gain_follows_the_equations(tmp_path):
    toy = toy_with_every_f_bit_moving()
    code, figures, errors, log = run_tone(tmp_path, toy)
    assert code == 0 and not errors, f"the bench failed:\n{log[-3000:]}"
    assert sorted(figures) == sorted(FIGURES)
    assert (figures["trim_f"], figures["trim_q"]) == (7, 14)
    assert (figures["reset_q_code"], figures["reset_f_code"]) == (0, 8)
    assert (figures["loaded_q_code"], figures["loaded_f_code"]) == (14, 7)
    assert figures["tone_samples"] == 24 * 64

    # The toy's buffers and the quad's gates change the gain by far less than 0.1 dB,
    # and the reset codes would read more than 1 dB lower.
    expected, at_reset = tone_gain_db(toy, 7, 14), tone_gain_db(toy, 8, 0)
    print(f"  equations: {expected:.3f} dB at f 7 q 14, {at_reset:.3f} dB at the reset codes")
    assert expected - at_reset > 1
    assert figures["gain_db"] == pytest.approx(expected, abs=0.1)
    assert abs(figures["tone_drift_db"]) < 0.01


def test_word_packed_f_first_stops_the_bench(tmp_path):
    # f 7 q 14 packed as {f, q} loads q 7 f 14.
    changes = {".param word={16*load_q + load_f}": ".param word={16*load_f + load_q}"}
    stopped(tmp_path, toy_with_every_f_bit_moving(), changes,
            "the code pins read q 7 f 14 after the load, not the trimmed q 14 f 7")


def test_missing_reset_pulse_stops_the_bench(tmp_path):
    # d_cosim starts its outputs at 0 and passes no unknown value until one changes.
    changes = {"{reset_fall + edge} 0 {reset_rise} 0": "{reset_fall + edge} {vdd} {reset_rise} {vdd}"}
    stopped(tmp_path, toy_with_every_f_bit_moving(), changes, "read q 0 f 0 after the reset, not q 0 f 8")


def test_short_word_stops_the_bench_at_mid_rail(tmp_path):
    # Eight sck pulses leave the first bit unknown, and the load passes it to q4.
    changes = {"{sck_period} 9)": "{sck_period} 8)"}
    stopped(tmp_path, toy_with_every_f_bit_moving(), changes, "code pin q4 is at 0.6 V")


def test_window_on_the_load_transient_stops_the_bench(tmp_path):
    changes = {"let settle = 100e-9": "let settle = 2e-9", "if 5*envelope_tau gt settle": "if 0 gt 1"}
    stopped(tmp_path, toy_with_every_f_bit_moving(), changes, "had not settled")


def test_run_that_ends_inside_the_window_stops_the_bench(tmp_path):
    changes = {"tran $&tone_step $&tone_stop 0": "tran $&tone_step $&tone_start 0"}
    stopped(tmp_path, toy_with_every_f_bit_moving(), changes, "does not fit")
