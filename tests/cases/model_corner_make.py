"""Stand-in corner for the model tests"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
from corner import Corner, write  # noqa: E402

TAP_S = 8e-12
TDC_OFFSET_S = 24e-12
RETIMER_S = 60e-12
# 372 to 404 ps of span from 0 to 100 C at tt
TAP_TEMP_COEFF_PER_C = 8.7e-4


def stand_in():
    # Move every fourth tap 0.5 ps late, so that a uniform tap table would read wrong
    taps = [k * TAP_S + (0.5e-12 if k % 4 == 3 else 0.0) for k in range(48)]
    skew = (RETIMER_S - TDC_OFFSET_S - TAP_S / 2) / TAP_S - 0.5
    return Corner(
        name="standin_tt", process="tt", vdd=0.70, temp_c=25.0,
        run="stand-in for the model tests, written by tests/cases/model_corner_make.py, measured by no bench",
        kind="stand-in",
        period_top_s=154e-12, band_bit_s=[1.7e-12 * 2 ** k for k in range(7)],
        fine_units=127, fine_unit_points=[[200e-12, 0.043e-12], [370e-12, 0.0795e-12]],
        temp_coeff_per_c=-1.2e-3,
        tap_s=taps, tap_temp_coeff_per_c=TAP_TEMP_COEFF_PER_C, tdc_offset_s=TDC_OFFSET_S, retimer_instant_s=RETIMER_S,
        skew_taps=skew, flip_taps=0.5)


if __name__ == "__main__":
    write(stand_in(), Path(__file__).with_name("model_corner.json"))
