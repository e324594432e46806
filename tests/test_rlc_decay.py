"""Decay of a plain RLC tank under the stability bench's transient options"""

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "stability.sp"
HARNESS = ROOT / "benches" / "harness.inc"
CONFIG = ROOT / "signoff" / "cosqef.toml"

FREQUENCY = 2.44e9
QUALITY = 30
INDUCTANCE = 1e-9
OMEGA = 2 * math.pi * FREQUENCY
CAPACITANCE = 1 / (OMEGA ** 2 * INDUCTANCE)
RESISTANCE = QUALITY * OMEGA * INDUCTANCE
EXPECTED_RATE = OMEGA / (2 * QUALITY)
TOLERANCE = 0.02
RAIL = 1.2


def only(pattern, text, where):
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"{where} has {len(found)} lines matching {pattern!r}, not one")
    return found[0]


def bench_options(bench_text, harness_text, config_text):
    """Integration method, output step, maximum step and simulator options of the bench's transients."""
    method = only(r"^\s*option method=(\w+)\s*$", bench_text, "the bench")
    output_step = only(r"^\s*tran (\S+) \$&run_stop 0 \$&tran_max_step\s*$", bench_text, "the bench")
    max_step = only(r"^\.param tran_max_step=(\S+)\s*$", harness_text, "the harness")
    options = tomllib.loads(config_text).get("spice", {}).get("options")
    if not options:
        raise ValueError("the sign-off configuration has no [spice] options")
    return {"method": method, "output_step": output_step, "max_step": max_step, "options": options}


def read_waveform(text):
    """Time and tank voltage from ngspice's wrdata output of one vector."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"unreadable waveform line {line!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 100:
        raise ValueError(f"the waveform holds only {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError("the waveform's time does not rise")
    return data[:, 0], data[:, 1]


def envelope_rate(time, voltage, baseline, start=2e-9, floor_ratio=math.exp(-4)):
    """Decay rate (1/s, positive for decay) fitted to the interpolated peaks of the ringing about baseline."""
    ringing = voltage - baseline
    magnitude = np.abs(ringing)
    peaks = []
    for index in range(1, len(time) - 1):
        if time[index] < start:
            continue
        if magnitude[index] >= magnitude[index - 1] and magnitude[index] > magnitude[index + 1]:
            span = time[index - 1:index + 2] - time[index]
            curve = np.polyfit(span, ringing[index - 1:index + 2], 2)
            vertex = -curve[1] / (2 * curve[0])
            peaks.append((time[index] + vertex, abs(np.polyval(curve, vertex))))
    if len(peaks) < 10:
        raise ValueError(f"only {len(peaks)} peaks after {start} s")
    peaks = np.array(peaks)
    kept = peaks[peaks[:, 1] > peaks[0, 1] * floor_ratio]
    slope = np.polyfit(kept[:, 0], np.log(kept[:, 1]), 1)[0]
    return -slope, len(kept)


def run_tank(folder, method, max_step, output_step, options):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "tank.sp").write_text(
        "Kicked parallel RLC tank\n"
        f".options {options}\n"
        f"Vrail rail 0 {RAIL}\n"
        f"Ltank rail tank {INDUCTANCE!r}\n"
        f"Rtank rail tank {RESISTANCE!r}\n"
        f"Ctank tank 0 {CAPACITANCE!r}\n"
        "Ikick rail tank pulse(0 100u 100p 20p 20p 165p)\n"
        ".control\n"
        f"option method={method}\n"
        f"tran {output_step} 25n 0 {max_step}\n"
        "wrdata tank.txt v(tank)\n"
        ".endc\n"
        ".end\n")
    run = subprocess.run(["ngspice", "-b", "tank.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if run.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)", run.stdout + run.stderr):
        pytest.fail(f"ngspice failed on the tank:\n{(run.stdout + run.stderr)[-2000:]}")
    waveform = folder / "tank.txt"
    if not waveform.is_file():
        pytest.fail("ngspice wrote no waveform")
    rate, peaks = envelope_rate(*read_waveform(waveform.read_text()), RAIL)
    print(f"{method} with a maximum step of {max_step}: decay rate {rate / 1e6:.2f} per us from {peaks} peaks, "
          f"w/(2Q) is {EXPECTED_RATE / 1e6:.2f} per us ({rate / EXPECTED_RATE - 1:+.2%})")
    return rate


def project_options():
    return bench_options(BENCH.read_text(), HARNESS.read_text(), CONFIG.read_text())


def test_tank_decays_at_its_bandwidth_under_the_bench_options(tmp_path):
    options = project_options()
    print(f"bench transients: method {options['method']}, output step {options['output_step']}, "
          f"maximum step {options['max_step']}, options {options['options']}")
    rate = run_tank(tmp_path, options["method"], options["max_step"], options["output_step"], options["options"])
    assert rate == pytest.approx(EXPECTED_RATE, rel=TOLERANCE)


def test_gear_at_thirty_steps_a_period_is_caught(tmp_path):
    options = project_options()
    step = f"{1 / FREQUENCY / 30 * 1e12:.3f}p"
    rate = run_tank(tmp_path, "gear", step, options["output_step"], options["options"])
    assert abs(rate / EXPECTED_RATE - 1) > 2 * TOLERANCE, "Gear damping went unseen"
    assert rate > EXPECTED_RATE, "Gear damping should add loss"


def test_rate_fit_on_a_synthetic_decay():
    time = np.arange(0, 25e-9, 3e-12)
    for rate in (1e8, 3e8):
        voltage = RAIL + 4e-3 * np.exp(-rate * time) * np.sin(OMEGA * time + 0.3)
        fitted, peaks = envelope_rate(time, voltage, RAIL)
        print(f"synthetic decay at {rate / 1e6:.0f} per us: fitted {fitted / 1e6:.2f} per us from {peaks} peaks")
        assert fitted == pytest.approx(rate, rel=1e-3)


def test_growth_reads_as_a_negative_decay_rate():
    time = np.arange(0, 25e-9, 3e-12)
    voltage = RAIL + 1e-4 * np.exp(1e8 * time) * np.sin(OMEGA * time)
    fitted, _ = envelope_rate(time, voltage, RAIL, floor_ratio=0)
    print(f"synthetic growth at 100 per us: fitted decay rate {fitted / 1e6:.2f} per us")
    assert fitted == pytest.approx(-1e8, rel=1e-3)


def test_garbled_or_missing_inputs_fail():
    with pytest.raises(ValueError):
        read_waveform("")
    with pytest.raises(ValueError):
        read_waveform("0.0 1.2\n1e-12 1.2 extra\n" * 60)
    with pytest.raises(ValueError):
        read_waveform("time voltage\n" + "0.0 1.2\n" * 200)
    with pytest.raises(ValueError):
        envelope_rate(np.arange(0, 1e-9, 1e-12), np.full(1000, RAIL), RAIL)
    bench, harness, config = BENCH.read_text(), HARNESS.read_text(), CONFIG.read_text()
    with pytest.raises(ValueError):
        bench_options(bench.replace("option method=", "* option method="), harness, config)
    with pytest.raises(ValueError):
        bench_options(bench, harness.replace(".param tran_max_step", "* .param tran_max_step"), config)
    with pytest.raises(ValueError):
        bench_options(bench, harness, config.replace("[spice]", "[other]"))
