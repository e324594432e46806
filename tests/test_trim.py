"""Trim script on the behavioural toy filter"""

import math
import re
import subprocess
from pathlib import Path

import pytest

from spice_cases import case_parameters, case_text, ngspice_environment

ROOT = Path(__file__).resolve().parents[1]
TOY = ROOT / "tests" / "cases" / "toy_cosqef.spice"
TARGET_HZ = 2440e6
TARGET_Q = 30
TANK_LOSS_S = 1 / 120
RESULTS = ["trim_f", "trim_q", "walk_sign0", "trim_f0", "trim_q_loaded",
           "corner_f0", "corner_q", "corner_gain_db", "corner_sign"]
STEP_LINE = re.compile(
    r"^trim step: phase (\d) f (\d+) q (\d+) tank (\d) f0_mhz (\S+) q_loaded (\S+) "
    r"sign (-?\d+) ok (\d) edge (\d) sweeps (\d+)$")


def toy_defaults():
    names = {"toy_l", "toy_cfix", "toy_cbit", "toy_cq_full", "toy_gm", "toy_gneg0",
             "toy_gneg_step", "toy_gneg_tc", "toy_gneg_vc"}
    return case_parameters(TOY, "toy_", names)


class Toy:
    """The toy's small-signal equations."""

    def __init__(self, **overrides):
        self.values = toy_defaults()
        for name, value in overrides.items():
            assert name in self.values, f"the toy has no parameter {name}"
            self.values[name] = value

    def __getattr__(self, name):
        return self.values["toy_" + name]

    def inductance(self):
        return 2 * self.l

    def capacitance(self, fcode, qcode):
        return (self.cfix + fcode * self.cbit + self.cq_full * qcode / 31) / 2

    def gnet(self, qcode, temp=27, vdd=1.2):
        scale = 1 + self.gneg_tc * (temp - 27) + self.gneg_vc * (vdd - 1.2)
        return TANK_LOSS_S - (self.gneg0 + self.gneg_step * qcode) * scale

    def f0(self, fcode, qcode):
        return 1 / (2 * math.pi * math.sqrt(self.inductance() * self.capacitance(fcode, qcode)))

    def q(self, fcode, qcode, temp=27, vdd=1.2):
        admittance = math.sqrt(self.capacitance(fcode, qcode) / self.inductance())
        return admittance / abs(self.gnet(qcode, temp, vdd))

    def sign(self, qcode, temp=27, vdd=1.2):
        return -int(math.copysign(1, self.gm * self.gnet(qcode, temp, vdd)))

    def gain_db(self, qcode, temp=27, vdd=1.2):
        return 20 * math.log10(abs(self.gm) * vdd / 1.2 / abs(self.gnet(qcode, temp, vdd)))

    def cfix_for(self, fcode, offset_hz, qcode=0):
        """Fixed capacitance that puts fcode at TARGET_HZ + offset_hz."""
        total = 1 / (self.inductance() * (2 * math.pi * (TARGET_HZ + offset_hz)) ** 2)
        return 2 * total - fcode * self.cbit - self.cq_full * qcode / 31

    def gneg0_for(self, qcode, q_wanted, fcode):
        """Base conductance that gives loaded Q q_wanted at qcode."""
        admittance = math.sqrt(self.capacitance(fcode, qcode) / self.inductance())
        return TANK_LOSS_S - admittance / q_wanted - self.gneg_step * qcode


def run_trim(folder, toy, temp=27, vdd=1.2):
    """Run trim.ctl on the toy; return the exit code, step records, results and log."""
    models = ngspice_environment(folder)
    (folder / "toy.spice").write_text(case_text(TOY, toy.values))
    prints = "\n".join(f'echo "result {name} = $&{name}"' for name in RESULTS)
    (folder / "trim_toy.sp").write_text(
        "COSQEF trim on the toy\n"
        f".lib {models}/models/cornerMOSlv.lib mos_tt\n"
        f".param vdd={vdd}\n"
        f".temp {temp}\n"
        ".include toy.spice\n"
        f".include {ROOT}/benches/harness.inc\n"
        "Vstim stim 0 0\n"
        f".include {ROOT}/benches/trim.ctl\n"
        ".control\n"
        "setplot const\n"
        f"{prints}\n"
        ".endc\n"
        ".end\n")
    run = subprocess.run(["ngspice", "-b", "trim_toy.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    log = run.stdout + run.stderr
    steps = []
    results = {}
    for line in log.splitlines():
        step = STEP_LINE.match(line.strip())
        if step:
            fields = step.groups()
            steps.append({"phase": int(fields[0]), "f": int(fields[1]), "q": int(fields[2]),
                          "f0": float(fields[4]) * 1e6, "q_loaded": float(fields[5]),
                          "sign": int(fields[6]), "ok": int(fields[7])})
        elif line.startswith("trim step"):
            raise AssertionError(f"unparsed trim step line: {line}")
        result = re.match(r"^result (\w+) = (\S+)$", line.strip())
        if result:
            results[result.group(1)] = float(result.group(2))
    for step in steps:
        print(f"  phase {step['phase']} f {step['f']:2d} q {step['q']:2d}: "
              f"f0 {step['f0'] / 1e6:.2f} MHz, Q {step['q_loaded']:.2f}, sign {step['sign']:+d}")
    return run.returncode, steps, results, log


def trimmed(folder, toy, temp=27, vdd=1.2):
    code, steps, results, log = run_trim(folder, toy, temp, vdd)
    assert code == 0, f"trim failed:\n{log[-3000:]}"
    assert sorted(results) == sorted(RESULTS), f"missing results:\n{log[-3000:]}"
    print("  trim: " + ", ".join(f"{name} {value:g}" for name, value in results.items()))
    return steps, results


def failed(folder, toy, message):
    code, steps, results, log = run_trim(folder, toy)
    errors = [line for line in log.splitlines() if line.startswith("Error: trim")]
    print(f"  exit {code}: {errors}")
    assert code != 0, "the trim should have stopped"
    assert not results, f"a stopped trim printed results {results}"
    assert len(errors) == 1 and message in errors[0], f"expected {message!r}, got {errors}"
    return steps, errors[0]


def check_steps(steps, toy):
    """Every recorded step against the toy's equations at 27 C and 1.2 V."""
    assert steps, "no trim steps were logged"
    for step in steps:
        if step["phase"] == 5:
            continue
        assert step["ok"] == 1
        assert step["f0"] == pytest.approx(toy.f0(step["f"], step["q"]), rel=2e-4)
        assert step["q_loaded"] == pytest.approx(toy.q(step["f"], step["q"]), rel=5e-3)
        assert step["sign"] == toy.sign(step["q"])


def expected_trim(toy):
    """The search as the architecture states it, on the toy's equations."""

    def nearest_fcode(qcode):
        above = [code for code in range(16) if toy.f0(code, qcode) >= TARGET_HZ]
        assert above and above[-1] < 15, "the case runs off the f code range"
        low = above[-1]
        return low if toy.f0(low, qcode) - TARGET_HZ <= TARGET_HZ - toy.f0(low + 1, qcode) else low + 1

    fcode = nearest_fcode(0)
    accepted = []
    for qcode in range(32):
        if toy.sign(qcode) != toy.sign(0):
            break
        accepted.append(qcode)
        if toy.q(fcode, qcode) >= TARGET_Q:
            break
    qcode = min(accepted, key=lambda code: abs(toy.q(fcode, code) - TARGET_Q))
    return nearest_fcode(qcode), qcode


def test_nominal_toy_trims_to_the_equations(tmp_path):
    toy = Toy()
    steps, results = trimmed(tmp_path, toy)
    check_steps(steps, toy)

    # code 8 lies 2.5 MHz above the target and code 9 17 MHz below
    assert toy.f0(8, 0) - TARGET_HZ == pytest.approx(2.48e6, abs=0.05e6)
    assert results["trim_f"] == 8
    assert results["trim_q"] == 14
    assert expected_trim(toy) == (8, 14)
    assert results["walk_sign0"] == -1
    assert results["trim_f0"] == pytest.approx(toy.f0(8, 14), rel=2e-4)
    assert results["trim_q_loaded"] == pytest.approx(toy.q(8, 14), rel=5e-3)
    assert results["corner_f0"] == pytest.approx(toy.f0(8, 14), rel=2e-4)
    assert results["corner_q"] == pytest.approx(toy.q(8, 14), rel=5e-3)
    assert results["corner_gain_db"] == pytest.approx(toy.gain_db(14), abs=0.03)
    assert results["corner_sign"] == 1


def test_second_f_search_follows_the_q_code(tmp_path):
    # The pair capacitance pulls code 8 from 2.5 MHz above the target at q 0 to
    # about 17 MHz below it at q 14, where code 7 lies about 3 MHz above.
    toy = Toy(toy_cq_full=0.3e-12)
    steps, results = trimmed(tmp_path, toy)
    check_steps(steps, toy)
    assert [step["f"] for step in steps if step["phase"] == 2][0] == 8
    assert expected_trim(toy) == (7, 14)
    assert (results["trim_f"], results["trim_q"]) == (7, 14)
    assert results["trim_f0"] == pytest.approx(toy.f0(7, 14), rel=2e-4)


@pytest.mark.parametrize("above_hz, below_hz, chosen", [(6e6, 14e6, 5), (13e6, 7e6, 6)],
                         ids=["nearer_above", "nearer_below"])
def test_f_search_keeps_the_nearer_bracketing_code(tmp_path, above_hz, below_hz, chosen):
    # Put code 5 above_hz over the target and code 6 below_hz under it.
    toy = Toy()
    code5 = 1 / (toy.inductance() * (2 * math.pi * (TARGET_HZ + above_hz)) ** 2)
    code6 = 1 / (toy.inductance() * (2 * math.pi * (TARGET_HZ - below_hz)) ** 2)
    toy.values["toy_cbit"] = 2 * (code6 - code5)
    toy.values["toy_cfix"] = 2 * code5 - 5 * toy.values["toy_cbit"]
    assert toy.f0(5, 0) - TARGET_HZ == pytest.approx(above_hz, rel=1e-6)
    assert TARGET_HZ - toy.f0(6, 0) == pytest.approx(below_hz, rel=1e-6)

    steps, results = trimmed(tmp_path, toy)
    check_steps(steps, toy)
    final = [step for step in steps if step["phase"] == 3]
    assert {step["f"] for step in final} >= {5, 6}, "the search did not measure both brackets"
    assert results["trim_f"] == chosen
    assert results["trim_f0"] == pytest.approx(toy.f0(chosen, results["trim_q"]), rel=2e-4)


@pytest.mark.parametrize("offset_q, chosen", [(29.6, 13), (28.3, 14)],
                         ids=["nearer_below", "nearer_above"])
def test_q_walk_keeps_the_code_nearest_30(tmp_path, offset_q, chosen):
    # q code 13 reads offset_q; code 14 lies about 8% higher.
    toy = Toy()
    toy.values["toy_gneg0"] = toy.gneg0_for(13, offset_q, 8)
    below, above = toy.q(8, 13), toy.q(8, 14)
    assert below < TARGET_Q < above
    print(f"  equations: Q {below:.2f} at q 13, {above:.2f} at q 14")

    steps, results = trimmed(tmp_path, toy)
    check_steps(steps, toy)
    assert expected_trim(toy)[1] == chosen
    assert results["trim_q"] == chosen
    assert [step["q"] for step in steps if step["phase"] == 2] == list(range(15))


@pytest.mark.parametrize("gm", [15e-3, -15e-3], ids=["inverting", "non_inverting"])
def test_q_walk_rejects_a_code_past_the_sign_change(tmp_path, gm):
    # Gnet falls 4.5 mS a code: code 1 reads Q 27 and is stable, code 2 has
    # Gnet -2.1 mS, reads |Q| 31, nearer 30, and oscillates.
    toy = Toy(toy_gm=gm, toy_gneg_step=4.5e-3)
    toy.values["toy_gneg0"] = TANK_LOSS_S - 6.9e-3
    assert toy.gnet(1) > 0 > toy.gnet(2)
    assert abs(toy.q(8, 2) - TARGET_Q) < abs(toy.q(8, 1) - TARGET_Q)

    steps, results = trimmed(tmp_path, toy)
    check_steps(steps, toy)
    walk = [step for step in steps if step["phase"] == 2]
    assert [step["q"] for step in walk] == [0, 1, 2]
    assert walk[2]["sign"] == -walk[0]["sign"]
    assert results["walk_sign0"] == toy.sign(0) == (-1 if gm > 0 else 1)
    assert results["trim_q"] == 1
    assert results["corner_q"] == pytest.approx(toy.q(8, 1), rel=5e-3)


@pytest.mark.parametrize("gneg0", [10e-3, 12e-3], ids=["q0_above_30", "q0_below_30"])
def test_q_walk_stops_when_q_code_0_oscillates(tmp_path, gneg0):
    # With Gnet already negative at q 0, |Q| falls as the code rises.
    toy = Toy(toy_gneg0=gneg0)
    assert toy.gnet(0) < 0
    print(f"  equations: |Q| {toy.q(8, 0):.2f} at q 0, {toy.q(8, 1):.2f} at q 1")
    steps, _ = failed(tmp_path, toy, "q walk saw loaded Q fall from")
    assert [step["q"] for step in steps if step["phase"] == 2] == [0, 1]


def test_q_walk_off_the_top_code_stops(tmp_path):
    toy = Toy(toy_gneg_step=0.05e-3)
    assert toy.q(8, 31) < TARGET_Q
    steps, message = failed(tmp_path, toy, "q walk ran off the code range")
    assert "q code 31" in message
    assert steps[-1]["q"] == 31


@pytest.mark.parametrize("offset_hz, end, side", [(-40e6, 0, "below"), (60e6, 15, "above")],
                         ids=["below_code_0", "above_code_15"])
def test_f_search_off_either_end_stops(tmp_path, offset_hz, end, side):
    toy = Toy()
    toy.values["toy_cfix"] = toy.cfix_for(end, offset_hz)
    print(f"  equations: f0 {toy.f0(0, 0) / 1e6:.1f} MHz at code 0, {toy.f0(15, 0) / 1e6:.1f} MHz at code 15")
    steps, message = failed(tmp_path, toy, "f search ran off the code range")
    assert f"f code {end} is" in message and f"{side} the target" in message
    assert steps[-1]["f"] == end
    assert steps[-1]["f0"] == pytest.approx(toy.f0(end, 0), rel=2e-4)
    reported = float(re.search(r"is (\S+) MHz", message).group(1))
    assert reported * 1e6 == pytest.approx(toy.f0(end, 0), rel=2e-4)


def test_no_peak_in_the_sweep_stops(tmp_path):
    # 1 uH a side resonates near 77 MHz, so 2 to 3 GHz only falls.
    toy = Toy(toy_l=1e-6)
    steps, _ = failed(tmp_path, toy, "no AC peak between 2 and 3 GHz")
    assert len(steps) == 1 and steps[0]["ok"] == 0


def test_peak_without_its_3db_points_stops(tmp_path):
    # Gnet of 58 mS gives a loaded Q near 1, whose -3 dB band outgrows 2 to 3 GHz.
    toy = Toy(toy_gneg0=-50e-3)
    assert toy.q(8, 0) < 1.5
    steps, _ = failed(tmp_path, toy, "no AC peak with both -3 dB points")
    assert len(steps) == 1 and steps[0]["ok"] == 0


def test_corner_keeps_the_codes_trimmed_at_27_c_and_1v2(tmp_path):
    # Gneg falls 0.2%/K and rises 50%/V. Trimmed at the corner itself, the toy
    # would take another q code, so the codes show where the trim ran.
    toy = Toy(toy_gneg_tc=-2e-3, toy_gneg_vc=0.5)
    assert min(range(32), key=lambda code: abs(toy.q(8, code, 85, 1.26) - TARGET_Q)) != 14
    steps, results = trimmed(tmp_path, toy, temp=85, vdd=1.26)
    check_steps(steps, toy)
    assert (results["trim_f"], results["trim_q"]) == (8, 14)
    assert results["trim_q_loaded"] == pytest.approx(toy.q(8, 14), rel=5e-3)
    assert results["corner_q"] == pytest.approx(toy.q(8, 14, 85, 1.26), rel=5e-3)
    assert results["corner_gain_db"] == pytest.approx(toy.gain_db(14, 85, 1.26), abs=0.03)
    assert results["corner_sign"] == 1


def test_corner_that_oscillates_reads_a_negative_sign(tmp_path):
    toy = Toy(toy_gneg_tc=6e-3)
    assert toy.gnet(14, temp=85) < 0
    steps, results = trimmed(tmp_path, toy, temp=85)
    assert results["trim_q"] == 14
    assert results["corner_sign"] == -1
    assert results["corner_q"] == pytest.approx(toy.q(8, 14, 85), rel=5e-3)
