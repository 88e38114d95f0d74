"""Frequency scale of each trim code from the trimdac deck's .ac files, and the DAC figures."""
import os
import sys
from pathlib import Path

from majlad.measure import fit_inside, read_wrdata, trim_dac_figures


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    scales = []
    for code in range(32):
        f_hz, (gain_db,) = read_wrdata(run / f"trimdac_{code}", 1)
        try:
            fit = fit_inside(f_hz, gain_db)
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from None
        scales.append(fit.scale)
        print(f"code {code}: scale {fit.scale:.5f}, fit residual {fit.rms_residual_db:.3f} dB rms")

    figures = trim_dac_figures(scales)
    figures["step_15_16_pct"] = 100 * (scales[16] / scales[15] - 1)
    figures["scale_code16"] = scales[16]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
