"""Model parameters from block records"""

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import parameters  # noqa: E402
from parameters import ParameterError  # noqa: E402

W = 2 * math.pi * parameters.CARRIER_HZ
L_OUT = 1.05e-9
C_OUT = 0.15e-12
G_OUT = 8.8e-3
G_OUT_SLOPE = -7e-12
C_BANK = 3.6e-12
C_STEP = 0.06e-12
G_CORE = -5.3e-3
G_CODE = -0.25e-3
GM = complex(-13.6e-3, 0.4e-3)
BUFFER = complex(0.82, -0.11)


def outer_y(frequency):
    w = 2 * math.pi * frequency
    conductance = G_OUT + G_OUT_SLOPE * (frequency - parameters.CARRIER_HZ)
    return conductance, w * C_OUT - 1 / (w * L_OUT)


def record_text(skip=None, garble=None):
    lines = []
    for code in range(16):
        lines.append(f"core_f {code} {G_CORE + 0.01e-3 * code:.9e} {W * (C_BANK + C_STEP * code):.9e}")
    for code in range(32):
        lines.append(f"core_q {code} {G_CORE + G_CODE * code:.9e} {W * (C_BANK + C_STEP * 8) + 1e-6 * code:.9e}")
    lines.append(f"core_gm {GM.real:.9e} {GM.imag:.9e}")
    for frequency in (parameters.CARRIER_HZ * 0.98, parameters.CARRIER_HZ, parameters.CARRIER_HZ * 1.02):
        conductance, susceptance = outer_y(frequency)
        lines.append(f"outer_y {frequency:.9e} {conductance:.9e} {susceptance:.9e}")
    lines.append(f"buffer {BUFFER.real} {BUFFER.imag}")
    for point in range(13):
        amplitude = 0.01 if point == 0 else 0.05 * point
        lines.append(f"compression {amplitude} {-6.7e-3 + 0.01 * amplitude ** 2:.9e} 1e-4")
    lines.append("filter_source_to_gates 0.7")
    if skip is not None:
        lines = [line for line in lines if not line.startswith(skip)]
    if garble is not None:
        lines = [line.replace(garble[0], garble[1], 1) if line.startswith(garble[0].split()[0]) else line
                 for line in lines]
    return "\n".join(["ngspice noise", *lines, "more noise"])


def test_known_tank():
    params = parameters.build(parameters.read_records(record_text()))

    # The outer block's L and C come back from three susceptance points.
    assert params["inductance"] == pytest.approx(L_OUT, rel=1e-6)
    assert params["conductance_slope"] == pytest.approx(G_OUT_SLOPE, rel=1e-6)
    assert params["tank_c_f0"] == pytest.approx(C_BANK + C_OUT, rel=1e-6)
    assert params["tank_c_f15"] == pytest.approx(C_BANK + 15 * C_STEP + C_OUT, rel=1e-6)
    assert params["tank_g_f3"] == pytest.approx(G_CORE + 0.03e-3 + G_OUT, rel=1e-6)

    # Gneg grows with the code, counted from q = 0; the injected current is -y21.
    assert params["gneg_q0"] == 0
    assert params["gneg_q10"] == pytest.approx(-10 * G_CODE, rel=1e-6)
    assert params["cneg_q10"] == pytest.approx(10e-6 / W, rel=1e-6)
    assert params["gm_re"] == pytest.approx(-GM.real)
    assert params["gm_im"] == pytest.approx(-GM.imag)
    assert params["buffer_re"] == pytest.approx(BUFFER.real)
    assert params["buffer_im"] == pytest.approx(BUFFER.imag)

    # Compression counts from the smallest tone, and rises with amplitude.
    assert params["compression_v0"] == 0 and params["compression_g0"] == 0
    assert params["compression_g2"] == pytest.approx(0.01 * (0.1 ** 2 - 0.01 ** 2), rel=1e-6)
    assert params["source_to_gates"] == 0.7


def test_gain_at_trimmed_codes():
    """Model equations at w0 give the filter's gain |Gm buffer / Gnet|."""
    params = parameters.build(parameters.read_records(record_text()))
    conductance = params["tank_g_f7"] - params["gneg_q5"]
    gain = abs(complex(params["gm_re"], params["gm_im"]) * complex(params["buffer_re"], params["buffer_im"])) / conductance
    expected = abs(GM * BUFFER) / (G_CORE + 0.07e-3 + G_OUT - (-5 * G_CODE))
    assert gain == pytest.approx(expected, rel=1e-9)
    capacitance = C_BANK + 7 * C_STEP + C_OUT + 5e-6 / W
    assert parameters.loaded_q(params, 7, 5) == pytest.approx(
        capacitance / math.sqrt(L_OUT * capacitance) / conductance, rel=1e-6)


def test_per_code_steps():
    params = parameters.build(parameters.read_records(record_text()))
    f0, bank_steps, dac_steps = parameters.per_code(params, 5)
    assert all(step > 0 for step in bank_steps)
    assert f0[0] > f0[15]
    assert dac_steps == pytest.approx([-G_CODE] * 31, rel=1e-6)


@pytest.mark.parametrize("record", ["core_f 7", "core_q 31", "core_gm", "outer_y", "buffer", "compression 0.6",
                                    "filter_source_to_gates"])
def test_missing_record_fails(record):
    with pytest.raises(ParameterError):
        parameters.build(parameters.read_records(record_text(skip=record)))


@pytest.mark.parametrize("garble", [("core_f 3 ", "core_f 3 x"), ("buffer 0.82", "buffer nan"),
                                    ("core_q 4 ", "core_q 5 "), ("compression 0.1 ", "compression 0.1 1 "),
                                    ("filter_source_to_gates 0.7", "filter_source_to_gates 0.7 0.7")])
def test_garbled_record_fails(garble):
    with pytest.raises(ParameterError):
        parameters.build(parameters.read_records(record_text(garble=garble)))


def test_outer_admittance_must_be_inductive():
    rows = [(f, *outer_y(f)) for f in (2.39e9, 2.44e9, 2.49e9)]
    flipped = [(f, g, -b) for f, g, b in rows]
    with pytest.raises(ParameterError):
        parameters.fit_outer(flipped)
    with pytest.raises(ParameterError):
        parameters.fit_outer(list(reversed(rows)))


def test_written_order(tmp_path):
    params = parameters.build(parameters.read_records(record_text()))
    path = tmp_path / "params.txt"
    parameters.write(params, path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ")
    keys = [line.split()[0] for line in lines[1:]]
    assert keys == parameters.ORDER
    assert len(keys) == 5 + 32 + 64 + 26 + 3
