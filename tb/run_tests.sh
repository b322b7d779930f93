#!/usr/bin/env bash
# Controller lint, tests, synthesis check and cosimulation build

set -u

root="$(cd "$(dirname "$0")/.." && pwd)"
build="${BUILD_DIR:-$root/build/rtl}"
jobs="${JOBS:-2}"
failed=()

cd "$root"
mkdir -p "$build"

step() {
    echo "== $1"
}

summary() {
    echo "failures = ${#failed[@]}"
    if [ ${#failed[@]} -ne 0 ]; then
        printf 'failed: %s\n' "${failed[@]}"
        exit 1
    fi
}

# STOP_ON_FAILURE=1 ends the run at the first failed step
pass_or_fail() {
    if [ "$2" -eq 0 ]; then
        echo "PASS $1"
    else
        echo "FAIL $1"
        failed+=("$1")
        if [ "${STOP_ON_FAILURE:-0}" = 1 ]; then
            summary
        fi
    fi
}

# Lint the logic and the wrapper
step "lint"
verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv > "$build/lint.log" 2>&1
pass_or_fail "lint pll_ctrl" $?
verilator --lint-only -Wall --top-module pll_ctrl -GFINE_BITS=8 rtl/*.sv >> "$build/lint.log" 2>&1
pass_or_fail "lint pll_ctrl, FINE_BITS 8" $?
verilator --lint-only -Wall --top-module pll_cosim benches/cosim/pll_cosim.sv rtl/*.sv >> "$build/lint.log" 2>&1
pass_or_fail "lint pll_cosim" $?

# Build and run each Verilator test, in a folder of its own name
run_test() {
    local test=$1
    local folder=$2
    shift 2
    step "$folder"
    mkdir -p "$build/$folder"
    verilator --binary --timing -j "$jobs" --top-module "$test" -Itb \
        '-DTRACE_FILE="cosim_trace.txt"' --Mdir "$build/$folder" \
        "tb/$test.sv" tb/dco_plant.sv "$@" rtl/*.sv \
        > "$build/$folder/build.log" 2>&1
    status=$?
    if [ $status -eq 0 ]; then
        (cd "$build/$folder" && "./V$test") | tee "$build/$folder/run.log"
        status=${PIPESTATUS[0]}
    else
        tail -20 "$build/$folder/build.log"
    fi
}

for test in reg_test decode_test loop_test gear_test standby_test track_hop_test wake_hop_test cal_test sweep_test; do
    run_test "$test" "$test"
    pass_or_fail "$test" $status
done

run_test cal_test cal_test_fine8 -DFINE_BITS=8
pass_or_fail "cal_test, FINE_BITS 8" $status

run_test cosim_test cosim_test benches/cosim/pll_cosim.sv
pass_or_fail cosim_test $status

# Check for unknown outputs after reset in Icarus
step "reset_test"
mkdir -p "$build/reset_test"
iverilog -g2012 -o "$build/reset_test/reset_test.vvp" -s reset_test tb/reset_test.sv rtl/*.sv \
    > "$build/reset_test/build.log" 2>&1
status=$?
if [ $status -eq 0 ]; then
    vvp -n "$build/reset_test/reset_test.vvp" | tee "$build/reset_test/run.log"
    status=${PIPESTATUS[0]}
fi
pass_or_fail "reset_test" $status

# Check that SLEEP and REG_TOGGLE each reach one flop only, the first of their
# synchronisers, and that no combinational loop is left after flattening
step "synchronisers and loops"
yosys -q -p 'read_slang rtl/*.sv; hierarchy -top pll_ctrl; proc; opt_clean; flatten; opt_clean;
    select -assert-count 1 w:sleep %co1 c:* %i; select -assert-count 1 w:sleep %co1 t:$adff t:$aldff %u %i;
    select -assert-count 1 w:reg_toggle %co1 c:* %i; select -assert-count 1 w:reg_toggle %co1 t:$adff t:$aldff %u %i;
    check -assert' > "$build/structure.log" 2>&1
pass_or_fail "synchronisers and loops" $?

# Synthesise with Yosys and report the cell count
step "yosys"
yosys -p "read_slang rtl/*.sv; hierarchy -top pll_ctrl; synth -top pll_ctrl; stat" \
    > "$build/yosys.log" 2>&1
status=$?
[ $status -eq 0 ] && echo "cells = $(awk '/=== pll_ctrl ===/ {top = 1} top && / cells$/ {print $1; exit}' "$build/yosys.log")"
pass_or_fail "yosys" $status

# Fail on any latch that synthesis inferred
latches=$(grep -c 'Latch inferred\|\$_DLATCH\|\$dlatch' "$build/yosys.log")
echo "latches = $latches"
[ $status -eq 0 ] && [ "$latches" -eq 0 ]
pass_or_fail "no latches" $?

# Build the d_cosim library through vlnggen, which names it after the first .v file
step "vlnggen"
rm -rf "$build/pll_cosim_obj_dir" "$build/pll_cosim.so"
ln -sf "$root/benches/cosim/pll_cosim.sv" "$build/pll_cosim.v"
printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "${PDK_ROOT:?PDK_ROOT is not set}" > "$build/.spiceinit"
(cd "$build" && ngspice -- /usr/local/share/ngspice/scripts/vlnggen pll_cosim.v "$root"/rtl/*.sv \
    > vlnggen.log 2>&1)
[ -f "$build/pll_cosim.so" ]
pass_or_fail "vlnggen pll_cosim.so" $?

summary
