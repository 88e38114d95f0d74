"""Parameters of the Verilog-A model (model/majlad.va) from the block simulations of one corner."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from majlad.measure import differential_gain_db, read_wrdata
from majlad.ngspice import SimulationError, run_deck

CELLS = ("a1", "a2", "a3", "a4", "a5", "b", "c1", "c3", "c5", "gl")
NODES = ("x1", "x2", "x3", "x4", "x5", "ys")

# columns of model_cells.txt, as benches/model_cells.sp writes them
BLOCK_VECTORS = ([f"gm_{cell}" for cell in CELLS] + ["gm_unit"] + [f"go_{cell}" for cell in CELLS]
                 + [f"v{node}" for node in NODES] + ["vbuf"])

# the test current into each node, differential, A
NODE_CURRENT = 0.5

# a cell that reads its own node adds its Gm to that node's admittance
SELF_READER = {"x5": "a5", "ys": "gl"}

# one period of the tanh's output; its harmonics are exact well below a part in 1e9 at this count
TANH_SAMPLES = 4096
# HD3 of a square wave, the limit of a hard-driven tanh, less a margin that keeps the bisection bounded
TANH_HD3_LIMIT = 0.33

MODEL_FILE = Path(__file__).resolve().parents[1] / "model" / "majlad.va"


def read_blocks(path):
    """The complex vectors of model_cells.txt at its lowest and highest frequency, as {name: array}."""
    f_hz, vectors = read_wrdata(path, [2] * len(BLOCK_VECTORS))
    if len(f_hz) < 2 or not np.all(np.diff(f_hz) > 0):
        raise ValueError(f"{path}: expected rising frequencies, at least two, found {list(f_hz)}")
    ends = [0, len(f_hz) - 1]
    return f_hz[ends], {name: vector[ends] for name, vector in zip(BLOCK_VECTORS, vectors)}


def excess_delay(gm, f_hz):
    """Delay tau whose phase lag matches that of gm between f_hz[0] and f_hz[1]; a lead gives zero."""
    lag = -np.angle(gm[1] / gm[0])
    if not -math.pi / 4 < lag < math.pi / 4:
        raise ValueError(f"excess phase {math.degrees(lag):.1f} deg is not a small lag")
    return max(lag, 0.0) / (2 * math.pi * (f_hz[1] - f_hz[0]))


def tanh_hd3_ratio(drive):
    """Third harmonic over fundamental of tanh(drive sin(wt)), from one period sampled finely."""
    phase = np.linspace(0, 2 * math.pi, TANH_SAMPLES, endpoint=False)
    wave = np.tanh(drive * np.sin(phase))
    first = abs(np.dot(wave, np.sin(phase)))
    third = abs(np.dot(wave, np.sin(3 * phase)))
    return third / first


def cubic_from_hd3(hd3_dbc, peak_v):
    """k3 of the model's cell, v_lin tanh(v / v_lin) with v_lin = 1 / sqrt(3 k3), whose HD3 at a peak
    differential input peak_v is hd3_dbc.

    The drive peak_v / v_lin is found by bisection on the tanh's own HD3, so the fifth and higher
    terms are included. A tanh gives at most a third of the fundamental (a square wave).
    """
    if not peak_v > 0:
        raise ValueError("the tone's peak must be positive")
    ratio = 10 ** (hd3_dbc / 20)
    if not 0 < ratio < TANH_HD3_LIMIT:
        raise ValueError(f"HD3 of {hd3_dbc:.1f} dBc is outside the range a tanh can give")

    low, high = 0.0, 1.0
    while tanh_hd3_ratio(high) < ratio:
        high *= 2
    for _ in range(80):
        middle = (low + high) / 2
        if tanh_hd3_ratio(middle) < ratio:
            low = middle
        else:
            high = middle
    drive = (low + high) / 2
    return drive**2 / (3 * peak_v**2)


def model_parameters(f_hz, blocks, k3, k3_wide):
    """The model's parameters: each cell's Gm at the high frequency, one shared excess delay, each
    node's capacitance and conductance from its admittance there, less any cell that reads the node,
    and the cubic terms of the coefficient cells (k3) and of the wider b and gL cells (k3_wide)."""
    omega = 2 * math.pi * f_hz[1]
    tau = excess_delay(blocks["gm_unit"], f_hz)
    params = {f"gm_{cell}": float(abs(blocks[f"gm_{cell}"][1])) for cell in CELLS}

    for node in NODES:
        voltage = blocks[f"v{node}"][1]
        if voltage == 0:
            raise ValueError(f"node {node} shows no voltage for its test current")
        admittance = NODE_CURRENT / voltage
        if admittance.real < 0:
            raise ValueError(f"node {node}: conductance {admittance.real:.3g} S is negative")

        # The cell that reads its own node runs with its outputs at the node's common mode here and at
        # vcm in its probe, so what is left of the conductance can come out slightly negative.
        reader = SELF_READER.get(node)
        if reader:
            admittance -= params[f"gm_{reader}"] * (1 - 1j * omega * tau)
        params[f"c_{node}"] = float(admittance.imag / omega)
        params[f"g_{node}"] = float(admittance.real)
        if params[f"c_{node}"] <= 0:
            raise ValueError(f"node {node}: capacitance {params[f'c_{node}']:.3g} F is not positive")

    params["g_buf"] = float(abs(blocks["vbuf"][0] / blocks["vys"][0]))
    params["k3"] = float(k3)
    params["k3_wide"] = float(k3_wide)
    params["tau"] = tau
    return params


def output_resistance(blocks):
    """Each cell's output resistance per side, from the differential output conductance at the low frequency."""
    return {cell: float(1 / (2 * -blocks[f"go_{cell}"][0].real)) for cell in CELLS}


def model_card(params, name="majlad_model"):
    """A .model line for ngspice with the parameters given; v_ocm, the output common mode, keeps the
    default in model/majlad.va, because the model's figures are all differential."""
    fields = " ".join(f"{key}={value:.8g}" for key, value in params.items())
    return f".model {name} majlad {fields}"


class ModelError(Exception):
    """The model could not be compiled or simulated."""


def compile_model(folder):
    """Compile model/majlad.va into folder/majlad.osdi."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on the PATH")
    target = Path(folder) / "majlad.osdi"
    result = subprocess.run(["openvaf", str(MODEL_FILE), "-o", str(target)], capture_output=True, text=True,
                            check=False)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed: {result.stderr.strip() or result.stdout.strip()}")
    return target


def simulate(folder, name, params, sources, control):
    """Run the compiled model in folder with the given sources and .control lines; returns the log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"majlad model {name}\n{model_card(params)}\n{sources}\n"
                    "nfilter inp inn outp outn majlad_model\n"
                    f".control\npre_osdi majlad.osdi\n{control}\n.endc\n.end\n")
    try:
        return run_deck(deck)
    except SimulationError as error:
        raise ModelError(str(error)) from None


def ac_response(folder, name, params):
    """Frequency and differential gain in dB of the model, 20 kHz to 10 MHz."""
    simulate(folder, name, params, "vp inp 0 dc 0.9 ac 0.5\nvn inn 0 dc 0.9 ac -0.5",
             f"ac dec 40 20k 10Meg\nwrdata {name}.txt v(outp) v(outn)")
    return differential_gain_db(folder / f"{name}.txt")


def tone_response(folder, name, params, tones, stop_s):
    """Differential output of the model for a sum of tones [(frequency_hz, differential_peak_v)]."""
    terms = " + ".join(f"{peak / 2:.9g}*sin(2*pi*{frequency:.9g}*time)" for frequency, peak in tones)
    sources = f"bp inp 0 v = 0.9 + {terms}\nbn inn 0 v = 0.9 - ({terms})"
    simulate(folder, name, params, sources, f"tran 20n {stop_s:.6g} 0 20n\nwrdata {name}.txt v(outp) v(outn)")
    time_s, (outp, outn) = read_wrdata(folder / f"{name}.txt", 2)
    return time_s, outp - outn
