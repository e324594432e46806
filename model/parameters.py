# COSQEF model parameters from block simulations

import math

CARRIER_HZ = 2.44e9
F_CODES = 16
Q_CODES = 32
COMPRESSION_POINTS = 13


class ParameterError(Exception):
    pass


def read_records(text):
    """Collect the block decks' echo lines by their first word."""
    records = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in KNOWN_RECORDS:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ParameterError(f"unreadable record: {line.strip()}")
        if len(values) != KNOWN_RECORDS[words[0]]:
            raise ParameterError(f"record with {len(values)} values, not {KNOWN_RECORDS[words[0]]}: {line.strip()}")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise ParameterError(f"record with a value that is not finite: {line.strip()}")
        records.setdefault(words[0], []).append(values)
    return records


KNOWN_RECORDS = {
    "core_f": 3, "core_q": 3, "core_gm": 2, "outer_y": 3, "buffer": 2, "compression": 3,
    "filter_codes": 2, "filter_peak": 4, "filter_source_to_gates": 1,
}


def expect(records, name, count):
    found = records.get(name, [])
    if len(found) != count:
        raise ParameterError(f"expected {count} {name} records, found {len(found)}")
    return found


def coded(records, name, count):
    """Records keyed by their code, every code from 0 to count - 1 exactly once."""
    rows = expect(records, name, count)
    by_code = {}
    for row in rows:
        code = int(round(row[0]))
        if code != row[0] or code in by_code or not 0 <= code < count:
            raise ParameterError(f"{name} record with a bad or repeated code {row[0]}")
        by_code[code] = complex(row[1], row[2])
    return [by_code[code] for code in range(count)]


def fit_outer(rows):
    """G, C, L and dG/df of G + j(wC - 1/(wL)) at the carrier.

    rows are (frequency, G, B) at three frequencies around the carrier; the outer two
    set C, L and the slope of G, the middle one gives G and checks the fit.
    """
    if len(rows) != 3:
        raise ParameterError(f"expected 3 outer admittance points, found {len(rows)}")
    (f_low, _, b_low), (f_mid, g_mid, b_mid), (f_high, _, b_high) = rows
    if not f_low < f_mid < f_high:
        raise ParameterError("outer admittance points are not in rising frequency")
    w_low, w_mid, w_high = (2 * math.pi * f for f in (f_low, f_mid, f_high))

    # solve B = wC - y/w for C and y = 1/L
    determinant = -w_low / w_high + w_high / w_low
    capacitance = (-b_low / w_high + b_high / w_low) / determinant
    reciprocal_l = (w_low * b_high - w_high * b_low) / determinant
    # The spiral's loss and substrate network bend its susceptance, so the fitted
    # capacitance can come out a few tens of fF below zero; only L must be positive.
    if reciprocal_l <= 0:
        raise ParameterError(f"outer admittance is not inductive: 1/L {reciprocal_l:.4g}")
    inductance = 1 / reciprocal_l
    predicted = w_mid * capacitance - 1 / (w_mid * inductance)
    if abs(predicted - b_mid) > 0.02 * abs(b_mid) + 1e-5:
        raise ParameterError(f"outer susceptance at the carrier is {b_mid:.4g} S, the fit gives {predicted:.4g} S")
    slope = (rows[2][1] - rows[0][1]) / (f_high - f_low)
    return g_mid, capacitance, inductance, slope, f_mid


def build(records):
    """Model parameters of one corner from the block and filter records."""
    core_f = coded(records, "core_f", F_CODES)
    core_q = coded(records, "core_q", Q_CODES)
    gm = complex(*expect(records, "core_gm", 1)[0])
    outer_g, outer_c, inductance, slope, outer_hz = fit_outer(expect(records, "outer_y", 3))
    buffer = complex(*expect(records, "buffer", 1)[0])
    compression = expect(records, "compression", COMPRESSION_POINTS)
    source_to_gates = expect(records, "filter_source_to_gates", 1)[0][0]
    if abs(outer_hz - CARRIER_HZ) > 1e3:
        raise ParameterError(f"outer admittance taken at {outer_hz:.6g} Hz, not at the carrier")

    w = 2 * math.pi * CARRIER_HZ
    params = {"carrier_hz": CARRIER_HZ, "gm_re": -gm.real, "gm_im": -gm.imag, "inductance": inductance,
              "conductance_slope": slope}

    # tank at every f code with q = 0: core plus the outer block
    tank_g = [y.real + outer_g for y in core_f]
    tank_c = [y.imag / w + outer_c for y in core_f]
    if min(tank_c) <= 0:
        raise ParameterError(f"tank capacitance {min(tank_c):.4g} F is not positive")

    # negative-gm pair's share at every q code, counted from q = 0
    gneg = [core_q[0].real - y.real for y in core_q]
    cneg = [(y.imag - core_q[0].imag) / w for y in core_q]
    for code in range(F_CODES):
        params[f"tank_g_f{code}"] = tank_g[code]
        params[f"tank_c_f{code}"] = tank_c[code]
    for code in range(Q_CODES):
        params[f"gneg_q{code}"] = gneg[code]
        params[f"cneg_q{code}"] = cneg[code]

    # conductance rise with amplitude, from the smallest tone's conductance
    amplitudes = [row[0] for row in compression]
    conductances = [row[1] for row in compression]
    if any(later <= earlier for earlier, later in zip(amplitudes, amplitudes[1:])):
        raise ParameterError("compression amplitudes do not rise")
    if amplitudes[0] > 0.02:
        raise ParameterError(f"smallest compression tone is {amplitudes[0]} V, too large for a reference")
    params["compression_v0"] = 0.0
    params["compression_g0"] = 0.0
    for point in range(1, COMPRESSION_POINTS):
        params[f"compression_v{point}"] = amplitudes[point]
        params[f"compression_g{point}"] = conductances[point] - conductances[0]

    params["buffer_re"] = buffer.real
    params["buffer_im"] = buffer.imag
    params["source_to_gates"] = source_to_gates
    return params


ORDER = (["carrier_hz", "gm_re", "gm_im", "inductance", "conductance_slope"]
         + [key for code in range(F_CODES) for key in (f"tank_g_f{code}", f"tank_c_f{code}")]
         + [key for code in range(Q_CODES) for key in (f"gneg_q{code}", f"cneg_q{code}")]
         + [key for point in range(COMPRESSION_POINTS) for key in (f"compression_v{point}", f"compression_g{point}")]
         + ["buffer_re", "buffer_im", "source_to_gates"])


def write(params, path, note="COSQEF model parameters"):
    """Write the parameters in the order that cosqef_model reads them, after a note line."""
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for key in ORDER:
            handle.write(f"{key} {params[key]:.9e}\n")


def per_code(params, q_code):
    """f0 of every f code at the given q code, and Gneg's step at every q code."""
    f0 = []
    for code in range(F_CODES):
        capacitance = params[f"tank_c_f{code}"] + params[f"cneg_q{q_code}"]
        f0.append(1 / (2 * math.pi * math.sqrt(params["inductance"] * capacitance)))
    bank_steps = [f0[code] - f0[code + 1] for code in range(F_CODES - 1)]
    dac_steps = [params[f"gneg_q{code + 1}"] - params[f"gneg_q{code}"] for code in range(Q_CODES - 1)]
    return f0, bank_steps, dac_steps


def loaded_q(params, f_code, q_code):
    """Small-signal loaded Q of the model's tank at the given codes."""
    capacitance = params[f"tank_c_f{f_code}"] + params[f"cneg_q{q_code}"]
    conductance = params[f"tank_g_f{f_code}"] - params[f"gneg_q{q_code}"]
    w0 = 1 / math.sqrt(params["inductance"] * capacitance)
    return w0 * capacitance / conductance
