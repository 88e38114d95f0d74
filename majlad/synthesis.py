"""Orthonormal ladder synthesis and first sizing of majlad."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import control
import numpy as np
import scipy.constants
import scipy.linalg
import scipy.signal

from majlad.response import F_EDGE, TARGET_DENOMINATOR, TARGET_NUMERATOR

W0 = 2 * math.pi * F_EDGE

# singly terminated prototype (Johns, Snelgrove and Sedra, "Orthonormal Ladder Filters", sections 2 to 4)
LADDER_R = (0.9078, 2.0205, 1.9937, 1.4606, 1.0768)
PUBLISHED_C = (1.3163, 0.0, 0.3492, 0.0, 0.02431)

# integrator capacitor: a floating pair of anti-parallel halves plus a grounded cap on each side,
# which holds the common-mode pole low for the cmfb loop and adds half its value to Cd
CD = 6.5e-12
CD_HALVES = 2
CD_GROUNDED = 0.5e-12

# Grounded cap of each node in units of CD_GROUNDED. A node's common-mode loop gain follows the load
# width on it, so the nodes with more cells get more, to keep each loop's crossing low enough for
# 60 deg of margin in place. ys has no floating Cd, and its cap also sets the summer's output pole.
NODE_GROUNDED = {"x1": 1.0, "x2": 1.5, "x3": 1.3, "x4": 1.75, "x5": 3.0, "ys": 1.3}
LADDER_NODES = ("x1", "x2", "x3", "x4", "x5")

# sky130_fd_pr__cap_mim_m3_1 at nominal: sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (in um).
# The kit model has no perimeter term. Its edge shows up as dw added to both sides.
MIM_CA = 2.0e-15
MIM_DW = 0.15
LAYOUT_GRID = 0.01

# summer and buffer
G_BUF = 0.85
BUFFER_BANDWIDTH = 20e6
BUFFER_LOAD = 2e-12

# noise estimate
NOISE_FACTOR = 5.0
NOISE_BAND = (10e3, 2e6)
T_TYPICAL = 300.15
T_HOT = 398.15
MIM_LOW_RATIO = 0.89

CELL_NAMES = ("a1", "a2", "a3", "a4", "a5", "b", "c1", "c3", "c5", "gl")


def couplings(r):
    """alpha_i = (1/(r_i r_i+1))^1/2 for i < N, alpha_N = 1/r_N."""
    r = np.asarray(r, dtype=float)
    return np.append(1.0 / np.sqrt(r[:-1] * r[1:]), 1.0 / r[-1])


def state_space(r):
    """A and b of the orthonormal ladder, input into the last state."""
    alpha = couplings(r)
    order = len(alpha)
    A = np.zeros((order, order))
    for i in range(order - 1):
        A[i, i + 1] = alpha[i]
        A[i + 1, i] = -alpha[i]
    A[-1, -1] = -alpha[-1]

    b = np.zeros(order)
    b[-1] = math.sqrt(alpha[-1] / math.pi)
    return A, b


def output_vector(A, b, numerator):
    """Solve for c so that c (sI - A)^-1 b has the given numerator.

    Each state's transfer from u has its own numerator polynomial, and the output's numerator is
    their sum weighted by c, so matching the coefficients is one linear system.
    """
    order = len(b)
    state_numerators, _ = scipy.signal.ss2tf(A, b.reshape(-1, 1), np.eye(order), np.zeros((order, 1)))
    basis = state_numerators[:, 1:].T
    c = np.linalg.solve(basis, np.asarray(numerator, dtype=float))

    # even states carry no output: their weights come out near 1e-15, so we make them exact zeros
    c[np.abs(c) < 1e-12 * np.abs(c).max()] = 0.0
    return c


def transfer_coefficients(A, b, c):
    """Numerator and denominator of c (sI - A)^-1 b, highest power first."""
    system = control.ss(A, b.reshape(-1, 1), c.reshape(1, -1), 0)
    transfer = control.ss2tf(system)
    numerator = np.trim_zeros(np.atleast_1d(np.squeeze(transfer.num[0][0])), "f")
    denominator = np.atleast_1d(np.squeeze(transfer.den[0][0]))
    numerator = np.where(np.abs(numerator) < 1e-12, 0.0, numerator) / denominator[0]
    denominator = denominator / denominator[0]
    order = len(b)
    numerator = np.concatenate([np.zeros(order - len(numerator)), numerator])
    return numerator, denominator


def same_to_digits(value, reference, digits=4):
    """True when value is within half a unit of the reference's last significant digit."""
    if reference == 0:
        return abs(value) < 0.5 * 10.0 ** (-digits)
    unit = 10.0 ** (math.floor(math.log10(abs(reference))) - digits + 1)
    return abs(value - reference) <= 0.5 * unit


def gramian(A, b):
    """K from A K + K A^T + 2 pi b b^T = 0."""
    return scipy.linalg.solve_continuous_lyapunov(A, -2 * math.pi * np.outer(b, b))


def dc_gain(A, b, c):
    return float(c @ np.linalg.solve(-A, b))


def summer_load(A, b, c, g_buf=G_BUF):
    """Size k_gl of the diode-connected summer load for 0 dB from inp/inn to outp/outn.

    Signs: a cell of size k drives k Gm_u (vin+ - vin-) into its own plus output, and a negative
    coefficient in A is the same cell with its inputs crossed. The c copies are wired straight,
    so they push Gm_u (c.x) into ys. The gL cell reads ys and drives ys with its inputs crossed,
    so it sinks k_gl Gm_u v_ys and acts as a conductance. Then v_ys = (c.x) / k_gl and
    v_out = g_buf (c.x) / k_gl. At DC c.x = T(0) u with T(0) = +1, so k_gl = g_buf T(0) gives
    unity gain with no inversion.
    """
    return g_buf * dc_gain(A, b, c)


def mim_capacitance(w_um, l_um):
    return MIM_CA * (w_um + MIM_DW) * (l_um + MIM_DW)


def floating_capacitance(node):
    """Floating part of a ladder node's Cd, which its grounded caps top up to CD."""
    return CD - NODE_GROUNDED[node] * CD_GROUNDED / 2


def mim_side(capacitance):
    """Square cap_mim_m3_1 side in um, on the layout grid, for the given capacitance."""
    exact = math.sqrt(capacitance / MIM_CA) - MIM_DW
    return round(round(exact / LAYOUT_GRID) * LAYOUT_GRID, 2)


def cell_sizes(A, b, c, k_gl):
    alpha = [A[i, i + 1] for i in range(len(b) - 1)] + [-A[-1, -1]]
    sizes = dict(zip(("a1", "a2", "a3", "a4", "a5"), alpha))
    sizes["b"] = b[-1]
    sizes.update(c1=c[0], c3=c[2], c5=c[4], gl=k_gl)
    return {name: float(sizes[name]) for name in CELL_NAMES}


@dataclass
class NoiseEstimate:
    temperature: float
    cd: float
    ladder: float
    summer: float
    buffer: float

    @property
    def total(self):
        return math.sqrt(self.ladder**2 + self.summer**2 + self.buffer**2)


def output_noise(A, b, c, k_gl, g_buf=G_BUF, cd=CD, temperature=T_TYPICAL, noise_factor=NOISE_FACTOR,
                 band=NOISE_BAND, points=4001):
    """Differential output noise in Vrms over the band, with the edge trimmed to F_EDGE.

    Every cell is taken to have a white noise density of 4 k T NF / Gm referred to its differential
    input, where Gm is its output current per side over its differential input. For a plain pair
    (Gm = gm/2) that is the two devices' 2 x 4 k T gamma / gm, so NF stands in for gamma plus the
    degeneration, load and steering noise. At the output this is a current of density
    4 k T NF Gm through the floating Cd of the node the cell drives. With Cd dv/dt = Gm_u (A v + ...)
    that current enters the normalised state equation as i / Gm_u, so a cell of size k adds
    4 k T NF k / Gm_u times |c (sI - A)^-1 e_node|^2 at the output.

    The summer's c copies and its gL load put their noise currents into ys, which has a
    resistance of 1 / (k_gl Gm_u), and the buffer gives g_buf. Each buffer side is a follower
    with the least gm that reaches BUFFER_BANDWIDTH into BUFFER_LOAD, given the same noise factor,
    and the two sides add.
    """
    boltzmann = scipy.constants.k
    gm_unit = W0 * cd
    cell_density = 4 * boltzmann * temperature * noise_factor / gm_unit
    output_gain = g_buf / k_gl

    # ladder nodes: each nonzero entry of A and b is one cell driving that row's node
    node_cells = np.abs(A).sum(axis=1) + np.abs(b)
    f_hz = np.geomspace(*band, points)
    s = 1j * f_hz / F_EDGE
    order = len(b)
    resolvent = s[:, None, None] * np.eye(order) - A
    outputs = np.broadcast_to(c, (len(f_hz), order))[..., None]
    node_to_output = np.linalg.solve(np.transpose(resolvent, (0, 2, 1)), outputs)[..., 0]
    node_power = np.abs(node_to_output) ** 2
    ladder_density = output_gain**2 * cell_density * (node_power @ node_cells)
    ladder = math.sqrt(np.trapezoid(ladder_density, f_hz))

    # summer into ys
    summer_cells = np.abs(c).sum() + k_gl
    summer_density = g_buf**2 * cell_density * summer_cells / k_gl**2
    summer = math.sqrt(summer_density * (band[1] - band[0]))

    # buffer, both sides
    buffer_gm = 2 * math.pi * BUFFER_BANDWIDTH * BUFFER_LOAD
    buffer_density = g_buf**2 * 2 * 4 * boltzmann * temperature * noise_factor / buffer_gm
    buffer = math.sqrt(buffer_density * (band[1] - band[0]))

    return NoiseEstimate(temperature, cd, ladder, summer, buffer)


@dataclass
class Design:
    A: np.ndarray
    b: np.ndarray
    c: np.ndarray
    numerator: np.ndarray
    denominator: np.ndarray
    K: np.ndarray
    dc_gain: float
    g_buf: float
    sizes: dict
    gm_unit: float
    mim_sides: dict
    mim_grounded_sides: dict
    noise_factor: float
    noise: list


def synthesise(r=LADDER_R, g_buf=G_BUF, noise_factor=NOISE_FACTOR):
    A, b = state_space(r)
    c = output_vector(A, b, TARGET_NUMERATOR)
    numerator, denominator = transfer_coefficients(A, b, c)
    K = gramian(A, b)
    k_gl = summer_load(A, b, c, g_buf)

    noise = [
        output_noise(A, b, c, k_gl, g_buf, CD * ratio, temperature, noise_factor)
        for temperature in (T_TYPICAL, T_HOT)
        for ratio in (1.0, MIM_LOW_RATIO)
    ]

    return Design(
        A=A, b=b, c=c, numerator=numerator, denominator=denominator, K=K,
        dc_gain=dc_gain(A, b, c), g_buf=g_buf, sizes=cell_sizes(A, b, c, k_gl),
        gm_unit=W0 * CD,
        mim_sides={node: mim_side(floating_capacitance(node) / CD_HALVES) for node in LADDER_NODES},
        mim_grounded_sides={node: mim_side(NODE_GROUNDED[node] * CD_GROUNDED) for node in NODE_GROUNDED},
        noise_factor=noise_factor, noise=noise,
    )


def check(design):
    """Problems with the design against its target, as a list of messages."""
    problems = []
    for name, got, want in (("numerator", design.numerator, TARGET_NUMERATOR),
                            ("denominator", design.denominator, TARGET_DENOMINATOR)):
        for power, (value, reference) in enumerate(zip(got, want)):
            if not same_to_digits(value, reference):
                problems.append(f"T(s) {name} coefficient {power}: {value:.6g} against {reference}")

    if not np.allclose(design.K, np.eye(len(design.b)), atol=1e-3):
        problems.append("K is not the identity")

    if not np.allclose(design.c, PUBLISHED_C, rtol=1e-3, atol=1e-6):
        problems.append(f"c = {np.array2string(design.c, precision=5)} differs from {PUBLISHED_C}")

    return problems


def spice_text(design):
    sizes = design.sizes
    lines = [
        "* majlad coefficients, generated by python3 -m majlad.synthesis --spice spice/coefficients.spice",
        "* Do not edit by hand. Change majlad/synthesis.py and regenerate.",
        "",
        "* gm_cell sizes",
    ]
    lines += [f".param k_{name}={sizes[name]:.6g}" for name in CELL_NAMES]
    lines += [
        "",
        "* buffer gain",
        f".param g_buf={design.g_buf:.6g}",
        "",
        "* square cap_mim_m3_1 side of each half of a node's floating Cd, um",
    ]
    lines += [f".param mim_{node}={side:.2f}" for node, side in design.mim_sides.items()]
    lines += [
        "",
        "* square cap_mim_m3_1 side from each side of a node to VSS, um",
    ]
    lines += [f".param mimg_{node}={side:.2f}" for node, side in design.mim_grounded_sides.items()]
    lines += [
        "",
        "* unit transconductance, S",
        f".param gm_u={design.gm_unit:.6g}",
    ]
    return "\n".join(lines) + "\n"


def _numbers(values, digits=6):
    return " ".join(f"{value:.{digits}g}" for value in values)


def report(design):
    out = []
    with np.printoptions(precision=5, suppress=True, linewidth=100):
        out.append(f"A =\n{design.A}")
    out.append(f"b = {_numbers(design.b)}")
    out.append(f"c = {_numbers(design.c)}")
    published = np.array(PUBLISHED_C)
    difference = np.abs(design.c - published)[published != 0] / published[published != 0]
    out.append(f"    published {_numbers(published)}, largest difference {difference.max() * 100:.3f} %")
    out.append(f"K from A K + K A' + 2 pi b b' = 0, |K - I| max {np.abs(design.K - np.eye(5)).max():.1e}")

    out.append("")
    out.append("T(s) from the state space, highest power first")
    out.append(f"  numerator   {_numbers(design.numerator)}")
    out.append(f"  target      {_numbers(TARGET_NUMERATOR)}")
    out.append(f"  denominator {_numbers(design.denominator)}")
    out.append(f"  target      {_numbers(TARGET_DENOMINATOR)}")
    out.append(f"  DC gain of c.x {design.dc_gain:.5f}")

    out.append("")
    out.append(f"Cd {CD * 1e12:.2f} pF, Gm_u {design.gm_unit * 1e6:.2f} uS, g_buf {design.g_buf}")
    out.append("  cell        k     Gm (uS)")
    for name, size in design.sizes.items():
        out.append(f"  {name:<4} {size:9.5f} {size * design.gm_unit * 1e6:10.3f}")

    out.append("")
    out.append("  node  floating half (um, pF)   to VSS (um, pF)   Cd (pF)")
    for node, grounded in design.mim_grounded_sides.items():
        half = design.mim_sides.get(node)
        floating = CD_HALVES * mim_capacitance(half, half) if half else 0.0
        to_vss = mim_capacitance(grounded, grounded)
        half_text = f"{half:6.2f} {floating / CD_HALVES * 1e12:7.4f}" if half else f"{'':14}"
        cd_text = f"{(floating + to_vss / 2) * 1e12:7.4f}" if half else ""
        out.append(f"  {node:4}  {half_text}          {grounded:6.2f} {to_vss * 1e12:7.4f}   {cd_text}")

    out.append("")
    out.append(f"Output noise {NOISE_BAND[0] / 1e3:.0f} kHz to {NOISE_BAND[1] / 1e6:.0f} MHz, "
               f"noise factor {design.noise_factor:g}")
    out.append("  T (K)    Cd (pF)  ladder  summer  buffer   total (uVrms)")
    for estimate in design.noise:
        out.append(f"  {estimate.temperature:6.2f}  {estimate.cd * 1e12:7.3f}  {estimate.ladder * 1e6:6.1f}  "
                   f"{estimate.summer * 1e6:6.1f}  {estimate.buffer * 1e6:6.1f}  {estimate.total * 1e6:7.1f}")

    problems = check(design)
    out.append("")
    out.extend(f"problem: {problem}" for problem in problems)
    out.append("checks: " + ("fail" if problems else "T(s) to 4 digits, K = I, c within 0.1 % of published"))
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m majlad.synthesis", description=__doc__)
    parser.add_argument("--spice", type=Path, help="write the coefficient include to this file")
    args = parser.parse_args(argv)

    design = synthesise()
    if args.spice:
        args.spice.write_text(spice_text(design))
    else:
        print(report(design))
    return 1 if check(design) else 0


if __name__ == "__main__":
    sys.exit(main())
