"""Model replay of a transistor loop run"""

import math

import numpy as np

import params as p
from loop import Loop

PHASE_POINTS = 256


def first_error_ui(rows):
    """Phase error of the sample that re-zeroed first after wake, in UI.

    A re-zero that waits on the flip window leaves REZERO lines behind it, so the
    last REZERO line before the first other running state is the one.
    """
    for row, after in zip(rows, rows[1:]):
        if row[1] == p.REZERO and row[11] and after[1] != p.REZERO:
            return row[3] / p.UI
    return None


def start(corner, run, phase_ui):
    registers = dict(run.get("registers", {}))
    if not any(name.upper() == "CTRL" for name in registers):
        registers["CTRL"] = 0b0101
    loop = Loop(corner, phase_ui=phase_ui, temp_c=run.get("temp_c"), offset_hz=run.get("offset_hz", 0.0))
    logic = loop.logic
    logic.preset("FCW", run["fcw"])
    for name, value in registers.items():
        logic.preset(name, value)
    return loop


def play(corner, run, phase_ui, samples):
    loop = start(corner, run, phase_ui)
    delays = {int(cycle): delay for cycle, delay in run.get("delays", {}).items()}
    wake = run.get("wake_cycle", 0)
    for cycle in range(samples):
        loop.step(sleep=cycle < wake, delay_s=delays.get(cycle, 0.0))
    return loop


def start_phase(corner, run):
    """DCO phase at wake that gives the run's first phase error."""
    if "first_phi_ui" not in run:
        return run.get("start_phase_ui", 0.0)
    wanted = run["first_phi_ui"]
    cycles = run.get("wake_cycle", 0) + 6
    best = None
    for phase in np.arange(PHASE_POINTS) / PHASE_POINTS:
        found = first_error_ui(play(corner, run, float(phase), cycles).rows)
        if found is None:
            continue
        miss = abs(found - wanted)
        if best is None or miss < best[0]:
            best = (miss, float(phase))
    if best is None:
        raise ValueError("the model never re-zeroes after wake")
    return best[1]


def replay(corner, run):
    """Trace rows of the model started from the state of a transistor loop run.

    run holds fcw, registers (by the register map's names, such as BAND, I_LO, I_HI, G and
    GEAR_ACQ, or the model's own, such as integral), delays (reference edge: seconds of
    delay), offset_hz (DCO error seen in the start run) and samples, the number of trace
    lines. It may hold wake_cycle (first edge with SLEEP low), temp_c, and first_phi_ui or
    start_phase_ui.
    """
    for key in ("fcw", "registers", "samples"):
        if key not in run:
            raise ValueError(f"replay: the run gives no {key}")
    phase = start_phase(corner, run)
    return play(corner, run, phase, int(run["samples"])).rows


def model_error_pct(model_phase, transistor_phase, step_ui):
    """RMS difference of two phase-error sequences as a share of the step, in percent."""
    model = np.asarray(model_phase, dtype=float)
    transistor = np.asarray(transistor_phase, dtype=float)
    if model.shape != transistor.shape or model.ndim != 1 or model.size == 0:
        raise ValueError(f"phase sequences of {model.shape} and {transistor.shape} samples")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("a phase error that is not a finite number")
    if not (math.isfinite(step_ui) and step_ui != 0):
        raise ValueError(f"step of {step_ui} UI")
    return 100.0 * float(np.sqrt(np.mean((model - transistor) ** 2))) / abs(step_ui)
