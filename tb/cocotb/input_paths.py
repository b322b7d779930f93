"""Paths from the tile inputs to the controller's flops"""

import subprocess

# Each query lists the flops that an input reaches through logic alone
FLOP_TYPES = ("$dff", "$adff", "$aldff", "$dffe", "$adffe", "$aldffe", "$sdff", "$sdffe", "$sdffce", "$dffsr",
              "$dffsre", "$ff")
ANY_FLOP = " ".join(f"t:{kind}" for kind in FLOP_TYPES) + " %u" * (len(FLOP_TYPES) - 1)
FLOPS = f"%co*:-{','.join(FLOP_TYPES)} %co1 {ANY_FLOP} %i"

# A second stage is a flop whose input is the first stage's output, with no logic between
QUERIES = {
    "sleep_first": f"w:sleep {FLOPS}",
    "sleep_second": f"w:sleep {FLOPS} %co1 {FLOPS} w:sleep {FLOPS} %d",
    "sleep_direct": f"w:sleep {FLOPS} %co1 %co1 {ANY_FLOP} %i w:sleep {FLOPS} %d",
    "toggle_first": f"w:reg_toggle {FLOPS}",
    "toggle_second": f"w:reg_toggle {FLOPS} %co1 {FLOPS} w:reg_toggle {FLOPS} %d",
    "toggle_direct": f"w:reg_toggle {FLOPS} %co1 %co1 {ANY_FLOP} %i w:reg_toggle {FLOPS} %d",
    "tdc_rising": f"w:tdc_q {FLOPS} r:CLK_POLARITY=1 %i",
    "tdc_falling": f"w:tdc_q {FLOPS} r:CLK_POLARITY=0 %i",
    "count_rising": f"w:cnt_q {FLOPS} r:CLK_POLARITY=1 %i",
    "count_falling": f"w:cnt_q {FLOPS} r:CLK_POLARITY=0 %i",
}
MARK = "@@ "


def script(sources, top):
    steps = [f"read_slang {' '.join(str(path) for path in sources)}", f"hierarchy -top {top}", "proc", "flatten",
             "opt_clean"]
    for name, query in QUERIES.items():
        steps += [f"log {MARK}{name}", f"select -list {query}"]
    steps.append(f"log {MARK}end")
    return "; ".join(steps)


def parse(text, top):
    """Flops listed under each query's mark; None if a mark is missing."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith(MARK):
            current = line[len(MARK):].strip()
            found[current] = []
        elif current is not None and line.startswith(f"{top}/"):
            found[current].append(line[len(top) + 1:].removeprefix("$driver$"))
    if any(name not in found for name in QUERIES) or "end" not in found:
        return None
    del found["end"]
    return found


def judge(found):
    """Failed rules as (rule, detail): SLEEP and REG_TOGGLE each reach exactly one flop, whose
    output reaches exactly one more flop and that one straight, and TDC_Q and CNT_Q reach only
    flops clocked on the falling edge."""
    failed = []
    for port, stem in (("SLEEP", "sleep"), ("REG_TOGGLE", "toggle")):
        first, second, direct = found[f"{stem}_first"], found[f"{stem}_second"], found[f"{stem}_direct"]
        if len(first) != 1 or len(second) != 1 or sorted(direct) != sorted(second):
            failed.append((f"{port} passes a two-flop synchroniser before any other flop",
                           f"first flops {first}, second flops {second}, of which fed straight {direct}"))
    for port, stem in (("TDC_Q", "tdc"), ("CNT_Q", "count")):
        rising, falling = found[f"{stem}_rising"], found[f"{stem}_falling"]
        if rising or not falling:
            failed.append((f"{port} is captured on the falling edge only",
                           f"rising-edge flops {rising}, falling-edge flops {falling}"))
    return failed


def check(sources, top="pll_ctrl", log_path=None):
    """Run Yosys and judge the paths; returns (failed rules, number of rules), or None if Yosys can't run."""
    try:
        run = subprocess.run(["yosys", "-p", script(sources, top)], capture_output=True, text=True)
    except OSError:
        return None
    if log_path is not None:
        log_path.write_text(run.stdout + run.stderr)
    found = parse(run.stdout, top) if run.returncode == 0 else None
    if found is None:
        return None
    return judge(found), 4
