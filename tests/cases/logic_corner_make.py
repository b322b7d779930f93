"""Stand-in corners of the logic bench"""

import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
from corner import read, write  # noqa: E402

HERE = Path(__file__).resolve().parent
ORIGIN = "written by tests/cases/logic_corner_make.py from the model's stand-in (model_corner.json), measured by no bench"


def tap_scaled(corner, name, process, vdd, temp_c, tap_ps):
    """The stand-in with every tap scaled, and SKEW where the same retimer instant puts it."""
    scale = tap_ps * 1e-12 / corner.tap_mean_s()
    taps = [delay * scale for delay in corner.tap_s]
    tap_mean = (taps[-1] - taps[0]) / (len(taps) - 1)
    skew = (corner.retimer_instant_s - corner.tdc_offset_s - (taps[0] + taps[1]) / 2) / tap_mean - 0.5
    return replace(corner, name=name, process=process, vdd=vdd, temp_c=temp_c, tap_s=taps, skew_taps=skew,
                   run=f"stand-in with {tap_ps:g} ps taps for the logic bench, {ORIGIN}")


def corners():
    base = read(HERE / "model_corner.json")
    slow = tap_scaled(base, "standin_ss", "ss", 0.665, 100.0, 14.0)
    fast = tap_scaled(base, "standin_ff", "ff", 0.735, 0.0, 5.0)

    # Every code of this ring runs below 4.5 GHz, so FCW 18 lies outside its range
    narrow = replace(base, name="standin_narrow", period_top_s=260e-12,
                     run=f"stand-in whose fastest code runs below 4.5 GHz, {ORIGIN}")

    # Only the two fastest bands of this ring reach 4.5 GHz
    top = replace(base, name="standin_top", period_top_s=1 / 4.56e9,
                  run=f"stand-in that reaches 4.5 GHz in its two fastest bands only, {ORIGIN}")

    return {"logic_ss": slow, "logic_ff": fast, "logic_narrow": narrow, "logic_top": top}


if __name__ == "__main__":
    for stem, corner in corners().items():
        write(corner, HERE / f"{stem}.json")
        print(f"wrote {stem}.json: {corner.name}, {corner.tap_mean_s() * 1e12:.2f} ps taps")
