"""The Verilog-A model against the transistors at the run's corner: block figures, model, and both scale fits."""
import os
import sys

from trimmed import BenchError, Run, report

from majlad import measure, model
from majlad.model import cubic_from_hd3, model_card, model_parameters, output_resistance, read_blocks

DEFAULT_CODE = 16

# HD3 of the k = 1 cell, as the gmcell bench drives it: 240 mVpp differential at 100 kHz
HD3_PEAK_V = 0.12

# b and gL are sized apart from the other cells (1.5 times their k and a longer Rs), so the model takes
# their HD3 from a cell of gL's size factor and Rs scale, with the same drive; b's Rs is 2 % shorter
WIDE_CELL = "k={k_gl_cell/k_gl} rsk={rsk_gl}"

# THD on the model: 200 mVpp differential at 100 kHz
THD_PEAK_V = 0.1

HD3_BODY = """vvcm vcm_src 0 {{vref}}
vsp sp 0 {{incm}}
vsn sn 0 {{incm}}
rfp outp 0 1meg
rfn outn 0 1meg
xbias vdd 0 vbn vbp vbpc bias_core
xdac vdd 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 iN iD trim_dac
xservo vdd 0 vcm vbn iN iD vtune vtune rfb rfb vcn vcc vcp tune_servo
vip tip 0 dc {{incm}} sin({{incm}} {peak} 100k)
vin tin 0 dc {{incm}} sin({{incm}} {minus} 100k)
xg vdd 0 tip tin op on vbn vcn vcc vtune vcp lg gm_cell {cell}
xc vdd 0 op on vcm vbn vcn vtune vcp lg cmfb_dda
vop op c0 dc 0
von on c0 dc 0
vc0 c0 0 dc {{vref}}
"""

HD3_CONTROL = """save i(vop) i(von)
tran 20n 60u 0 20n
let iout = i(vop) - i(von)
wrdata hd3.txt iout"""

def trim_code():
    """Code 16, unless the run sets the parameter code (signoff sim ... --at code=28)."""
    text = os.environ.get("SIGNOFF_CODE")
    if text is None:
        return DEFAULT_CODE
    value = float(text)
    if value != round(value) or not 0 <= value <= 31:
        raise BenchError(f"code {text} is not one of 0..31")
    return int(value)


def blocks(run, code):
    """Block figures: every cell's Gm and output resistance, every node's loading, and the HD3 of the
    k = 1 cell and of a cell sized as b and gL."""
    deck = (run.root / "benches" / "model_cells.sp").read_text().split("\n", 1)[1]
    body, control = deck.split(".control\n", 1)
    control = control.split(".endc", 1)[0]
    body = body.replace(".include benches/fixture.spice\n", "")
    run.simulate("model_cells", run.header_at(), f".param code={code}\n" + body, control)
    f_hz, vectors = read_blocks(run.folder / "model_cells.txt")

    hd3 = {}
    for name, cell in (("unit", "k=1"), ("wide", WIDE_CELL)):
        hd3_body = HD3_BODY.format(peak=HD3_PEAK_V / 2, minus=-HD3_PEAK_V / 2, cell=cell)
        control = HD3_CONTROL.replace("hd3.txt", f"hd3_{name}.txt")
        run.simulate(f"model_hd3_{name}", run.header_at(), f".param code={code}\n" + hd3_body, control)
        time_s, (current,) = measure.read_wrdata(run.folder / f"hd3_{name}.txt", 1)
        hd3[name] = measure.harmonic_dbc(time_s, current, 1e5, 4, 3)
    return f_hz, vectors, hd3


def simulate_model(folder, params):
    f_hz, gain_db = model.ac_response(folder, "model_ac", params)
    time_s, output = model.tone_response(folder, "model_thd", params, [(1e5, THD_PEAK_V)], 200e-6)
    return measure.scale_and_deviation(f_hz, gain_db), measure.thd_dbc(time_s, output, 1e5, 4)


def main():
    run = Run()
    code = trim_code()
    f_hz, vectors, hd3 = blocks(run, code)
    params = model_parameters(f_hz, vectors, cubic_from_hd3(hd3["unit"], HD3_PEAK_V),
                              cubic_from_hd3(hd3["wide"], HD3_PEAK_V))
    (run.folder / "model_params.txt").write_text(model_card(params) + "\n")
    for cell, rout in output_resistance(vectors).items():
        print(f"cell {cell}: Gm {params[f'gm_{cell}'] * 1e6:.4f} uS, output resistance {rout / 1e6:.3f} MOhm per side")
    for node in ("x1", "x2", "x3", "x4", "x5", "ys"):
        print(f"node {node}: {params[f'c_{node}'] * 1e12:.4f} pF, {params[f'g_{node}'] * 1e9:.2f} nS")

    model.compile_model(run.folder)
    response, thd = simulate_model(run.folder, params)

    f_hz, gain_db, _ = run.gain("transistors", run.header_at(), code)
    transistors = measure.scale_and_deviation(f_hz, gain_db)

    report(code=code, hd3_unit_dbc=hd3["unit"], hd3_wide_dbc=hd3["wide"], k3_per_v2=params["k3"],
           k3_wide_per_v2=params["k3_wide"], tau_ns=params["tau"] * 1e9,
           fscale_model=response.scale, fscale_transistors=transistors.scale,
           fscale_agree_pct=100 * (response.scale / transistors.scale - 1),
           deviation_model_db=response.deviation_db, thd_dbc=thd)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, ValueError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
