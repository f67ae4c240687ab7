#!/usr/bin/python3
"""Trace section values"""

import numpy as np

IMPEDANCE = 50.0
SECTION_DELAY = 5e-12
SECTIONS = 40
DC_RESISTANCE = 2.0
LOSS_DB = 6.0
LOSS_FREQUENCY = 4e9
CONDUCTOR_SHARE = 0.7
SKIN_CORNERS = 0.1e9 * 4.0 ** np.arange(6)
DIELECTRIC_CORNERS = np.array([1e9, 3.16e9, 10e9, 31.6e9])


def branch(corner, omega):
    """Normalised response of one R-L or R-C branch, 1 well above its corner."""
    s = 1j * omega / (2 * np.pi * corner)
    return s / (1 + s)


def skin_shape():
    # Fit the branch resistances so that R follows sqrt(f) from 0.3 to 25 GHz
    frequency = np.logspace(np.log10(0.3e9), np.log10(25e9), 300)
    omega = 2 * np.pi * frequency
    target = np.sqrt(frequency / LOSS_FREQUENCY)
    matrix = np.array([branch(c, omega).real for c in SKIN_CORNERS]).T / target[:, None]
    shape, *_ = np.linalg.lstsq(matrix, np.ones(len(frequency)), rcond=None)
    assert np.all(shape > 0), "skin fit gave a negative resistance"
    fitted = matrix @ shape
    print(f"skin fit within {100 * np.max(np.abs(fitted - 1)):.2f} % of sqrt(f)")
    return shape


def section(scale, shape):
    omega = 2 * np.pi * LOSS_FREQUENCY
    nepers = LOSS_DB / 20 * np.log(10) * scale

    # Split the loss at 4 GHz between conductor and dielectric
    resistance = 2 * IMPEDANCE * nepers * CONDUCTOR_SHARE / SECTIONS
    conductance = 2 * nepers * (1 - CONDUCTOR_SHARE) / IMPEDANCE / SECTIONS
    skin_r = shape * resistance
    skin_l = skin_r / (2 * np.pi * SKIN_CORNERS)
    per_farad = sum(branch(c, omega).real * 2 * np.pi * c for c in DIELECTRIC_CORNERS)
    dielectric_c = np.full(len(DIELECTRIC_CORNERS), conductance / per_farad)
    dielectric_r = 1 / (2 * np.pi * DIELECTRIC_CORNERS * dielectric_c)

    # Set the lossless parts so that the section is 50 ohm and 5 ps at 4 GHz
    series = np.sum(skin_r * branch(SKIN_CORNERS, omega))
    shunt = np.sum(2 * np.pi * DIELECTRIC_CORNERS * dielectric_c * branch(DIELECTRIC_CORNERS, omega))
    return dict(rdc=DC_RESISTANCE / SECTIONS,
                lext=IMPEDANCE * SECTION_DELAY - series.imag / omega,
                cext=SECTION_DELAY / IMPEDANCE - shunt.imag / omega,
                skin_r=skin_r, skin_l=skin_l, dielectric_r=dielectric_r, dielectric_c=dielectric_c)


def loss_db(values, sections, frequency):
    omega = 2 * np.pi * frequency
    series = (values["rdc"] + 1j * omega * values["lext"] +
              np.sum(values["skin_r"] * 1j * omega * values["skin_l"] /
                     (values["skin_r"] + 1j * omega * values["skin_l"])))
    shunt = (1j * omega * values["cext"] +
             np.sum(1j * omega * values["dielectric_c"] /
                    (1 + 1j * omega * values["dielectric_r"] * values["dielectric_c"])))
    one = np.array([[1, series], [0, 1]]) @ np.array([[1, 0], [shunt, 1]])
    a, b, c, d = np.linalg.matrix_power(one, sections).ravel()
    gain = 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)
    return -20 * np.log10(abs(gain))


def main():
    shape = skin_shape()

    # Scale the loss until 40 sections give 6 dB at 4 GHz between 50 ohm ends
    low, high = 0.5, 2.0
    for _ in range(60):
        scale = (low + high) / 2
        if loss_db(section(scale, shape), SECTIONS, LOSS_FREQUENCY) < LOSS_DB:
            low = scale
        else:
            high = scale
    values = section(scale, shape)

    print(f"Rdc {values['rdc']:.4g}  Lext {values['lext']:.4g}  Cext {values['cext']:.4g}")
    for i, (r, l) in enumerate(zip(values["skin_r"], values["skin_l"]), 1):
        print(f"Rs{i} {r:.4g}  Ls{i} {l:.4g}")
    for i, (r, c) in enumerate(zip(values["dielectric_r"], values["dielectric_c"]), 1):
        print(f"Rd{i} {r:.4g}  Cd{i} {c:.4g}")
    for sections in (SECTIONS, 3 * SECTIONS):
        print(f"{sections} sections: {loss_db(values, sections, LOSS_FREQUENCY):.2f} dB at 4 GHz")


if __name__ == "__main__":
    main()
