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


def linear_phase(first_ui, step_ui, drift_ui, alpha, rho, gain, count):
    """Phase errors of the linear loop after a reference advance of step_ui following the first sample.

    Each sample's correction, alpha phi + I with I += rho phi, acts on the DCO over the cycle that
    ends with the sample after the next, and drift_ui is the DCO's own lag in UI a cycle at the preset codes.
    """
    phase = [float(first_ui)]
    integral = 0.0
    corrections = [0.0]
    for index in range(1, count):
        integral += rho * phase[-1]
        corrections.append(alpha * phase[-1] + integral)
        moved = step_ui if index == 1 else 0.0
        phase.append(phase[-1] + moved + drift_ui - gain * corrections[-2])
    return np.array(phase)


GAIN_RANGE = (0.2, 3.0)
GAIN_GRID = 561
FIXED_SAMPLES = 3


def fit_loop_gain(phase_ui, step_ui, drift_ui, alpha, rho, fixed=FIXED_SAMPLES):
    """Loop gain of a phase-error sequence against the linear loop, by least squares.

    The first fixed samples do not depend on the gain (the start phase, then the step and the
    drift before the first correction lands), so they are left out of the residual. The drift is
    given, never fitted, because a fitted drift trades against the gain over so few samples.
    """
    phase = np.asarray(phase_ui, dtype=float)
    if phase.ndim != 1 or phase.size < fixed + 4:
        raise ValueError(f"a phase sequence of {phase.size} samples, at least {fixed + 4} needed")
    if not np.all(np.isfinite(phase)):
        raise ValueError("a phase error that is not a finite number")
    for name, value in (("step", step_ui), ("drift", drift_ui), ("alpha", alpha), ("rho", rho)):
        if not math.isfinite(value):
            raise ValueError(f"{name} of {value}")
    if step_ui == 0 or alpha <= 0 or rho < 0:
        raise ValueError(f"step {step_ui} UI, alpha {alpha}, rho {rho}")

    def misfit(gain):
        model = linear_phase(phase[0], step_ui, drift_ui, alpha, rho, gain, phase.size)
        return float(np.sum((model[fixed:] - phase[fixed:]) ** 2))

    # Scan the range, then refine around the best point
    gains = np.linspace(*GAIN_RANGE, GAIN_GRID)
    errors = [misfit(gain) for gain in gains]
    best = int(np.argmin(errors))
    if best in (0, gains.size - 1):
        raise ValueError(f"the best loop gain lies at the end of {GAIN_RANGE[0]} to {GAIN_RANGE[1]}")
    low, high = gains[best - 1], gains[best + 1]
    for _ in range(40):
        third = (high - low) / 3
        if misfit(low + third) < misfit(high - third):
            high -= third
        else:
            low += third
    return (low + high) / 2


def gain_error_pct(model_gain, transistor_gain):
    """Distance of the model's fitted loop gain from the transistors', in percent of the transistors'."""
    for value in (model_gain, transistor_gain):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"loop gain of {value}")
    return 100.0 * abs(model_gain - transistor_gain) / transistor_gain
