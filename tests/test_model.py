"""Real-number model against a plain tank's known answers"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import parameters  # noqa: E402

SOURCES = [ROOT / "model" / "cosqef_model.sv", ROOT / "model" / "cosqef_response.sv"]
CARRIER = 2.44e9
F0 = 2.45e9
L = 1e-9
C = 1 / ((2 * math.pi * F0) ** 2 * L)
G = 2 * math.pi * F0 * C / 30
GM = 0.03
BUFFER = 0.75
SOURCE_TO_GATES = 0.7
K3 = 0.02


def tank_params(slope=0.0, k3=K3):
    """A plain RLC tank of Q 30 at 2.45 GHz, with Gneg of 1 mS at every q code."""
    params = {"carrier_hz": CARRIER, "gm_re": GM, "gm_im": 0.0, "inductance": L, "conductance_slope": slope,
              "buffer_re": BUFFER, "buffer_im": 0.0, "source_to_gates": SOURCE_TO_GATES}
    for code in range(16):
        params[f"tank_g_f{code}"] = G + 1e-3
        params[f"tank_c_f{code}"] = C
    for code in range(32):
        params[f"gneg_q{code}"] = 1e-3
        params[f"cneg_q{code}"] = 0.0
    for point in range(13):
        params[f"compression_v{point}"] = 0.05 * point
        params[f"compression_g{point}"] = k3 * (0.05 * point) ** 2
    return params


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    build = tmp_path_factory.mktemp("icarus")
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(build / "response.vvp"),
                    "-s", "cosqef_response",
                    *map(str, SOURCES)], check=True)
    return build / "response.vvp"


def run_model(vvp, params_file):
    print(f"running the model on {params_file.name}")
    result = subprocess.run(["vvp", "-n", str(vvp), f"+cosqef_params={params_file}", "+q=5", "+f=7"],
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(model_\w+) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def test_plain_tank(icarus, tmp_path):
    path = tmp_path / "params.txt"
    parameters.write(tank_params(), path)
    result, figures = run_model(icarus, path)
    assert result.returncode == 0, result.stdout
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(GM / G * BUFFER), abs=0.01)
    assert figures["model_f0_mhz"] == pytest.approx(F0 / 1e6, abs=0.1)

    # P1dB of a cubic pair: G rises by 10^(1/20) - 1 at the tank amplitude A, with dG = K3 A^2
    amplitude = math.sqrt((10 ** (1 / 20) - 1) * G / K3)
    gates = amplitude * G * 10 ** (1 / 20) / GM
    emf = gates / SOURCE_TO_GATES
    expected_dbm = 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)
    assert figures["model_ip1db_dbm"] == pytest.approx(expected_dbm, abs=0.15)


def test_conductance_slope_moves_the_peak(icarus, tmp_path):
    """G falling with frequency lifts the peak of 1/|G + G' d + j 2C (d - d0)|."""
    slope = -7e-12
    path = tmp_path / "params.txt"
    parameters.write(tank_params(slope=slope), path)
    result, figures = run_model(icarus, path)
    assert result.returncode == 0, result.stdout

    slope_w = slope / (2 * math.pi)
    detune = 2 * math.pi * (F0 - CARRIER)
    peak = (4 * C * C * detune - G * slope_w) / (slope_w ** 2 + 4 * C * C)
    admittance = complex(G + slope_w * peak, 2 * C * (peak - detune))
    assert figures["model_f0_mhz"] == pytest.approx((CARRIER + peak / (2 * math.pi)) / 1e6, abs=0.1)
    assert figures["model_f0_mhz"] - F0 / 1e6 > 3
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(GM * BUFFER / abs(admittance)), abs=0.01)


def test_missing_file_fails(icarus, tmp_path):
    result, figures = run_model(icarus, tmp_path / "absent.txt")
    assert "model_gain_db" not in figures
    assert "cannot open" in result.stdout


def test_garbled_file_fails(icarus, tmp_path):
    path = tmp_path / "params.txt"
    parameters.write(tank_params(), path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("gneg_q9 ")) + "\n")
    result, figures = run_model(icarus, path)
    assert "model_gain_db" not in figures
    assert "expected gneg_q9" in result.stdout
