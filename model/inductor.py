#!/usr/bin/env python3
"""Tapered spiral inductor model"""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

MU0 = 4e-7 * np.pi
EPS0 = 8.854e-12
FREQUENCY = 2.44e9
TNOM = 27.0
L_TARGET = 1.0e-9
Q_TARGET = 7.8
Q_LOW = 6.0
Q_HIGH = 9.0
GRID = 5e-9
DEFAULT_OUTPUT = Path(__file__).resolve().parent.parent / "spice" / "cosqef_inductor.spice"


@dataclass(frozen=True)
class Process:
    resistivity: float          # ohm m
    thickness: float            # m
    tc1: float                  # 1/K of the resistivity
    oxide_capacitance: float    # F/m2, spiral to substrate
    crossover_capacitance: float  # F/m2, spiral to underpass
    substrate_conductance: float  # S/m2
    substrate_capacitance: float  # F/m2
    skin_factor: float = 1.0


@dataclass(frozen=True)
class Geometry:
    turns: float
    inner: float     # inner diameter, m
    width: float     # innermost segment width, m
    step: float      # width added per segment, m
    spacing: float   # m


# SG13G2 TopMetal2 over field oxide, from "SG13G2 Process Specification" (Rev. 1.2).
# RSTM2 11 mOhm/sq and TC1RSTM2 3800 ppm/K (section 2.13), TTM2 3 um (section 2.16).
TM2_THICKNESS = 3.0e-6
TM2_SHEET = 11e-3
# Oxide permittivity from CATOPMET2 13 aF/um2 across TILTM2 2.8 um (sections 2.16, 2.17).
OXIDE_PERMITTIVITY = 13e-18 / 1e-12 * 2.8e-6
# Height of TopMetal2 above silicon: TSTI + TILD0 + TMET1 + 4 x (TILD + TMET) + TILDTM1 + TTM1 + TILTM2 (section 2.16)
OXIDE_HEIGHT = (0.40 + 0.64 + 0.42 + 4 * (0.54 + 0.49) + 0.85 + 2.00 + 2.80) * 1e-6
# Bulk 50 Ohm cm (RSBLK, section 2.13). The specification gives no wafer thickness, so the
# effective substrate height of the reference's own data is used (see substrate_height below).
SUBSTRATE_RESISTIVITY = 0.50
SILICON_PERMITTIVITY = 11.9 * EPS0


def substrate_height():
    # The reference's 4.0e-6 F/m2 (Table 2.2) is eps_si / h, so h is about 26 um.
    return SILICON_PERMITTIVITY / 4.0e-6


SG13G2_TM2 = Process(
    resistivity=TM2_SHEET * TM2_THICKNESS,
    thickness=TM2_THICKNESS,
    tc1=3800e-6,
    oxide_capacitance=OXIDE_PERMITTIVITY / OXIDE_HEIGHT,
    crossover_capacitance=13e-18 / 1e-12,
    substrate_conductance=1.0 / SUBSTRATE_RESISTIVITY / substrate_height(),
    substrate_capacitance=SILICON_PERMITTIVITY / substrate_height(),
)

# Chosen spiral, from --solve 2 1.0 2.0. Two turns keep the inner diameter near 100 um, away
# from the field peak at the centre. Space is the TopMetal2 minimum (TM2.b, "SG13G2 Layout
# Rules" section 5.25), and the 3.03 um innermost track clears the 2.0 um minimum width (TM2.a).
GEOMETRY = Geometry(turns=2, inner=100.955e-6, width=3.030e-6, step=1.0e-6, spacing=2.0e-6)


# Segments

def segments(geometry):
    """Centre offsets, lengths and widths of the segments, innermost first."""
    count = int(round(4 * geometry.turns))
    widths = geometry.width + np.arange(count) * geometry.step
    edge = np.full(4, geometry.inner / 2)
    centre = np.zeros(count + 2)
    for index in range(count):
        side = index % 4
        centre[index + 1] = edge[side] + widths[index] / 2
        edge[side] += widths[index] + geometry.spacing

    # Close the ends as if a segment of the same width sat before the first and after the last
    centre[0] = geometry.inner / 2 + widths[0] / 2
    centre[-1] = edge[count % 4] + widths[-1] / 2
    lengths = centre[:-2] + centre[2:]
    outer = edge - geometry.spacing
    return centre[1:-1], lengths, widths, outer


def outer_diameter(geometry):
    outer = segments(geometry)[3]
    return max(outer[0] + outer[2], outer[1] + outer[3])


# Pi-model of the whole winding

def series_inductance(geometry):
    outer = outer_diameter(geometry)
    average = (outer + geometry.inner) / 2
    fill = (outer - geometry.inner) / (outer + geometry.inner)
    return 2.34 * MU0 * geometry.turns ** 2 * average / (1 + 2.75 * fill)


def skin_depth(resistivity, frequency):
    return np.sqrt(resistivity / (np.pi * MU0 * frequency))


def series_resistance(geometry, process, frequency):
    """DC and high-frequency parts, (eq. 3.9a) and (eq. 3.9b)."""
    _, lengths, widths, _ = segments(geometry)
    depth = skin_depth(process.resistivity, frequency)
    dc = process.resistivity / process.thickness * np.sum(lengths / widths)
    skin = process.skin_factor * process.resistivity / (2 * depth) * np.sum(lengths / (widths + process.thickness))
    return dc, skin


def pi_model(geometry, process, frequency=FREQUENCY):
    _, lengths, widths, _ = segments(geometry)
    area = np.sum(lengths * widths)
    dc, skin = series_resistance(geometry, process, frequency)
    overlaps = int(np.floor(geometry.turns)) + 1

    # Rsi follows the text of section 3.2.1 e), segment conductances summed then inverted
    return {
        "ls": series_inductance(geometry),
        "rs": float(np.hypot(dc, skin)),
        "rdc": dc,
        "rac": skin,
        "cs": overlaps * geometry.width ** 2 * process.crossover_capacitance,
        "cox": 0.5 * process.oxide_capacitance * area,
        "csi": 0.5 * process.substrate_capacitance * area,
        "rsi": 2.0 / (process.substrate_conductance * area),
    }


def shunt_admittance(model, omega):
    substrate = 1.0 / model["rsi"] + 1j * omega * model["csi"]
    oxide = 1j * omega * model["cox"]
    return oxide * substrate / (oxide + substrate)


def single_ended_impedance(model, frequency):
    """Port 2 grounded, as used for the quality factor of (eq. 2.27)."""
    omega = 2 * np.pi * frequency
    series = model["rs"] + 1j * omega * model["ls"]
    admittance = 1 / series + 1j * omega * model["cs"] + shunt_admittance(model, omega)
    return 1 / admittance


# Coupling between the two halves

def _bar_inductance(length, thickness_sum):
    return MU0 * length / (2 * np.pi) * (np.log(2 * length / thickness_sum) + 0.50049 + thickness_sum / (3 * length))


def _filament_mutual(first, second, distance):
    def term(u):
        return u * np.arcsinh(u / distance) - np.sqrt(u * u + distance * distance)

    (a1, b1), (a2, b2) = first, second
    return MU0 / (4 * np.pi) * (term(b1 - a2) - term(b1 - b2) - term(a1 - a2) + term(a1 - b2))


def half_coupling(geometry, process):
    """Coupling factor of the two halves and the whole inductance, by Greenhouse partial inductances.

    A symmetric centre-tapped winding crosses the axis once a turn, so each half holds
    one half-turn of every turn, on alternate sides of the axis.
    """
    centre, _, widths, _ = segments(geometry)
    count = len(widths)
    pieces = []   # axis, offset, start, end, width, half
    for index in range(count):
        side = index % 4
        previous = centre[index - 1] if index else geometry.inner / 2 + widths[0] / 2
        following = centre[index + 1] if index + 1 < count else segments(geometry)[3][(index + 1) % 4] + widths[-1] / 2
        turn = index // 4
        if side == 0:
            pieces.append(("y", -centre[index], previous, -following, widths[index], turn % 2))
        elif side == 2:
            pieces.append(("y", centre[index], -previous, following, widths[index], 1 - turn % 2))
        else:
            offset = -centre[index] if side == 1 else centre[index]
            start, end = (-previous, following) if side == 1 else (previous, -following)
            for low, high in ((start, 0.0), (0.0, end)):
                axis_side = 0 if min(low, high) < 0 else 1
                pieces.append(("x", offset, low, high, widths[index], axis_side ^ turn % 2))

    matrix = np.zeros((2, 2))
    for i, (axis_i, offset_i, start_i, end_i, width_i, half_i) in enumerate(pieces):
        for j, (axis_j, offset_j, start_j, end_j, width_j, half_j) in enumerate(pieces):
            if axis_i != axis_j:
                continue
            if i == j:
                matrix[half_i, half_i] += _bar_inductance(abs(end_i - start_i), width_i + process.thickness)
                continue
            sign = np.sign(end_i - start_i) * np.sign(end_j - start_j)
            distance = max(abs(offset_i - offset_j), 0.2235 * (width_i + width_j) / 2 + 0.2235 * process.thickness)
            span_i = sorted((start_i, end_i))
            span_j = sorted((start_j, end_j))
            matrix[half_i, half_j] += sign * _filament_mutual(span_i, span_j, distance)
    return matrix[0, 1] / np.sqrt(matrix[0, 0] * matrix[1, 1]), matrix.sum()


# Differential subcircuit

@dataclass(frozen=True)
class Elements:
    half_inductance: float
    coupling: float
    dc_part: float       # per half, carries the full metal coefficient
    skin_part: float     # per half, carries half of it
    cs: float
    cox: float
    csi: float
    rsi: float
    tc1: float
    q6_scale: float = 1.0
    q9_scale: float = 1.0


def elements(geometry=GEOMETRY, process=SG13G2_TM2, frequency=FREQUENCY):
    model = pi_model(geometry, process, frequency)
    coupling, _ = half_coupling(geometry, process)

    # Split Rs = sqrt(Rdc^2 + Rac^2) into Rdc^2/Rs + Rac^2/Rs. The two parts add to Rs and,
    # with coefficients tc1 and tc1/2, give the first-order temperature slope of the root sum.
    rs = model["rs"]
    result = Elements(
        half_inductance=model["ls"] / (2 * (1 + coupling)),
        coupling=coupling,
        dc_part=model["rdc"] ** 2 / rs / 2,
        skin_part=model["rac"] ** 2 / rs / 2,
        cs=model["cs"],
        cox=model["cox"],
        csi=model["csi"],
        rsi=model["rsi"],
        tc1=process.tc1,
    )
    return replace(result, q6_scale=solve_scale(result, Q_LOW, frequency),
                   q9_scale=solve_scale(result, Q_HIGH, frequency))


def differential_impedance(parts, frequency=FREQUENCY, temperature=TNOM, q6=0, q9=0):
    """Impedance from p to n with ct grounded, exactly as the subcircuit is written."""
    omega = 2 * np.pi * frequency
    scale = 1 + q6 * (parts.q6_scale - 1) + q9 * (parts.q9_scale - 1)
    delta = temperature - TNOM
    resistance = scale * (parts.dc_part * (1 + parts.tc1 * delta) + parts.skin_part * (1 + parts.tc1 / 2 * delta))

    # Odd mode: p and n swing opposite and ct stays still, so each half sees L(1 + k)
    series = resistance + 1j * omega * parts.half_inductance * (1 + parts.coupling)
    shunt = shunt_admittance({"cox": parts.cox, "csi": parts.csi, "rsi": parts.rsi}, omega)
    admittance = 1 / series + shunt + 2j * omega * parts.cs
    return 2 / admittance


def figures(parts, frequency=FREQUENCY, temperature=TNOM, q6=0, q9=0):
    impedance = differential_impedance(parts, frequency, temperature, q6, q9)
    omega = 2 * np.pi * frequency
    quality = impedance.imag / impedance.real
    inductance = impedance.imag / omega
    return {"l": inductance, "q": quality, "rp": abs(impedance) ** 2 / impedance.real}


def solve_scale(parts, quality, frequency=FREQUENCY):
    """Factor on every loss resistor that sets the spiral's Q at 27 C."""
    low, high = 0.1, 4.0
    for _ in range(60):
        middle = (low + high) / 2
        trial = replace(parts, q6_scale=middle)
        if figures(trial, frequency, q6=1)["q"] > quality:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Geometry search

def solve_geometry(turns, step, spacing, process=SG13G2_TM2):
    """Inner diameter and width giving L_TARGET and Q_TARGET, snapped to the layout grid."""

    def with_inner(width):
        low, high = 5e-6, 400e-6
        for _ in range(50):
            middle = (low + high) / 2
            trial = Geometry(turns, middle, width, step, spacing)
            if figures(elements(trial, process))["l"] < L_TARGET:
                low = middle
            else:
                high = middle
        return Geometry(turns, (low + high) / 2, width, step, spacing)

    low, high = 2.0e-6, 30e-6
    for _ in range(40):
        middle = (low + high) / 2
        if figures(elements(with_inner(middle), process))["q"] < Q_TARGET:
            low = middle
        else:
            high = middle
    best = with_inner((low + high) / 2)
    return replace(best, inner=round(best.inner / GRID) * GRID, width=round(best.width / GRID) * GRID)


# Netlist

def _value(number):
    return f"{number:.6g}"


def netlist(geometry=GEOMETRY, process=SG13G2_TM2):
    parts = elements(geometry, process)
    nominal = figures(parts)
    low_q = figures(parts, q6=1)
    high_q = figures(parts, q9=1)
    scale = f"(1+ind_q6*({_value(parts.q6_scale)}-1)+ind_q9*({_value(parts.q9_scale)}-1))"
    skin_tc = _value(parts.tc1 / 2)
    lines = [
        "* generated by model/inductor.py; do not edit",
        "* Tapered TopMetal2 spiral, differential pi-model with centre tap",
        f"* turns {geometry.turns:g}, inner diameter {geometry.inner * 1e6:.3f} um, width {geometry.width * 1e6:.3f} um"
        f" + {geometry.step * 1e6:.3f} um per segment, space {geometry.spacing * 1e6:.3f} um,"
        f" outer diameter {outer_diameter(geometry) * 1e6:.3f} um",
        f"* at {FREQUENCY / 1e9:g} GHz and {TNOM:g} C: L {nominal['l'] * 1e9:.4f} nH, Q {nominal['q']:.3f},"
        f" parallel loss {nominal['rp']:.2f} Ohm; with ind_q6=1: Q {low_q['q']:.3f}; with ind_q9=1: Q {high_q['q']:.3f}",
        "* needs the global parameters ind_q6 and ind_q9 (0 or 1, at most one of them 1)",
        ".subckt cosqef_inductor p n ct sub",
        f"Rdc_p p dc_p r={{{_value(parts.dc_part)}*{scale}}} tc1={_value(parts.tc1)}",
        f"Rskin_p dc_p skin_p r={{{_value(parts.skin_part)}*{scale}}} tc1={skin_tc}",
        f"Lhalf_p skin_p ct {_value(parts.half_inductance)}",
        f"Lhalf_n ct skin_n {_value(parts.half_inductance)}",
        f"Rskin_n skin_n dc_n r={{{_value(parts.skin_part)}*{scale}}} tc1={skin_tc}",
        f"Rdc_n dc_n n r={{{_value(parts.dc_part)}*{scale}}} tc1={_value(parts.tc1)}",
        f"Khalves Lhalf_p Lhalf_n {_value(parts.coupling)}",
        f"Cs p n {_value(parts.cs)}",
        f"Cox_p p sub_p {_value(parts.cox)}",
        f"Csi_p sub_p sub {_value(parts.csi)}",
        f"Rsi_p sub_p sub {_value(parts.rsi)}",
        f"Cox_n n sub_n {_value(parts.cox)}",
        f"Csi_n sub_n sub {_value(parts.csi)}",
        f"Rsi_n sub_n sub {_value(parts.rsi)}",
        ".ends cosqef_inductor",
    ]
    return "\n".join(lines) + "\n"


def summary(geometry=GEOMETRY, process=SG13G2_TM2):
    parts = elements(geometry, process)
    model = pi_model(geometry, process)
    _, greenhouse = half_coupling(geometry, process)
    rows = [
        f"outer diameter {outer_diameter(geometry) * 1e6:.3f} um",
        f"Ls {model['ls'] * 1e9:.4f} nH (Greenhouse sum {greenhouse * 1e9:.4f} nH), half coupling {parts.coupling:.4f}",
        f"Rs {model['rs']:.4f} Ohm (dc {model['rdc']:.4f}, skin {model['rac']:.4f}), Cs {model['cs'] * 1e15:.4f} fF",
        f"Cox {model['cox'] * 1e15:.3f} fF, Csi {model['csi'] * 1e15:.3f} fF, Rsi {model['rsi']:.1f} Ohm per side",
        f"ind_q6 resistance scale {parts.q6_scale:.5f}, ind_q9 resistance scale {parts.q9_scale:.5f}",
        "temp_c  ind_q6  ind_q9  l_nh     q       rp_ohm",
    ]
    for q6, q9 in ((0, 0), (1, 0), (0, 1)):
        for temperature in (-20.0, 27.0, 85.0):
            result = figures(parts, temperature=temperature, q6=q6, q9=q9)
            rows.append(f"{temperature:6.0f}  {q6:6d}  {q9:6d}  {result['l'] * 1e9:.4f}  {result['q']:.4f}"
                        f"  {result['rp']:.2f}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tapered spiral pi-model and its SPICE subcircuit")
    parser.add_argument("--write", type=Path, default=DEFAULT_OUTPUT, help="subcircuit file to write")
    parser.add_argument("--check", type=Path, nargs="?", const=DEFAULT_OUTPUT,
                        help="compare a committed subcircuit file with a fresh one and write nothing")
    parser.add_argument("--solve", nargs=3, type=float, metavar=("TURNS", "STEP_UM", "SPACE_UM"),
                        help="search inner diameter and width for the L and Q targets")
    args = parser.parse_args(argv)

    if args.solve:
        turns, step, spacing = args.solve
        found = solve_geometry(turns, step * 1e-6, spacing * 1e-6)
        print(f"turns {turns:g} inner {found.inner * 1e6:.3f} um width {found.width * 1e6:.3f} um")
        print(summary(found))
        return 0

    fresh = netlist()
    if args.check:
        if not args.check.is_file():
            print(f"FAIL {args.check}: missing")
            return 1
        if args.check.read_text() != fresh:
            print(f"FAIL {args.check}: differs from a fresh run of model/inductor.py")
            return 1
        print(f"PASS {args.check}: current")
        return 0

    print(summary())
    args.write.write_text(fresh)
    print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
