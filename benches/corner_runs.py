"""Corner runs of the model and loop benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tdc_post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import corner as model_corner  # noqa: E402

BLOCKS = ["dco", "counter", "tdc", "retimer", "refbuf", "outbuf"]
BAND_BITS = model_corner.BAND_BITS
TAPS = model_corner.TDC_TAPS
SPICEINIT = "set num_threads=1\nosdi {osdi}\n"


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"{Path(sys.argv[0]).name}: {', '.join(missing)} not set; run it through signoff")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])


def log(text):
    print(f"# {text}", flush=True)


def split_subcircuits(text):
    """Subcircuit bodies by name, from .subckt to its .ends."""
    found = {}
    pattern = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", re.S | re.M | re.I)
    for match in pattern.finditer(text):
        found[match.group(1).lower()] = match.group(0)
    return found


def ngspice(deck_path, folder, expect_stop):
    """Run one deck in its folder, and fail unless it reached its stop time."""
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "asap7/models/osdi/bsimcmg.osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"{deck_path.name}: ngspice exit {result.returncode}; see {log_path}")
    stops = re.findall(r"^# stop_time (\S+)", text, re.M)
    # ngspice echoes six digits, so allow for its rounding
    if not stops or float(stops[-1]) < expect_stop * (1 - 1e-5):
        raise RuntimeError(f"{deck_path.name}: run stopped before {expect_stop:.4g} s; see {log_path}")
    return text


def cells_file(corner):
    cells = split_subcircuits(corner.netlist.read_text())
    missing = [name for name in BLOCKS if name not in cells]
    if missing:
        raise RuntimeError(f"{corner.netlist}: no subcircuit for {', '.join(missing)}")
    path = corner.folder / "loop_cells.sp"
    path.write_text("* blocks of the loop\n" + "\n".join(cells[name] for name in BLOCKS) + "\n")
    return path


def dco_ports(netlist_text):
    """Band and fine pin counts of the dco subcircuit, read from its port list.

    The bench drives the pins by position, so a band or fine pin listed out of order within its
    group is what the logic would drive too, and is accepted."""
    match = re.search(r"^\.subckt\s+dco\s+(.*?)(?=^[^+])", netlist_text, re.I | re.M | re.S)
    if not match:
        raise ValueError("the netlist holds no dco subcircuit")
    words = [word.upper() for word in match.group(1).replace("+", " ").split()
             if "=" not in word and word.lower() != "params:"]
    bands = sum(bool(re.fullmatch(r"BAND\d+", word)) for word in words)
    fines = sum(bool(re.fullmatch(r"FINE\d+", word)) for word in words)
    groups = [words[:3], sorted(words[3:3 + bands]), sorted(words[3 + bands:3 + bands + fines]), words[3 + bands + fines:]]
    expected = [["VDD", "VSS", "DCO_EN"], sorted(f"BAND{k}" for k in range(bands)),
                sorted(f"FINE{k}" for k in range(fines)), ["DCO_O", "DCO_C", "DCO_T", "DCO_R"]]
    if groups != expected:
        raise ValueError(f"dco ports are not VDD VSS DCO_EN BAND.. FINE.. DCO_O DCO_C DCO_T DCO_R: {' '.join(words)}")
    if bands != BAND_BITS or not fines:
        raise ValueError(f"dco has {bands} band pins and {fines} fine pins")
    return bands, fines


def cumulative_taps(times):
    """Mean delay of each tap after tap 0, over every sample (rising and falling edges alike)."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 2 or times.shape[1] != TAPS or times.shape[0] < 1:
        raise ValueError(f"tap times of shape {times.shape}, {TAPS} taps expected")
    delays = (times - times[:, :1]).mean(axis=0)
    if np.any(np.diff(delays) <= 0):
        raise ValueError("tap delays do not increase")
    return [float(delay) for delay in delays]


def tdc_line_deck(header, cells, data):
    """One DCO_T rise and one fall down the idle line, for the tap delays."""
    outputs = " ".join(f"TDC_Q{k}" for k in range(TAPS))
    loads = "\n".join(f"Cq{k} TDC_Q{k} VSS {{0.3f*cap_scale}}" for k in range(TAPS))
    lines = "\n".join(f"let line{k} = v(xtdc.tap{k}) - v(xtdc.mid{k})" for k in range(TAPS))
    names = " ".join(f"line{k}" for k in range(TAPS))
    stop = 1.3e-9
    text = f"""TDC line
.include {header}
.include {cells}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vdco dco_in 0 pwl(0 {{vdd}} 94p {{vdd}} 106p 0 694p 0 706p {{vdd}})
Ndco_p DCO_T dco_in VDD VDD pmos_lvt l=20n nfin=8 delvtrand=0 $ as the DCO's DCO_T buffer
Ndco_n DCO_T dco_in VSS VSS nmos_lvt l=20n nfin=8 delvtrand=0 $ as the DCO's DCO_T buffer
Cw_dco_t DCO_T VSS {{0.15f*cap_scale}}
Nfref_p FREF_T VSS VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ reference held high, no sample taken
Nfref_n FREF_T VSS VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ reference held high, no sample taken
xtdc VDD VSS DCO_T FREF_T {outputs} tdc
{loads}
.tran 0.5p {stop:.4e} 0 2p
.options method=trap rshunt=1e9
.control
run
let last_time = time[length(time) - 1]
echo "# stop_time $&last_time"
{lines}
wrdata {data} {names}
.endc
.end
"""
    return text, stop, (100e-12, 700e-12)


def line_times(taps, edges, stop):
    """Crossing of every tap for a rise launched at edges[0] and a fall at edges[1]."""
    t = taps["time"]
    if t[-1] < stop * (1 - 1e-9):
        raise ValueError(f"line data end at {t[-1]:.4g} s, before {stop:.4g} s")
    windows = ((edges[0], edges[1], True), (edges[1], stop, False))
    times = np.empty((2, TAPS))
    for row, (begin, end, rising) in enumerate(windows):
        for k in range(TAPS):
            times[row, k] = tdc_post.single_crossing(t, taps[f"line{k}"], begin, end, rising)
    return times
