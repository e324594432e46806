"""Stability bench on a behavioural stand-in"""

import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from spice_cases import case_parameters, case_text, ngspice_environment

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "stability.sp"
STAND_IN = ROOT / "tests" / "cases" / "stability_cosqef.spice"
CONFIG = ROOT / "signoff" / "cosqef.toml"
INCLUDES = {
    ".include ../spice/cosqef.spice": ".include stand_in.spice",
    ".include harness.inc": f".include {ROOT}/benches/harness.inc",
    ".include trim.ctl": f".include {ROOT}/benches/trim.ctl",
}
TANK_LOSS_S = 1 / 120
TANK_INDUCTANCE = 1e-9
TARGET_HZ = 2440e6
TARGET_Q = 30
TOP_CODE = 31
STEP_LINE = re.compile(
    r"^stability step (\d+): q code (\d+), envelope rate (\S+) per us over (\S+) ns \((\S+) e-folds\), "
    r"rate from judged codes (\S+) per us \(basis ([01])\), (grows|decays) \(([a-z0-9 -]+)\)$")
FIGURES = ["trim_f", "trim_q", "first_growing_code", "margin_codes"]


def stand_in_defaults():
    names = {"stab_cfix", "stab_cbit", "stab_gneg0", "stab_gneg_step", "stab_gneg_jump", "stab_jump_code",
             "stab_gneg_tc", "stab_hold"}
    return case_parameters(STAND_IN, "stab_", names)


class StandIn:
    """The stand-in's small-signal equations."""

    def __init__(self, **overrides):
        self.values = stand_in_defaults()
        for name, value in overrides.items():
            assert "stab_" + name in self.values, f"the stand-in has no parameter {name}"
            self.values["stab_" + name] = value

    def side_capacitance(self, fcode):
        return self.values["stab_cfix"] + fcode * self.values["stab_cbit"]

    def gnet(self, qcode, temp=27):
        negative = self.values["stab_gneg0"] + self.values["stab_gneg_step"] * qcode
        if qcode >= self.values["stab_jump_code"]:
            negative += self.values["stab_gneg_jump"]
        return TANK_LOSS_S - negative * (1 + self.values["stab_gneg_tc"] * (temp - 27))

    def rate(self, fcode, qcode, temp=27):
        """Envelope rate of the differential tank voltage, 1/s."""
        return -self.gnet(qcode, temp) / self.side_capacitance(fcode)

    def f0(self, fcode):
        return 1 / (2 * math.pi * math.sqrt(TANK_INDUCTANCE * self.side_capacitance(fcode) / 2))

    def q(self, fcode, qcode):
        return math.sqrt(self.side_capacitance(fcode) / 2 / TANK_INDUCTANCE) / abs(self.gnet(qcode))

    def trim(self):
        """Nearest f code to the target, then the q walk to the code nearest Q 30."""
        fcode = min(range(16), key=lambda code: abs(self.f0(code) - TARGET_HZ))
        walked = []
        for qcode in range(TOP_CODE + 1):
            assert self.gnet(qcode) > 0, "the case's walk reaches an oscillating code"
            walked.append(qcode)
            if self.q(fcode, qcode) >= TARGET_Q:
                break
        return fcode, min(walked, key=lambda code: abs(self.q(fcode, code) - TARGET_Q))

    def first_growing(self, qcode_trim, temp=27):
        for qcode in range(qcode_trim, TOP_CODE + 1):
            if self.gnet(qcode, temp) < 0:
                return qcode
        return TOP_CODE + 1


def bench_deck(stand_in, temp, models):
    text = BENCH.read_text()
    for original, replacement in INCLUDES.items():
        text, count = re.subn(rf"^{re.escape(original)}$", replacement, text, flags=re.M)
        assert count == 1, f"the bench holds {original!r} {count} times"
    title, body = text.split("\n", 1)
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    header = (f"{title}\n"
              f".lib {models}/models/cornerMOSlv.lib mos_tt\n"
              f".option seed=1 {options}\n"
              f".temp {temp}\n"
              ".param vdd=1.2\n")
    return header + body, case_text(STAND_IN, stand_in.values)


def run_bench(folder, stand_in, temp=27):
    """Run the stability bench on the stand-in; return the exit code, steps, figures and log."""
    models = ngspice_environment(folder)
    deck, model = bench_deck(stand_in, temp, models)
    (folder / "stand_in.spice").write_text(model)
    (folder / "stability.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    log = run.stdout + run.stderr
    (folder / "stability.log").write_text(log)
    steps, figures = parse_log(log)
    for step in steps:
        print(f"  step {step['step']}: q {step['code']:2d} rate {step['rate'] / 1e6:8.2f} per us over "
              f"{step['span_ns']:6.1f} ns, {'grows' if step['grows'] else 'decays'} ({step['judgement']})")
    print("  " + ", ".join(f"{name} {value:g}" for name, value in figures.items()))
    return run.returncode, steps, figures, log


def parse_log(log):
    steps, figures = [], {}
    for line in log.splitlines():
        line = line.strip()
        step = STEP_LINE.match(line)
        if step:
            fields = step.groups()
            steps.append({"step": int(fields[0]), "code": int(fields[1]), "rate": float(fields[2]) * 1e6,
                          "span_ns": float(fields[3]), "efolds": float(fields[4]),
                          "basis_rate": float(fields[5]) * 1e6, "basis": int(fields[6]),
                          "grows": fields[7] == "grows", "judgement": fields[8]})
        elif line.startswith("stability step"):
            raise AssertionError(f"unparsed stability step line: {line}")
        figure = re.fullmatch(r"(\w+) = (\S+)", line)
        if figure and figure.group(1) in FIGURES:
            assert figure.group(1) not in figures, f"{figure.group(1)} printed twice"
            figures[figure.group(1)] = float(figure.group(2))
    return steps, figures


def judged(folder, stand_in, temp=27):
    code, steps, figures, log = run_bench(folder, stand_in, temp)
    assert code == 0, f"the bench failed:\n{log[-3000:]}"
    assert sorted(figures) == sorted(FIGURES), f"missing figures:\n{log[-3000:]}"
    assert steps, "no stability steps were logged"
    fcode, qcode = stand_in.trim()
    assert (figures["trim_f"], figures["trim_q"]) == (fcode, qcode), "the trim moved off the stand-in's codes"
    for step in steps:
        expected = stand_in.rate(fcode, step["code"], temp)
        assert step["rate"] == pytest.approx(expected, rel=0.02, abs=0.2e6), f"rate at q code {step['code']}"
        assert step["grows"] == (expected > 0), f"verdict at q code {step['code']}"
    return steps, figures


def check_margin(figures, stand_in, temp, first):
    qcode = int(figures["trim_q"])
    assert stand_in.first_growing(qcode, temp) == first, "the case does not hold the first growing code it names"
    assert figures["first_growing_code"] == first
    assert figures["margin_codes"] == first - qcode


# Every case trims to q code 10 at Q 30.2 with f code 8, so g at code 10 is fixed.
TRIM_GNEG = TANK_LOSS_S - math.sqrt((7.38e-12 + 8 * 0.139e-12) / 2 / TANK_INDUCTANCE) / 30.2


def with_step(step, **overrides):
    return StandIn(gneg0=TRIM_GNEG - 10 * step, gneg_step=step, **overrides)


def test_onset_between_codes(tmp_path):
    # Onset at q code 20.3: code 20 decays with a 150 ns e-fold and needs the judged codes.
    stand_in = with_step(0.21e-3)
    steps, figures = judged(tmp_path, stand_in)
    check_margin(figures, stand_in, 27, 21)
    assert len(steps) <= 7, f"{len(steps)} transients for one bisection"
    judgements = {step["judgement"] for step in steps}
    assert {"three e-folds", "confirmed by the judged codes"} <= judgements
    codes = [step["code"] for step in steps]
    assert 20 in codes and 21 in codes


def test_no_growing_code_counts_as_32(tmp_path):
    stand_in = with_step(0.09e-3)
    steps, figures = judged(tmp_path, stand_in)
    check_margin(figures, stand_in, 27, 32)
    assert steps[-1]["code"] == TOP_CODE and not steps[-1]["grows"]


def test_onset_at_the_top_code(tmp_path):
    # Code 31 grows at 3 per us and code 30 decays at 9 per us.
    stand_in = with_step(0.104e-3)
    steps, figures = judged(tmp_path, stand_in)
    check_margin(figures, stand_in, 27, 31)


def test_onset_next_to_the_trimmed_code(tmp_path):
    # A jump of 2.3 mS at code 11 puts onset right above the trimmed code.
    stand_in = with_step(0.1e-3, gneg_jump=2.3e-3, jump_code=11)
    steps, figures = judged(tmp_path, stand_in)
    check_margin(figures, stand_in, 27, 11)


def test_trimmed_code_growing_at_the_corner(tmp_path):
    # Trimmed at 27 C, the code's negative conductance rises 60% by 85 C.
    stand_in = with_step(0.21e-3, gneg_tc=0.0103)
    steps, figures = judged(tmp_path, stand_in, temp=85)
    check_margin(figures, stand_in, 85, 10)
    assert figures["margin_codes"] == 0
    assert len(steps) == 1


def test_unconfirmed_slow_decay_counts_as_growth(tmp_path):
    # A drop of 0.2 mS at code 21 leaves it decaying at 6 per us, too slow for three e-folds
    # within the cap. Only the trimmed code has been judged when it is tried, so no rate
    # confirms it, and the bench takes the cautious side, one code below the true onset at 22.
    stand_in = with_step(0.21e-3, gneg_jump=-0.2e-3, jump_code=21)
    code, steps, figures, log = run_bench(tmp_path, stand_in)
    assert code == 0, f"the bench failed:\n{log[-3000:]}"
    assert stand_in.first_growing(10) == 22
    slow = [step for step in steps if step["code"] == 21]
    assert len(slow) == 1 and slow[0]["judgement"] == "unconfirmed at the cap" and slow[0]["grows"]
    assert slow[0]["rate"] == pytest.approx(stand_in.rate(8, 21), rel=0.02, abs=0.2e6)
    assert slow[0]["span_ns"] > 240
    assert figures["first_growing_code"] == 21 and figures["margin_codes"] == 11


@pytest.mark.parametrize("drop, judgement", [(6e-3, "fell to the floor"), (12e-3, "three e-folds")])
def test_heavily_damped_codes_decay(tmp_path, drop, judgement):
    # A drop of 6 mS from code 16 on damps the upper codes to about 0.7 per ns, so their
    # ring falls from the kick to 20 uV within a few windows and under three e-folds.
    # With 12 mS it is under 20 uV by the first window, and the ring's fall from the kick
    # gives the rate.
    stand_in = with_step(0.21e-3, gneg_jump=-drop, jump_code=16)
    code, steps, figures, log = run_bench(tmp_path, stand_in)
    assert code == 0, f"the bench failed:\n{log[-3000:]}"
    check_margin(figures, stand_in, 27, 32)
    damped = [step for step in steps if step["code"] >= 16]
    assert damped and all(not step["grows"] for step in damped)
    assert all(step["judgement"] == judgement for step in damped)
    for step in damped:
        assert step["rate"] == pytest.approx(stand_in.rate(8, step["code"]), rel=0.1)


def test_failed_envelope_measure_stops_the_run(tmp_path):
    stand_in = with_step(0.21e-3, hold=2e-9)
    code, steps, figures, log = run_bench(tmp_path, stand_in)
    errors = [line.strip() for line in log.splitlines() if line.strip().startswith("Error: stability")]
    print(f"  exit {code}: {errors}")
    assert code != 0, "the bench went on without an envelope"
    assert errors, "the bench stopped without saying why"
    assert "margin_codes" not in figures and "first_growing_code" not in figures


def test_log_parser_rejects_garbled_lines():
    good = ("stability step 1: q code 10, envelope rate -251.09 per us over 13.1 ns (3.29 e-folds), "
            "rate from judged codes 0 per us (basis 0), decays (three e-folds)")
    steps, figures = parse_log(good + "\nmargin_codes = 11\n")
    assert steps[0]["code"] == 10 and steps[0]["rate"] == pytest.approx(-251.09e6) and not steps[0]["grows"]
    assert figures == {"margin_codes": 11}
    with pytest.raises(AssertionError):
        parse_log(good.replace("per us over", "per us during"))
    with pytest.raises(AssertionError):
        parse_log("margin_codes = 11\nmargin_codes = 12\n")
    with pytest.raises(AssertionError):
        StandIn(gneg_slope=1e-3)
