"""Device tables"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402

BUILD = ROOT / "build" / "tables"
TABLES = ROOT / "tables"

CORNERS = {
    "tt": {"models": "7nm_TT.pm", "vdd": 0.70, "temp": 25, "cap_scale": 1.0},
    "ss": {"models": "7nm_SS.pm", "vdd": 0.665, "temp": 100, "cap_scale": 1.15},
    "ff": {"models": "7nm_FF.pm", "vdd": 0.735, "temp": 0, "cap_scale": 0.85},
}
DEVICES = ("nmos_lvt", "nmos_rvt", "pmos_lvt", "pmos_rvt")
THRESHOLDS = ("lvt", "rvt")
LENGTHS_NM = (20, 40)
ION_FINS = range(1, 9)
DELAY_FINS = (1, 2, 4, 8)
RING_STAGES = 5
CWIRE = 0.15e-15

SWEEP_POINTS = 281
TABLE_EVERY = 8
PULSE_START, PULSE_HALF = 100e-12, 300e-12
TRAN_STEP, TRAN_STOP = 0.5e-12, 1.4e-9


def log(text):
    print(f"# {text}", flush=True)


def kit():
    """The ASAP7 folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "asap7"


def gm_over_id(vgs, current):
    """gm and gm/ID from |ID| against |VGS|, both as magnitudes."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise ValueError("VGS and ID must be one-dimensional and of equal length")
    if vgs.size < 3:
        raise ValueError("fewer than three sweep points")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ValueError("sweep values that are not numbers")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("VGS does not increase")
    if np.any(current <= 0):
        raise ValueError("currents must be positive magnitudes")
    gm = np.gradient(current, vgs, edge_order=2)
    return gm, gm / current


def inverter_delays(t, v_in, v_out, vdd):
    """Mean 50 % delays of an inverting stage, as (tpd, output rise, output fall)."""
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be a positive number")
    level = vdd / 2
    input_rise = waveform.crossings(t, v_in, level, rising=True)
    input_fall = waveform.crossings(t, v_in, level, rising=False)
    inputs = np.sort(np.concatenate([input_rise, input_fall]))

    delays = {}
    for output_rising, starts in ((True, input_fall), (False, input_rise)):
        if starts.size == 0:
            raise ValueError("no input edge to time an output edge from")
        ends = waveform.crossings(t, v_out, level, rising=output_rising)
        stage = []
        for start in starts:
            later = ends[ends > start]
            following = inputs[inputs > start]
            if later.size == 0 or (following.size and later[0] > following[0]):
                raise ValueError(f"no output edge follows the input edge at {start:.4g} s")
            stage.append(later[0] - start)
        delays[output_rising] = float(np.mean(stage))

    rise, fall = delays[True], delays[False]
    return (rise + fall) / 2, rise, fall


def ring_stage_delay(t, v, vdd, stages=RING_STAGES, skip=2):
    """Stage delay of a ring oscillator from one node, half a period over the stage count."""
    frequency = waveform.frequency(t, v, vdd / 2, skip=skip)
    return 1.0 / (2 * stages * frequency), frequency


def check_stop(t, stop, what):
    if len(t) == 0 or t[-1] < stop * (1 - 1e-6):
        reached = t[-1] if len(t) else 0.0
        raise RuntimeError(f"{what} stopped at {reached:.4g} instead of {stop:.4g}")


def ngspice_version():
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    for word in text.split():
        if word.startswith("ngspice-"):
            return word
    return "ngspice"


def run_ngspice(folder, deck, outputs):
    """Run one deck in its own folder after removing old outputs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {kit() / 'models' / 'osdi' / 'bsimcmg.osdi'}\n")
    (folder / "deck.sp").write_text(deck)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    with open(folder / "deck.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {folder / 'deck.log'}")
    missing = [name for name in outputs if not (folder / name).exists()]
    if missing:
        raise RuntimeError(f"ngspice wrote no {', '.join(missing)}, see {folder / 'deck.log'}")


def header(title, corner):
    spec = CORNERS[corner]
    return "\n".join([
        title,
        f".include {kit() / 'models' / 'ngspice' / spec['models']}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
        f".param cap_scale={spec['cap_scale']}",
        f".param cwire={CWIRE:g}",
        ".option method=trap",
        "",
    ])


def is_pmos(device):
    return device.startswith("pmos")


def dc_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    lines = [header(f"* device sweeps at {corner}", corner)]

    # Add supplies and sweep sources
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vhalf half 0 {vdd/2}",
        "Vgate gn 0 0",
        "Egate gp 0 vdd gn 1",
        "Vdrain dn 0 {vdd}",
        "Edrain dp 0 vdd dn 1",
        "",
    ]

    # Add gm/ID devices at |Vds| = vdd/2
    sweep_currents = []
    for device in DEVICES:
        for length in LENGTHS_NM:
            key = f"{device}_l{length}"
            if is_pmos(device):
                lines.append(f"Vs_{key} d_{key} half 0")
                lines.append(f"N{key} d_{key} gp vdd vdd {device} l={length}n nfin=1 delvtrand=0")
            else:
                lines.append(f"Vs_{key} half d_{key} 0")
                lines.append(f"N{key} d_{key} gn 0 0 {device} l={length}n nfin=1 delvtrand=0")
            sweep_currents.append(f"i(Vs_{key})")
    lines.append("")

    # Add fully on devices for the fin scaling
    drive_currents = []
    for device in DEVICES:
        for length in LENGTHS_NM:
            for nfin in ION_FINS:
                key = f"{device}_l{length}_n{nfin}"
                if is_pmos(device):
                    lines.append(f"Vs_{key} d_{key} dp 0")
                    lines.append(f"N{key} d_{key} 0 vdd vdd {device} l={length}n nfin={nfin} delvtrand=0")
                else:
                    lines.append(f"Vs_{key} dn d_{key} 0")
                    lines.append(f"N{key} d_{key} vdd 0 0 {device} l={length}n nfin={nfin} delvtrand=0")
                drive_currents.append(f"i(Vs_{key})")

    step = vdd / (SWEEP_POINTS - 1)
    lines += [
        "",
        ".control",
        f"dc Vgate 0 {vdd:.6g} {step:.6g}",
        f"wrdata sweep.txt {' '.join(sweep_currents)}",
        f"dc Vdrain {vdd / 2:.6g} {vdd:.6g} {vdd / 2:.6g}",
        f"wrdata drive.txt {' '.join(drive_currents)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), sweep_currents, drive_currents


def delay_key(threshold, length, nfin):
    return f"{threshold}_l{length}_n{nfin}"


def tran_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    lines = [header(f"* inverter delays at {corner}", corner)]

    for threshold in THRESHOLDS:
        lines += [
            f".subckt inv_{threshold} in out vdd vss params: l=20n nfin=1",
            f"Np out in vdd vdd pmos_{threshold} l={{l}} nfin={{nfin}} delvtrand=0",
            f"Nn out in vss vss nmos_{threshold} l={{l}} nfin={{nfin}} delvtrand=0",
            ".ends",
            "",
        ]

    period = 2 * PULSE_HALF
    lines += [
        "Vdd vdd 0 {vdd}",
        f"Vsrc src 0 PULSE(0 {{vdd}} {PULSE_START * 1e12:g}p 10p 10p "
        f"{(PULSE_HALF - 10e-12) * 1e12:g}p {period * 1e12:g}p)",
        "",
    ]

    # Build fan-out-of-4 chains and rings
    probes, initial = [], []
    for threshold in THRESHOLDS:
        for length in LENGTHS_NM:
            for nfin in DELAY_FINS:
                key = delay_key(threshold, length, nfin)

                def inverter(name, node_in, node_out, fins):
                    return (f"X{name}_{key} {node_in} {node_out} vdd 0 inv_{threshold} "
                            f"l={length}n nfin={fins}")

                # Each stage sees one inverter of its own size and a dummy of three times it.
                chain = [
                    inverter("s0", "src", f"p_{key}", nfin),
                    inverter("s1", f"p_{key}", f"a_{key}", nfin),
                    inverter("d1", f"p_{key}", f"x1_{key}", 3 * nfin),
                    inverter("dut", f"a_{key}", f"b_{key}", nfin),
                    inverter("d2", f"a_{key}", f"x2_{key}", 3 * nfin),
                    inverter("s3", f"b_{key}", f"c_{key}", nfin),
                    inverter("d3", f"b_{key}", f"x3_{key}", 3 * nfin),
                    inverter("d4", f"c_{key}", f"x4_{key}", 4 * nfin),
                ]
                ring = [inverter(f"r{stage}", f"r{stage}_{key}",
                                 f"r{(stage + 1) % RING_STAGES}_{key}", nfin)
                        for stage in range(RING_STAGES)]
                nets = [f"{net}_{key}" for net in ("p", "a", "b", "c", "x1", "x2", "x3", "x4")]
                nets += [f"r{stage}_{key}" for stage in range(RING_STAGES)]
                wires = [f"Cw_{net} {net} 0 {{cwire*cap_scale}}" for net in nets]
                lines += chain + ring + wires + [""]

                probes += [f"v(a_{key})", f"v(b_{key})", f"v(r0_{key})"]
                initial += [f"v(r{stage}_{key})={vdd if stage % 2 else 0:g}"
                            for stage in range(RING_STAGES)]

    # Start every ring away from its metastable point
    lines += [f".ic {' '.join(initial[index:index + 10])}" for index in range(0, len(initial), 10)]
    lines += [
        "",
        ".control",
        f"tran {TRAN_STEP * 1e12:g}p {TRAN_STOP * 1e9:g}n 0 {TRAN_STEP * 1e12:g}p",
        f"wrdata tran.txt {' '.join(probes)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), probes


def format_rows(columns, rows):
    return "\n".join([" ".join(columns)] + [" ".join(row) for row in rows]) + "\n"


def source_line(corner, analysis, version):
    spec = CORNERS[corner]
    return (f"# made by python3 tables/sweep.py with {version} on {spec['models']} at "
            f"{spec['vdd']:.3f} V, {spec['temp']} C and cap_scale {spec['cap_scale']} ({analysis})\n")


def sweep_devices(corner, version):
    vdd = CORNERS[corner]["vdd"]
    folder = BUILD / corner / "dc"
    deck, sweep_currents, drive_currents = dc_deck(corner)
    log(f"{corner}: dc sweeps of {len(sweep_currents)} devices and drive of {len(drive_currents)}")
    run_ngspice(folder, deck, ["sweep.txt", "drive.txt"])

    # Read and check the gate sweep
    gate = waveform.read_wrdata(folder / "sweep.txt", sweep_currents)
    vgs = gate["time"]
    if vgs.size != SWEEP_POINTS or abs(vgs[-1] - vdd) > 1e-6:
        raise RuntimeError(f"{corner}: gate sweep has {vgs.size} points ending at {vgs[-1]:.4g} V")

    # Write one gm/ID table per device type
    for device in DEVICES:
        rows = []
        for length in LENGTHS_NM:
            current = np.abs(gate[f"i(Vs_{device}_l{length})"])
            gm, ratio = gm_over_id(vgs, current)
            for index in range(0, SWEEP_POINTS, TABLE_EVERY):
                rows.append([f"{length}", f"{vgs[index]:.4f}", f"{current[index] * 1e6:.5g}",
                             f"{gm[index] * 1e6:.5g}", f"{ratio[index]:.3f}"])
        path = TABLES / f"gmid_{corner}_{device}.txt"
        note = "dc, nfin 1, |Vds| = vdd/2, pmos as magnitudes"
        path.write_text(source_line(corner, note, version) + format_rows(
            ["l_nm", "vgs_v", "id_per_fin_ua", "gm_us", "gm_over_id"], rows))
        log(f"wrote {path.relative_to(ROOT)}")

    # Read and check the drive sweep
    drive = waveform.read_wrdata(folder / "drive.txt", drive_currents)
    if drive["time"].size != 2 or abs(drive["time"][-1] - vdd) > 1e-6:
        raise RuntimeError(f"{corner}: drain sweep did not end at {vdd} V")

    # Write the drive table
    rows = []
    for device in DEVICES:
        for length in LENGTHS_NM:
            for nfin in ION_FINS:
                half, full = np.abs(drive[f"i(Vs_{device}_l{length}_n{nfin})"])
                rows.append([device, f"{length}", f"{nfin}", f"{half * 1e6:.4g}",
                             f"{full * 1e6:.4g}", f"{full * 1e6 / nfin:.4g}"])
    path = TABLES / f"drive_{corner}.txt"
    note = "dc, |Vgs| = vdd, pmos as magnitudes"
    path.write_text(source_line(corner, note, version) + format_rows(
        ["device", "l_nm", "nfin", "id_vds_half_ua", "id_vds_full_ua", "full_per_fin_ua"], rows))
    log(f"wrote {path.relative_to(ROOT)}")


def sweep_delays(corner, version):
    vdd = CORNERS[corner]["vdd"]
    folder = BUILD / corner / "tran"
    deck, probes = tran_deck(corner)
    configurations = len(THRESHOLDS) * len(LENGTHS_NM) * len(DELAY_FINS)
    log(f"{corner}: transient of {configurations} fan-out-of-4 chains and {configurations} rings")
    run_ngspice(folder, deck, ["tran.txt"])
    data = waveform.read_wrdata(folder / "tran.txt", probes)
    t = data["time"]
    check_stop(t, TRAN_STOP, f"{corner} transient")

    # Time every chain and ring
    results, rows = {}, []
    for threshold in THRESHOLDS:
        for length in LENGTHS_NM:
            for nfin in DELAY_FINS:
                key = delay_key(threshold, length, nfin)
                tpd, rise, fall = inverter_delays(t, data[f"v(a_{key})"], data[f"v(b_{key})"], vdd)
                stage, frequency = ring_stage_delay(t, data[f"v(r0_{key})"], vdd)
                results[key] = (tpd, stage)
                rows.append([threshold, f"{length}", f"{nfin}", f"{tpd * 1e12:.2f}",
                             f"{rise * 1e12:.2f}", f"{fall * 1e12:.2f}", f"{stage * 1e12:.2f}",
                             f"{frequency * 1e-9:.2f}"])

    path = TABLES / f"delay_{corner}.txt"
    note = (f"tran, trap, step {TRAN_STEP * 1e12:g} ps, equal pmos and nmos fins, "
            f"{CWIRE * 1e15:g} fF times cap_scale on every net")
    path.write_text(source_line(corner, note, version) + format_rows(
        ["vt", "l_nm", "nfin", "fo4_tpd_ps", "fo4_rise_ps", "fo4_fall_ps", "ring_stage_ps",
         "ring_ghz"], rows))
    log(f"wrote {path.relative_to(ROOT)}")
    return results


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    version = ngspice_version()
    delays = {}
    for corner in CORNERS:
        sweep_devices(corner, version)
        delays[corner] = sweep_delays(corner, version)

    # Report the speed ratio behind the band range
    key = delay_key("lvt", 20, 2)
    fo4 = {corner: delays[corner][key][0] for corner in ("ss", "ff")}
    ring = {corner: delays[corner][key][1] for corner in ("ss", "ff")}
    log(f"{key} fo4 tpd {fo4['ss'] * 1e12:.2f} ps at ss and {fo4['ff'] * 1e12:.2f} ps at ff")
    log(f"{key} ring stage ratio ss to ff {ring['ss'] / ring['ff']:.3f}")
    print(f"ss_to_ff_delay_ratio = {fo4['ss'] / fo4['ff']:.3f}", flush=True)


if __name__ == "__main__":
    main()
