"""Tapered inductor model tests"""

import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import inductor  # noqa: E402

UM = 1e-6
SUBCIRCUIT = ROOT / "spice" / "cosqef_inductor.spice"

# Reference process of "An RF LC Q-enhanced CMOS filter using integrated inductors with layout
# optimization" (Tables 2.2 and 3.5). It states no metal thickness and no underpass oxide, so the
# thickness is fitted to Table 4.1 below and the underpass uses the substrate oxide figure.
REFERENCE_OXIDE = 8.85e-12 * 1.0 / 600e-6
REFERENCE = inductor.Process(
    resistivity=2.65e-8,
    thickness=2.6e-6,
    tc1=0.0,
    oxide_capacitance=REFERENCE_OXIDE,
    crossover_capacitance=REFERENCE_OXIDE,
    substrate_conductance=2.43e5,
    substrate_capacitance=4.0e-6,
)
REFERENCE_FREQUENCY = 2.44e9

# Table 4.1: w, d_in, n, delta_w (um), R (Ohm), Q at 2.44 GHz
TABLE_4_1 = [
    (7.75, 68.8, 2.5, 0.0, 1.4, 11.0),
    (5.5, 47.5, 3.0, 0.75, 1.133, 13.55),
]

# Table 3.2 (geometry of Table 3.1: w 10.5 um, d_in 134 um, n 2.5, space 1.5 um from section 2.4).
# Its first row is the first row of Table 3.9, which section 3.4 states at 2.44 GHz.
# Columns: delta_w (um), d_out (um), L model (nH), Q model
TABLE_3_2 = [
    (0.0, 191, 2.01, 16.30),
    (0.1, 194, 2.01, 16.91),
    (0.25, 199, 2.00, 17.71),
    (0.5, 205, 1.98, 18.95),
    (1.0, 220, 1.96, 21.19),
    (2.5, 257, 1.93, 26.85),
]

# The reference leaves its segment end convention and thickness unstated. The segment sum here
# differs from its eq. 2.2 by 1.1% at fixed width and its d_out column is rounded to 1 um,
# so 2% on L, 3% on Q and d_out. A factor of 2 in any term of Rs or L is far outside.
TOLERANCE_L = 0.02
TOLERANCE_Q = 0.03
TOLERANCE_DOUT = 0.03


def reference_geometry(width, inner, turns, step):
    return inductor.Geometry(turns=turns, inner=inner * UM, width=width * UM, step=step * UM, spacing=1.5 * UM)


def fitted_reference():
    width, inner, turns, step, resistance, _ = TABLE_4_1[0]
    geometry = reference_geometry(width, inner, turns, step)
    low, high = 1.0e-6, 6.0e-6
    for _ in range(60):
        middle = (low + high) / 2
        trial = replace(REFERENCE, thickness=middle)
        if inductor.pi_model(geometry, trial, REFERENCE_FREQUENCY)["rs"] > resistance:
            low = middle
        else:
            high = middle
    return replace(REFERENCE, thickness=(low + high) / 2)


def relative(value, target):
    return abs(value / target - 1)


# Reference tables

def test_reference_thickness_and_table_4_1():
    process = fitted_reference()
    print(f"fitted reference thickness {process.thickness / UM:.3f} um")
    assert 2.0 * UM < process.thickness < 3.5 * UM

    for width, inner, turns, step, resistance, quality in TABLE_4_1:
        geometry = reference_geometry(width, inner, turns, step)
        model = inductor.pi_model(geometry, process, REFERENCE_FREQUENCY)
        impedance = inductor.single_ended_impedance(model, REFERENCE_FREQUENCY)
        q = impedance.imag / impedance.real
        print(f"table 4.1 dw {step}: R {model['rs']:.3f}/{resistance} Ohm, Q {q:.2f}/{quality}")
        assert relative(model["rs"], resistance) < TOLERANCE_Q
        assert relative(q, quality) < TOLERANCE_Q


def test_table_3_2():
    process = fitted_reference()
    qualities = []
    for step, outer, inductance, quality in TABLE_3_2:
        geometry = reference_geometry(10.5, 134, 2.5, step)
        model = inductor.pi_model(geometry, process, REFERENCE_FREQUENCY)
        impedance = inductor.single_ended_impedance(model, REFERENCE_FREQUENCY)
        q = impedance.imag / impedance.real
        qualities.append(q)
        dout = inductor.outer_diameter(geometry) / UM
        print(f"table 3.2 dw {step}: d_out {dout:.1f}/{outer} um, L {model['ls'] * 1e9:.3f}/{inductance} nH,"
              f" Q {q:.2f}/{quality}")
        assert relative(dout, outer) < TOLERANCE_DOUT
        assert relative(model["ls"] * 1e9, inductance) < TOLERANCE_L
        assert relative(q, quality) < TOLERANCE_Q

    # Check the taper raises Q at every step
    assert np.all(np.diff(qualities) > 0)


# SG13G2 spiral

def test_design_targets():
    parts = inductor.elements()
    nominal = inductor.figures(parts)
    low_q = inductor.figures(parts, q6=1)
    high_q = inductor.figures(parts, q9=1)
    print(f"model: L {nominal['l'] * 1e9:.4f} nH, Q {nominal['q']:.3f}, Rp {nominal['rp']:.1f} Ohm,"
          f" Q with ind_q6=1 {low_q['q']:.3f}, Q with ind_q9=1 {high_q['q']:.3f}")
    assert relative(nominal["l"], 1.0e-9) < 0.02
    assert relative(nominal["q"], 7.8) < 0.02
    assert relative(low_q["q"], 6.0) < 0.02
    assert relative(low_q["l"], 1.0e-9) < 0.02
    assert relative(high_q["q"], 9.0) < 0.02
    assert relative(high_q["l"], 1.0e-9) < 0.02
    assert 110 < nominal["rp"] < 130


def test_quality_falls_with_temperature():
    parts = inductor.elements()
    qualities = [inductor.figures(parts, temperature=t)["q"] for t in (-20.0, 27.0, 85.0)]
    print("model Q at -20/27/85 C: " + ", ".join(f"{q:.3f}" for q in qualities))
    assert qualities[0] > qualities[1] > qualities[2]


def test_resistance_split():
    model = inductor.pi_model(inductor.GEOMETRY, inductor.SG13G2_TM2)
    parts = inductor.elements()
    assert relative(2 * (parts.dc_part + parts.skin_part), model["rs"]) < 1e-9

    # Compare the linear split with the root sum at 85 C, where the skin part follows sqrt(rho)
    alpha = inductor.SG13G2_TM2.tc1
    delta = 85.0 - inductor.TNOM
    exact = np.hypot(model["rdc"] * (1 + alpha * delta), model["rac"] * np.sqrt(1 + alpha * delta))
    linear = 2 * (parts.dc_part * (1 + alpha * delta) + parts.skin_part * (1 + alpha * delta / 2))
    print(f"Rs at 85 C: root sum {exact:.4f} Ohm, split {linear:.4f} Ohm")
    assert relative(linear, exact) < 0.01


def test_half_coupling_symmetric_winding():
    coupling, total = inductor.half_coupling(inductor.GEOMETRY, inductor.SG13G2_TM2)
    wheeler = inductor.series_inductance(inductor.GEOMETRY)
    print(f"half coupling {coupling:.3f}, Greenhouse {total * 1e9:.3f} nH, Wheeler {wheeler * 1e9:.3f} nH")
    assert 0.4 < coupling < 0.8
    assert relative(total, wheeler) < 0.10


# Generated subcircuit

def run_check(path):
    return subprocess.run([sys.executable, str(ROOT / "model" / "inductor.py"), "--check", str(path)],
                          capture_output=True, text=True)


def test_committed_subcircuit_is_current():
    result = run_check(SUBCIRCUIT)
    print(result.stdout.strip())
    assert result.returncode == 0
    assert SUBCIRCUIT.read_text().splitlines()[0] == "* generated by model/inductor.py; do not edit"


def test_check_rejects_garbled_and_missing(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(SUBCIRCUIT.read_text().replace("Khalves Lhalf_p Lhalf_n 0.", "Khalves Lhalf_p Lhalf_n 0.9"))
    result = run_check(garbled)
    print(result.stdout.strip())
    assert result.returncode != 0
    result = run_check(tmp_path / "missing.spice")
    print(result.stdout.strip())
    assert result.returncode != 0


# ngspice AC run

TEMPERATURES = (-20, 27, 85)
RUNS = [(0, 0, t) for t in TEMPERATURES] + [(1, 0, 27), (0, 1, 27)]
RECORD = re.compile(r"^impedance q6=(\d) q9=(\d) temp=(-?\d+) real=(\S+) imag=(\S+)$", re.M)


def ac_deck():
    lines = [
        "* cosqef_inductor differential impedance",
        ".param ind_q6=0 ind_q9=0",
        f".include {SUBCIRCUIT}",
        "xind p n 0 sub cosqef_inductor",
        "vsub sub 0 0",
        "iport n p dc 0 ac 1",
        ".control",
    ]

    # Write each temperature out, because option temp=$var inside foreach fails to parse
    for q6, q9, temperature in RUNS:
        lines += [f"alterparam ind_q6={q6}", f"alterparam ind_q9={q9}", "reset"]
        lines += [
            f"option temp={temperature}",
            f"ac lin 1 {inductor.FREQUENCY:g} {inductor.FREQUENCY:g}",
            "let zr = real(v(p)-v(n))",
            "let zi = imag(v(p)-v(n))",
            f'echo "impedance q6={q6} q9={q9} temp={temperature} real=$&zr imag=$&zi"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_impedances(text):
    found = {}
    for q6, q9, temperature, real, imag in RECORD.findall(text):
        found[(int(q6), int(q9), int(temperature))] = complex(float(real), float(imag))
    missing = [key for key in RUNS if key not in found]
    if missing:
        raise ValueError(f"ngspice output lacks impedance records {missing}")
    if re.search(r"^\s*error", text, re.I | re.M):
        raise ValueError("ngspice reported an error")
    return found


def test_parser_rejects_garbled_output():
    good = "\n".join(f"impedance q6=0 q9=0 temp={t} real=2.0 imag=15.0" for t in TEMPERATURES)
    good += "\nimpedance q6=1 q9=0 temp=27 real=2.5 imag=15.0"
    good += "\nimpedance q6=0 q9=1 temp=27 real=1.7 imag=15.0\n"
    assert len(parse_impedances(good)) == 5
    with pytest.raises(ValueError):
        parse_impedances(good.replace("real=2.5", "real=nan?"))
    with pytest.raises(ValueError):
        parse_impedances(good.replace("q9=1", "q9=x"))
    with pytest.raises(ValueError):
        parse_impedances(good.replace("temp=85", "temp=x"))
    with pytest.raises(ValueError):
        parse_impedances(good + "Error: unknown subckt\n")
    with pytest.raises(ValueError):
        parse_impedances("")


def test_substrate_has_its_own_port():
    text = SUBCIRCUIT.read_text()
    header = re.search(r"^\.subckt cosqef_inductor (.+)$", text, re.M)
    assert header is not None, "no cosqef_inductor subcircuit"
    assert header.group(1).split() == ["p", "n", "ct", "sub"]
    body = [line.split() for line in text.splitlines() if line and line[0] in "RLCK"]
    print(f"{len(body)} elements, substrate port {header.group(1).split()[-1]}")
    assert [fields[0] for fields in body if "0" in fields[1:3]] == []
    assert sum("sub" in fields[1:3] for fields in body) == 4


def test_ngspice_matches_model(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "inductor_ac.cir").write_text(ac_deck())
    print(f"running ngspice in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", "inductor_ac.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    impedances = parse_impedances(result.stdout + result.stderr)

    parts = inductor.elements()
    omega = 2 * np.pi * inductor.FREQUENCY
    qualities = {}
    for (q6, q9, temperature), impedance in sorted(impedances.items()):
        expected = inductor.figures(parts, temperature=temperature, q6=q6, q9=q9)
        inductance = impedance.imag / omega
        quality = impedance.imag / impedance.real
        rp = abs(impedance) ** 2 / impedance.real
        qualities[(q6, q9, temperature)] = quality
        print(f"ngspice ind_q6={q6} ind_q9={q9} {temperature:4d} C: L {inductance * 1e9:.4f} nH, Q {quality:.3f},"
              f" Rp {rp:.1f} Ohm (model L {expected['l'] * 1e9:.4f} nH, Q {expected['q']:.3f})")
        assert relative(inductance, expected["l"]) < 0.03
        assert relative(quality, expected["q"]) < 0.03

    assert qualities[(0, 0, -20)] > qualities[(0, 0, 27)] > qualities[(0, 0, 85)]
    assert relative(qualities[(0, 0, 27)], 7.8) < 0.02
    assert relative(qualities[(1, 0, 27)], 6.0) < 0.02
    assert relative(qualities[(0, 1, 27)], 9.0) < 0.02
