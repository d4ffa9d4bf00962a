from functools import cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.spice"
PLOT = ROOT / "doc" / "channel_loss.png"

SPEED_OF_LIGHT = 299792458.0
REFERENCE_Z = 50.0          # per leg, 100 ohm differential

# STRIPLINE
LENGTH = 0.6                # m
EPSILON_R = 4.1
LOSS_TANGENT = 0.02
TRACE_WIDTH = 75e-6
TRACE_THICKNESS = 17.5e-6
COPPER_RESISTIVITY = 1.72e-8

# PACKAGES, PADS, BOARD
PACKAGE_L = 1.5e-9
PACKAGE_C = 0.3e-12
PAD_C = 200e-15             # pad plus ESD
COUPLING_C = 100e-9

# LADDER
LADDER_DELAY_FRACTION = 0.25
SECTIONS = 24
SKIN_CORNERS = np.logspace(np.log10(3e6), np.log10(2e10), 7)
DIELECTRIC_CORNERS = np.logspace(7, np.log10(3e10), 5)
FIT_BAND = (1e7, 5e9)

TARGET_FREQUENCY = 625e6
TARGET_LOSS_DB = 15.0
TOLERANCE_DB = 0.2


def _round(value):
    return float(f"{value:.6g}")


# PER-LENGTH LINE

def line_constants():
    """Per-metre L, C, DC resistance and the line's delay."""
    velocity = SPEED_OF_LIGHT / np.sqrt(EPSILON_R)
    inductance = REFERENCE_Z / velocity
    capacitance = 1.0 / (REFERENCE_Z * velocity)
    r_dc = COPPER_RESISTIVITY / (TRACE_WIDTH * TRACE_THICKNESS)
    return inductance, capacitance, r_dc, LENGTH / velocity


def _fit_band():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 200)


@cache
def skin_cells():
    """Series R||L cells whose resistance follows sqrt(f), per unit skin coefficient.

    Each cell is resistive above its corner and inductive below it, so the chain
    rises like sqrt(f) and carries the matching internal inductance.
    """
    frequency = _fit_band()
    omega_tau = frequency[:, None] / SKIN_CORNERS[None, :]
    basis = omega_tau**2 / (1 + omega_tau**2)
    target = np.sqrt(frequency)
    resistance, _ = nnls(basis / target[:, None], np.ones_like(target))
    inductance = resistance / (2 * np.pi * SKIN_CORNERS)
    return resistance, inductance


@cache
def dielectric_branches(capacitance):
    """Shunt R-C branches whose conductance follows omega * C * tan(delta)."""
    frequency = _fit_band()
    omega = 2 * np.pi * frequency
    omega_tau = frequency[:, None] / DIELECTRIC_CORNERS[None, :]
    basis = omega[:, None] * omega_tau / (1 + omega_tau**2)
    target = omega * capacitance * LOSS_TANGENT
    branch_c, _ = nnls(basis / target[:, None], np.ones_like(target))
    branch_r = 1.0 / (2 * np.pi * DIELECTRIC_CORNERS * branch_c)
    return branch_r, branch_c


# STAGES
# A stage is ("series", parts), ("shunt", parts) or ("tline", delay). Parts are
# ("R", r), ("L", l), ("C", c), ("RL", r, l) for R parallel L, ("RC", r, c) for R in series with C.

def _parts_impedance(parts, omega):
    total = np.zeros_like(omega, dtype=complex)
    for part in parts:
        kind = part[0]
        if kind == "R":
            total += part[1]
        elif kind == "L":
            total += 1j * omega * part[1]
        elif kind == "C":
            total += 1.0 / (1j * omega * part[1])
        elif kind == "RL":
            zl = 1j * omega * part[2]
            total += part[1] * zl / (part[1] + zl)
        else:
            raise ValueError(f"series part {kind} not handled")
    return total


def _parts_admittance(parts, omega):
    total = np.zeros_like(omega, dtype=complex)
    for part in parts:
        kind = part[0]
        if kind == "C":
            total += 1j * omega * part[1]
        elif kind == "RC":
            total += 1.0 / (part[1] + 1.0 / (1j * omega * part[2]))
        else:
            raise ValueError(f"shunt part {kind} not handled")
    return total


def build_leg(skin_coefficient, coupling=True):
    """Stages of one leg from the transmitter pad to the receiver pad."""
    inductance, capacitance, r_dc, delay = line_constants()
    skin_r, skin_l = skin_cells()
    diel_r, diel_c = dielectric_branches(capacitance)
    segment = LENGTH / SECTIONS
    fraction = LADDER_DELAY_FRACTION

    # Internal inductance of the skin cells and the extra capacitance of the
    # dielectric branches at 625 MHz come out of the ladder's L and C, to keep
    # the ladder at 50 ohm in band.
    omega_ref = 2 * np.pi * TARGET_FREQUENCY
    cells = [("RL", r * skin_coefficient, l * skin_coefficient) for r, l in zip(skin_r, skin_l)]
    internal_l = _parts_impedance(cells, np.array([omega_ref])).imag[0] / omega_ref
    branches = [("RC", r, c) for r, c in zip(diel_r, diel_c)]
    extra_c = _parts_admittance(branches, np.array([omega_ref])).imag[0] / omega_ref
    ladder_l = fraction * inductance - internal_l
    ladder_c = fraction * capacitance - extra_c
    if ladder_l <= 0 or ladder_c <= 0:
        raise ValueError("ladder delay fraction too small for the skin and dielectric terms")

    series = [("R", _round(r_dc * segment)), ("L", _round(ladder_l * segment))]
    series += [("RL", _round(r * segment), _round(l * segment)) for _, r, l in cells]

    def shunt(share):
        parts = [("C", _round(ladder_c * segment * share))]
        parts += [("RC", _round(r / (segment * share)), _round(c * segment * share)) for _, r, c in branches]
        return ("shunt", parts)

    package_tx = [("shunt", [("C", PAD_C)]), ("series", [("L", PACKAGE_L)]), ("shunt", [("C", PACKAGE_C)])]
    package_rx = [("shunt", [("C", PACKAGE_C)]), ("series", [("L", PACKAGE_L)]), ("shunt", [("C", PAD_C)])]

    stages = list(package_tx)
    stages.append(shunt(0.5))
    for section in range(SECTIONS):
        stages.append(("series", series))
        stages.append(shunt(1.0 if section < SECTIONS - 1 else 0.5))
    stages.append(("tline", _round((1 - fraction) * delay)))
    if coupling:
        stages.append(("series", [("C", COUPLING_C)]))
    stages += package_rx
    return stages


# ABCD

def leg_abcd(stages, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    matrix = np.zeros((omega.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = 1
    for kind, value in stages:
        stage = np.zeros_like(matrix)
        if kind == "series":
            stage[:, 0, 0] = stage[:, 1, 1] = 1
            stage[:, 0, 1] = _parts_impedance(value, omega)
        elif kind == "shunt":
            stage[:, 0, 0] = stage[:, 1, 1] = 1
            stage[:, 1, 0] = _parts_admittance(value, omega)
        else:
            theta = omega * value
            stage[:, 0, 0] = stage[:, 1, 1] = np.cos(theta)
            stage[:, 0, 1] = 1j * REFERENCE_Z * np.sin(theta)
            stage[:, 1, 0] = 1j * np.sin(theta) / REFERENCE_Z
        matrix = matrix @ stage
    return matrix


def s21_of(stages, frequency):
    """Differential S21 (100 ohm) of two identical uncoupled legs, equal to one leg's S21 at 50 ohm."""
    m = leg_abcd(stages, frequency)
    z = REFERENCE_Z
    return 2.0 / (m[:, 0, 0] + m[:, 0, 1] / z + m[:, 1, 0] * z + m[:, 1, 1])


def loss_db(stages, frequency):
    return -20 * np.log10(np.abs(s21_of(stages, frequency)))


@cache
def skin_coefficient():
    """Skin coefficient (ohm/m/sqrt(Hz)) that gives 15 dB at 625 MHz."""
    def error(coefficient):
        return loss_db(build_leg(coefficient), [TARGET_FREQUENCY])[0] - TARGET_LOSS_DB
    coefficient = brentq(error, 1e-3, 0.014, xtol=1e-9)
    return float(f"{coefficient:.5g}")


def channel_stages(coupling=True):
    return build_leg(skin_coefficient(), coupling=coupling)


def s21(frequency, coupling=True):
    """S21 of the committed channel. coupling=False shorts the board capacitors."""
    return s21_of(channel_stages(coupling), frequency)


# NETLIST

def _spice_number(value):
    return f"{value:.6g}"


def leg_netlist(stages):
    lines = []
    node = "in"
    counts = {"R": 0, "L": 0, "C": 0, "T": 0}
    internal = 0

    def new_node():
        nonlocal internal
        internal += 1
        return f"n{internal}"

    def element(kind, a, b, value):
        counts[kind] += 1
        lines.append(f"{kind}{counts[kind]} {a} {b} {_spice_number(value)}")

    # The last series element ends on the output node, and the receiver pad's shunt C follows it.
    final_series = max(i for i, stage in enumerate(stages) if stage[0] != "shunt")
    for index, (kind, value) in enumerate(stages):
        if kind == "shunt":
            for part in value:
                if part[0] == "C":
                    element("C", node, "0", part[1])
                else:
                    middle = new_node()
                    element("R", node, middle, part[1])
                    element("C", middle, "0", part[2])
        elif kind == "series":
            for position, part in enumerate(value):
                end_of_stage = position == len(value) - 1
                target = "out" if (index == final_series and end_of_stage) else new_node()
                if part[0] == "RL":
                    element("R", node, target, part[1])
                    element("L", node, target, part[2])
                else:
                    element(part[0], node, target, part[1])
                node = target
        else:
            target = "out" if index == final_series else new_node()
            counts["T"] += 1
            lines.append(f"T{counts['T']} {node} 0 {target} 0 z0={_spice_number(REFERENCE_Z)} "
                         f"td={_spice_number(value)} rel=10")
            node = target
    return lines


def netlist_text():
    stages = channel_stages()
    inductance, capacitance, r_dc, delay = line_constants()
    loss = loss_db(stages, [TARGET_FREQUENCY])[0]
    header = [
        "* Generated by `python3 -m naklock.channel`. Do not edit, rerun the generator.",
        "* 60 cm narrow FR-4 stripline, two packages, 200 fF pad and ESD at each end,",
        "* 100 nF board coupling capacitors near the receiver. Two uncoupled 50 ohm legs.",
        f"* Differential insertion loss at 625 MHz: {loss:.3f} dB (100 ohm terminations).",
        f"* Line delay {delay * 1e9:.3f} ns, {LADDER_DELAY_FRACTION:g} of it in the lossy ladder.",
        f"* Skin coefficient {skin_coefficient():g} ohm/m/sqrt(Hz), R dc {r_dc:.4g} ohm/m, "
        f"tan(delta) {LOSS_TANGENT:g}, eps_r {EPSILON_R:g}.",
        "",
        ".subckt channel_leg in out",
    ]
    body = leg_netlist(stages)
    footer = [
        ".ends channel_leg",
        "",
        ".subckt channel txp txn rxp rxn",
        "Xp txp rxp channel_leg",
        "Xn txn rxn channel_leg",
        ".ends channel",
        "",
    ]
    return "\n".join(header + body + footer)


# PLOT

def write_plot(path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.logspace(7, np.log10(3e9), 400)
    loss = loss_db(channel_stages(), frequency)
    marker = loss_db(channel_stages(), [TARGET_FREQUENCY])[0]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency / 1e9, -loss, color="tab:blue")
    axes.plot([TARGET_FREQUENCY / 1e9], [-marker], "o", color="tab:red")
    axes.annotate(f"{-marker:.2f} dB at 625 MHz", (TARGET_FREQUENCY / 1e9, -marker),
                  xytext=(10, 10), textcoords="offset points")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss S21 (dB)")
    axes.set_title("naklock channel, 60 cm stripline with packages")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main():
    loss = loss_db(channel_stages(), [TARGET_FREQUENCY])[0]
    assert abs(loss - TARGET_LOSS_DB) <= TOLERANCE_DB, f"fit missed: {loss:.3f} dB at 625 MHz"
    NETLIST.write_text(netlist_text())
    write_plot()
    print(f"skin coefficient {skin_coefficient():g}, loss {loss:.3f} dB at 625 MHz, wrote {NETLIST} and {PLOT}")


if __name__ == "__main__":
    main()
