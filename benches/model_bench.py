"""Model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner_params  # noqa: E402
import jitter  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "run.py"
FIGURES = ["bw_min_mhz", "bw_max_mhz", "peaking_db", "cold_lock_us", "relock_us", "retune_us",
           "drift_bw_min_mhz", "drift_bw_max_mhz", "drift_peaking_db", "drift_lock_error_steps",
           "drift_unlocked_cycles"]
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """The model's figures from its `name = number` lines; each must appear once and parse."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, word = match.groups()
        if name in found:
            raise ValueError(f"the model printed {name} twice")
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"the model printed {name} = {word}, not a number") from None
        # A loop that never locks may be given as inf, which fails its row; nan is no figure at all
        if math.isnan(value):
            raise ValueError(f"the model printed {name} = {word}")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the model printed no {', '.join(missing)}")
    return found


def run_model(parameters, model=MODEL):
    """Run the model on a corner file and return its figures."""
    name = os.path.relpath(model, ROOT)
    if not Path(model).exists():
        raise RuntimeError(f"the model is missing ({name} is not built), so no model figure is printed; "
                           f"the corner file is {parameters}")
    corner_params.log(f"running {name} {parameters}")
    result = subprocess.run([sys.executable, str(model), str(parameters)], cwd=ROOT,
                            capture_output=True, text=True)
    # Echo the model's notes, but no figure of its own
    for line in result.stdout.splitlines():
        if line.strip() and not LINE.match(line):
            corner_params.log(f"model: {line.lstrip('# ')}")
    if result.returncode != 0:
        tail = " | ".join(result.stderr.strip().splitlines()[-3:])
        raise RuntimeError(f"the model exited with {result.returncode}: {tail}")
    return read_figures(result.stdout)


def main():
    try:
        corner, path = corner_params.measure()
        figures = run_model(path)

        # Estimate random jitter at the slow corner only, where its row is
        if jitter.due(corner.name):
            figures["jitter_ps"] = jitter.estimate(corner, path, plot=path.with_name("phase_noise.png"))
        else:
            corner_params.log(f"no jitter_ps at {corner.name}: the random jitter estimate runs at "
                              f"{jitter.CORNER} only, where its row is")
    except (RuntimeError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name in figures:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
