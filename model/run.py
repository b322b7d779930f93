#!/usr/bin/env python3
"""Model rows of one corner"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corner_file  # noqa: E402
import loop  # noqa: E402

ROWS = ("bw_min_mhz", "bw_max_mhz", "peaking_db", "cold_lock_us", "relock_us", "retune_us",
        "drift_bw_min_mhz", "drift_bw_max_mhz", "drift_peaking_db", "drift_lock_error_steps", "drift_unlocked_cycles")


def log(text):
    print(f"# {text}", flush=True)


def write_traces(folder, loops):
    folder.mkdir(parents=True, exist_ok=True)
    for fcw, run in sorted(loops.items()):
        path = folder / f"cold_fcw{fcw}.txt"
        path.write_text("".join(" ".join(str(int(value)) for value in row) + "\n" for row in run.rows))
        log(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the loop model at one corner")
    parser.add_argument("params", help="corner parameter file (JSON)")
    parser.add_argument("--trace-dir", type=Path, help="folder for the cold-lock traces")
    arguments = parser.parse_args(argv)
    began = time.process_time()
    try:
        corner = corner_file.read(arguments.params)
        figures, loops = loop.rows(corner, log)
    except (ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if arguments.trace_dir:
        write_traces(arguments.trace_dir, loops)
    log(f"{time.process_time() - began:.1f} CPU-s")
    for name in ROWS:
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
