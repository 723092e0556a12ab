"""Designs the package trace ladder and writes benches/parts/trace.sp."""

import argparse
import sys
from pathlib import Path

import numpy as np

IMPEDANCE = 25.0
DELAY = 80e-12
SECTIONS = 100
LOSS_DB = 2.0
LOSS_FREQUENCY = 12.8e9
DC_RESISTANCE = 0.3
LOSS_TANGENT = 0.015

# Branch corners are spread beyond the fitted band on both sides, so neither end of the band
# sees the truncation of the sum.
BRANCH_CORNERS = 2 * np.pi * np.geomspace(30e6, 3e12, 9)
FIT_FREQUENCIES = np.geomspace(100e6, 300e9, 300)

# Wideband Debye limits of the dielectric, far outside every frequency the ladder is used at
DEBYE_LOW = 2 * np.pi * 1e6
DEBYE_HIGH = 2 * np.pi * 1e13

OUTPUT = Path(__file__).resolve().parents[1] / "benches" / "parts" / "trace.sp"


def rounded(values, digits=6):
    return np.array([float(f"{value:.{digits}g}") for value in np.atleast_1d(values)])


def branch_weights(target):
    """Least-squares weights w_k of sum w_k s/(s+p_k) against target(s), relative error, both parts."""
    s = 2j * np.pi * FIT_FREQUENCIES
    basis = s[:, None] / (s[:, None] + BRANCH_CORNERS[None, :])
    goal = target(s)
    scaled = basis / np.abs(goal)[:, None]
    matrix = np.vstack([scaled.real, scaled.imag])
    right = np.concatenate([(goal / np.abs(goal)).real, (goal / np.abs(goal)).imag])
    weights = np.linalg.lstsq(matrix, right, rcond=None)[0]
    if np.any(weights <= 0):
        raise ValueError("a branch came out with a negative value; move the corners")
    return weights


def design(skin_resistance):
    """Whole-line element values for a given skin resistance at LOSS_FREQUENCY."""
    reference = 2j * np.pi * LOSS_FREQUENCY

    # SKIN EFFECT
    # Z(s) = K sqrt(s) as parallel R-L branches in series. Branch k is R_k || L_k with
    # R_k = w_k and L_k = w_k / p_k.
    coefficient = skin_resistance / np.sqrt(reference).real
    skin = coefficient * branch_weights(np.sqrt)
    skin_impedance = np.sum(skin * reference / (reference + BRANCH_CORNERS))
    inductance = IMPEDANCE * DELAY - skin_impedance.imag / reference.imag

    # DIELECTRIC LOSS
    # Y(s) = A s ln((s + w2)/(s + w1)) gives G = w C tan(delta) with A = 2 C tan(delta) / pi.
    # Branch k is a series R-C with R_k = 1 / g_k and C_k = g_k / p_k.
    capacitance = DELAY / IMPEDANCE
    spread = 2 * capacitance * LOSS_TANGENT / np.pi
    dielectric = spread * branch_weights(lambda s: s * np.log((s + DEBYE_HIGH) / (s + DEBYE_LOW)))
    dielectric_admittance = np.sum(dielectric * reference / (reference + BRANCH_CORNERS))
    base_capacitance = capacitance - dielectric_admittance.imag / reference.imag

    return {
        "resistance": DC_RESISTANCE,
        "inductance": inductance,
        "skin_r": skin,
        "skin_l": skin / BRANCH_CORNERS,
        "capacitance": base_capacitance,
        "dielectric_r": 1 / dielectric,
        "dielectric_c": dielectric / BRANCH_CORNERS,
    }


def section_values(line):
    """One pi section: series values are 1/N of the line, each shunt half is 1/(2N)."""
    count = SECTIONS
    return {
        "resistance": rounded(line["resistance"] / count)[0],
        "inductance": rounded(line["inductance"] / count)[0],
        "skin_r": rounded(line["skin_r"] / count),
        "skin_l": rounded(line["skin_l"] / count),
        "capacitance": rounded(line["capacitance"] / (2 * count))[0],
        "dielectric_r": rounded(line["dielectric_r"] * 2 * count),
        "dielectric_c": rounded(line["dielectric_c"] / (2 * count)),
    }


def section_abcd(section, frequencies):
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    series = section["resistance"] + s * section["inductance"]
    for resistance, inductance in zip(section["skin_r"], section["skin_l"]):
        series = series + resistance * s * inductance / (resistance + s * inductance)
    shunt = s * section["capacitance"]
    for resistance, capacitance in zip(section["dielectric_r"], section["dielectric_c"]):
        shunt = shunt + s * capacitance / (1 + s * resistance * capacitance)
    one = np.ones_like(s)
    half = np.stack([np.stack([one, 0 * one], -1), np.stack([shunt, one], -1)], -2)
    middle = np.stack([np.stack([one, series], -1), np.stack([0 * one, one], -1)], -2)
    return half @ middle @ half


def s_parameters(section, frequencies):
    """S21 and S11 of the whole ladder between IMPEDANCE terminations."""
    whole = np.linalg.matrix_power(section_abcd(section, frequencies), SECTIONS)
    a, b, c, d = whole[..., 0, 0], whole[..., 0, 1], whole[..., 1, 0], whole[..., 1, 1]
    denominator = a + b / IMPEDANCE + c * IMPEDANCE + d
    return 2 / denominator, (a + b / IMPEDANCE - c * IMPEDANCE - d) / denominator


def loss_db(section, frequency=LOSS_FREQUENCY):
    return -20 * np.log10(np.abs(s_parameters(section, [frequency])[0][0]))


def solve():
    """Skin resistance that puts the loss at LOSS_DB, by secant on the ladder's own response."""
    guesses = [4.0, 8.0]
    errors = [loss_db(section_values(design(guess))) - LOSS_DB for guess in guesses]
    for _ in range(30):
        if abs(errors[-1]) < 1e-5:
            break
        guess = guesses[-1] - errors[-1] * (guesses[-1] - guesses[-2]) / (errors[-1] - errors[-2])
        guesses.append(guess)
        errors.append(loss_db(section_values(design(guess))) - LOSS_DB)
    else:
        raise RuntimeError("the loss did not converge")
    return section_values(design(guesses[-1]))


def netlist(section):
    def number(value):
        return f"{value:.6g}"

    lines = [
        "* Generated by metra/trace_design.py (python3 -m metra.trace_design). Change the script and rerun it",
        "* rather than editing this file.",
        "",
        "* PI SECTION",
        "* Series R, L and skin-effect R||L branches, with half the shunt C and dielectric R-C branches",
        "* at each end.",
        ".subckt trace_section a b vss",
        f"Rdc a s0 {number(section['resistance'])}",
        f"Lext s0 s1 {number(section['inductance'])}",
    ]
    count = len(section["skin_r"])
    for index, (resistance, inductance) in enumerate(zip(section["skin_r"], section["skin_l"])):
        far = "b" if index == count - 1 else f"s{index + 2}"
        lines += [f"Rskin{index} s{index + 1} {far} {number(resistance)}",
                  f"Lskin{index} s{index + 1} {far} {number(inductance)}"]
    for side in ("a", "b"):
        lines.append(f"C{side} {side} vss {number(section['capacitance'])}")
        for index, (resistance, capacitance) in enumerate(zip(section["dielectric_r"], section["dielectric_c"])):
            lines += [f"Rdiel{side}{index} {side} d{side}{index} {number(resistance)}",
                      f"Cdiel{side}{index} d{side}{index} vss {number(capacitance)}"]
    lines += [".ends trace_section", "", "* LADDER", ".subckt trace in out vss"]
    for index in range(SECTIONS):
        near = "in" if index == 0 else f"n{index}"
        far = "out" if index == SECTIONS - 1 else f"n{index + 1}"
        lines.append(f"X{index + 1} {near} {far} vss trace_section")
    lines += [".ends trace", ""]
    return "\n".join(lines)


def summary(section):
    frequencies = np.array([1e9, LOSS_FREQUENCY, 20e9, 40e9])
    s21, s11 = s_parameters(section, frequencies)
    step = 1e6
    phase = np.unwrap(np.angle(s_parameters(section, [LOSS_FREQUENCY - step, LOSS_FREQUENCY + step])[0]))
    delay = -(phase[1] - phase[0]) / (2 * np.pi * 2 * step)
    cutoff = 1 / (np.pi * np.sqrt(section["inductance"] * 2 * section["capacitance"]))
    rows = [f"group delay at {LOSS_FREQUENCY / 1e9:g} GHz: {delay * 1e12:.2f} ps",
            f"section cut-off (lossless L and C only): {cutoff / 1e9:.0f} GHz"]
    for frequency, through, back in zip(frequencies, s21, s11):
        rows.append(f"{frequency / 1e9:5.1f} GHz: loss {-20 * np.log10(abs(through)):.3f} dB, "
                    f"S11 {20 * np.log10(abs(back)):.1f} dB")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    section = solve()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(netlist(section))
    print(summary(section))
    return 0


if __name__ == "__main__":
    sys.exit(main())
