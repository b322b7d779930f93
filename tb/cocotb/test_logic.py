"""Closed-loop cases of the controller around the model's plant"""

import functools

import cocotb

from bench import (CAL_FAIL, COLD_LOCK_CYCLES, COUNT, FAIL, FCW_REFUSED, GAIN, HOP, LOST, PARKED, PERIOD_PS,
                   RELOCK_CYCLES, RESET, SEARCH, TRACK, Bench, bit, model_loop)
import measure

CASE_LIMIT_US = 40
DRIFT_C_PER_EDGE = 0.004
DRIFT_EDGES = 4000
RANGE_C_PER_US = 1.0
RANGE_SETTLE_EDGES = 200
RANGE_LIMIT_US = 260
HOP_SLACK_LSB = 2


def case(corner="model_corner", limit_us=CASE_LIMIT_US):
    """Run a case body on a fresh bench and record its checks, also when it stops early."""
    def wrap(body):
        @functools.wraps(body)
        async def test(dut):
            bench = Bench(dut, body.__name__, corner)
            finished = False
            try:
                await bench.start()
                await body(bench)
                finished = True
            finally:
                bench.save(finished)
            failed = [check["name"] for check in bench.checks if not check["ok"]]
            assert not failed, f"{len(failed)} failed checks: {failed}"
        return cocotb.test(timeout_time=limit_us, timeout_unit="us")(test)
    return wrap


# Shared steps
async def cold_lock(bench, fcw, label="cold lock"):
    """Wake at a new word with an empty table and lock within 2 us."""
    if bench.regs["FCW"] != fcw:
        await bench.write("FCW", fcw)
    await bench.sleep(0)
    start = bench.sleep_changes[-1][2]
    cycles = await bench.expect_lock(start, COLD_LOCK_CYCLES, fcw, f"{label} at FCW {fcw}")
    return cycles is not None


async def park(bench, cycles=6):
    await bench.sleep(1)
    await bench.run(cycles)
    bench.check("DCO parked after SLEEP", bench.edges[-1].pin_enable == 0,
                f"DCO_EN {bench.edges[-1].pin_enable} {cycles} edges after SLEEP")


def visited(bench, start, states):
    return sorted({edge.state for edge in bench.edges[start:] if edge.state in states})


async def check_cold_calibration(bench, fcw):
    """STATUS after lock, and the loop gain that G and alpha_N give against nominal (+-10 %)."""
    await bench.expect_status(f"FCW {fcw}")
    g = await bench.read("G")
    alpha_n = await bench.read("ALPHA_N")
    last = bench.edges[-1]
    if g is None or alpha_n is None:
        bench.check("G and ALPHA_N read", False, "unknown bits on REG_RDATA")
        return
    gain = bench.normalisation(fcw, last.pin_band, last.pin_fine, g, alpha_n)
    true_alpha = bench.step_ui(fcw) * (1 << 15)
    bench.check("loop gain within 10 % of nominal", abs(gain - 1) <= 0.1,
                f"{gain:.3f} of nominal with G {g}, alpha_N {alpha_n} (true {true_alpha:.0f})")


# Cold lock at the tap delays of ss and ff
@case("logic_ss")
async def cold_lock_fcw12_ss(bench):
    if await cold_lock(bench, 12):
        await check_cold_calibration(bench, 12)


@case("logic_ss")
async def cold_lock_fcw18_ss(bench):
    if await cold_lock(bench, 18):
        await check_cold_calibration(bench, 18)


@case("logic_ff")
async def cold_lock_fcw12_ff(bench):
    if await cold_lock(bench, 12):
        await check_cold_calibration(bench, 12)


@case("logic_ff")
async def cold_lock_fcw18_ff(bench):
    if await cold_lock(bench, 18):
        await check_cold_calibration(bench, 18)


# Relock from standby after a 20 C drift toward the far end of the range
async def relock_after_drift(bench, fcw):
    if not await cold_lock(bench, fcw):
        bench.check(f"relock at FCW {fcw}", False, "no cold lock to relock from")
        return
    band = bench.edges[-1].band
    fine = bench.edges[-1].fine
    await park(bench)
    far = model_loop.far_temperature(bench.corner)
    bench.plant.set_temperature(far)
    await bench.sleep(0)
    start = bench.sleep_changes[-1][2]
    await bench.expect_lock(start, RELOCK_CYCLES, fcw,
                            f"relock at FCW {fcw} after {bench.corner.temp_c:g} to {far:g} C")
    calibrated = visited(bench, start, (SEARCH, GAIN))
    bench.check(f"wake at FCW {fcw} skips band search and gain calibration", not calibrated,
                f"states {calibrated} after wake")

    # Count the band steps that the drift calls for, with the hop's margin give or take a few LSB for its estimate
    margin = (bench.units + 1) // 8
    needed = [measure.band_steps_needed(bench.corner, band, fcw, far, margin + slack)
              for slack in (-HOP_SLACK_LSB, 0, HOP_SLACK_LSB)]
    after = bench.edges[-1].band
    bench.check(f"the wake hop at FCW {fcw} moves BAND by the steps the drift needs", min(needed) <= after - band <= max(needed),
                f"band {band} to {after} ({after - band:+d}), {needed[1]:+d} needed "
                f"({min(needed):+d} to {max(needed):+d} within {HOP_SLACK_LSB} LSB of the margin); fine {fine} "
                f"before the drift, {measure.fine_needed(bench.corner, band, fcw, far):.1f} needed after it")

    # Check that every band change comes in the hop, before the loop tracks
    # The trace gives the state an edge starts in and the band that leaves on it.
    tracking = next((index for index in range(start, len(bench.edges)) if bench.edges[index].state == TRACK), None)
    changes = measure.band_changes(bench.edges, start)
    late = [index - start for index in changes if tracking is None or index >= tracking]
    outside = [index - start for index in changes if bench.edges[index].state != HOP]
    bench.check(f"BAND moves only in the wake hop at FCW {fcw}, before acquisition", not late and not outside,
                f"band changes at edges {[index - start for index in changes]} after wake, tracking from edge "
                f"{None if tracking is None else tracking - start}; after tracking {late}, outside HOP {outside}")

    # Check that the wake counts once, or twice with a band move before the second count
    entries = [index for index in range(start + 1, len(bench.edges))
               if bench.edges[index].state == COUNT and bench.edges[index - 1].state != COUNT]
    moved_first = len(entries) == 2 and bench.edges[entries[1]].band != band
    bench.check(f"the wake at FCW {fcw} counts once, or twice after a band move", len(entries) == 1 or moved_first,
                f"{len(entries)} counts, band {band} before, {[bench.edges[index].band for index in entries]} "
                f"at each count")
    bench.note(f"FCW {fcw}: band {band} before the drift, {after} after the relock, {after - band:+d} steps, "
               f"{needed[1]:+d} needed, {len(entries)} counts")

    # Park and cool back, ready for the next word
    await park(bench)
    bench.plant.set_temperature(bench.corner.temp_c)


@case("logic_ss")
async def relock_drift_ss(bench):
    for fcw in (18, 12):
        await relock_after_drift(bench, fcw)


@case("logic_ff")
async def relock_drift_ff(bench):
    for fcw in (18, 12):
        await relock_after_drift(bench, fcw)


# Drift over the whole temperature range while locked, DCO and taps together
async def drift_over_range(bench, fcw=18):
    """Lock at the corner's own end of 0 to 100 C, ramp to the other end and back.

    The ramps take 1 C/us, ten times the model's rate, so that they fit the bench's
    time. LOCKED is harder to hold at the faster rate, and alpha_N and G stay held.
    """
    if not await cold_lock(bench, fcw):
        bench.check("LOCKED holds through the drift", False, "no cold lock to drift from")
        return
    low, high = model_loop.TEMP_RANGE_C
    home_c = bench.corner.temp_c
    far_c = high if home_c - low < high - home_c else low
    edges = round(abs(far_c - home_c) / RANGE_C_PER_US / (PERIOD_PS * 1e-6))
    for start_c, end_c in ((home_c, far_c), (far_c, home_c)):
        band = bench.edges[-1].band
        start = len(bench.edges)
        for edge in range(1, edges + 1):
            bench.plant.set_temperature(start_c + (end_c - start_c) * edge / edges)
            await bench.run(1)
        await bench.run(RANGE_SETTLE_EDGES)

        # Judge every edge from the start of the ramp to the end of its settling
        dropped = [edge.cycle for edge in bench.edges[start:] if not edge.locked]
        step = bench.plant.tdc.tap_mean_s() * fcw * bench.corner.f_ref_hz
        worst = max(abs(edge.phi_e) for edge in bench.edges[start:]) / 65536 / step
        bench.check(f"LOCKED holds from {start_c:g} to {end_c:g} C at {RANGE_C_PER_US:g} C/us", not dropped,
                    f"LOCKED clear at {len(dropped)} of {len(bench.edges) - start} edges, first {dropped[:3]}; "
                    f"largest phi_E {worst:.2f} TDC steps at the taps of {end_c:g} C")
        bench.note(f"band {band} at {start_c:g} C, {bench.edges[-1].band} at {end_c:g} C, fine {bench.edges[-1].fine}")

        # Show the loop gain that the held G and alpha_N give at the far end
        if end_c == far_c:
            g = await bench.read("G")
            alpha_n = await bench.read("ALPHA_N")
            if g is not None and alpha_n is not None:
                last = bench.edges[-1]
                gain = bench.normalisation(fcw, last.pin_band, last.pin_fine, g, alpha_n)
                bench.note(f"loop gain {gain:.3f} of nominal at {end_c:g} C with G {g} and alpha_N {alpha_n} held")


@case("logic_ss", RANGE_LIMIT_US)
async def drift_range_ss(bench):
    await drift_over_range(bench)


@case("logic_ff", RANGE_LIMIT_US)
async def drift_range_ff(bench):
    await drift_over_range(bench)


# Change of FCW while locked
@case()
async def fcw_new_word(bench):
    if not await cold_lock(bench, 18):
        return
    start = len(bench.edges)
    await bench.write("FCW", 13)
    await bench.expect_lock(start, COLD_LOCK_CYCLES, 13, "lock at a word never locked before")
    bench.check("a word never locked runs band search", SEARCH in visited(bench, start, (SEARCH,)),
                f"states after the change {sorted({edge.state for edge in bench.edges[start:]})}")
    await bench.expect_status("FCW 13")


@case()
async def fcw_known_word(bench):
    if not await cold_lock(bench, 18):
        return
    start = len(bench.edges)
    await bench.write("FCW", 13)
    if await bench.expect_lock(start, COLD_LOCK_CYCLES, 13, "lock at FCW 13") is None:
        return
    start = len(bench.edges)
    await bench.write("FCW", 18)
    await bench.expect_lock(start, RELOCK_CYCLES, 18, "relock at a word locked before")
    calibrated = visited(bench, start, (SEARCH, GAIN))
    bench.check("a word locked before skips search and calibration", not calibrated,
                f"states {calibrated} after the change")
    await bench.expect_status("FCW 18")


# Target outside the DCO's range, and at its edge
@case("logic_narrow")
async def target_out_of_range(bench):
    await bench.sleep(0)
    start = bench.sleep_changes[-1][2]
    failed = await bench.run_until(lambda edge: edge.state == FAIL, COLD_LOCK_CYCLES)
    bench.check("calibration gives up within 2 us", failed,
                f"state {bench.edges[-1].state} after {len(bench.edges) - start} edges")
    held = len(bench.edges)
    await bench.run(100)
    codes = {(edge.pin_band, edge.pin_fine) for edge in bench.edges[held:]}
    bench.check("the DCO holds its code after CAL_FAIL", failed and len(codes) == 1,
                f"{len(codes)} codes over the last 100 edges: {sorted(codes)[:4]}")
    bench.check("LOCKED never set", not any(edge.locked for edge in bench.edges[start:]))
    word = await bench.status()
    bench.check("STATUS CAL_FAIL set", word is not None and bit(word, CAL_FAIL) == 1,
                f"STATUS {word if word is None else hex(word)}")


@case("logic_top")
async def target_at_range_edge(bench):
    if await cold_lock(bench, 18):
        await bench.expect_status("FCW 18")
        bench.check("locked in one of the two fastest bands", bench.edges[-1].band >= 126,
                    f"band {bench.edges[-1].band}")


# Loss of lock on a large frequency jump
@case()
async def loss_of_lock(bench):
    fcw = 16
    if not await cold_lock(bench, fcw):
        return
    jump = -150e6
    bench.plant.dco.offset_hz = jump
    start = len(bench.edges)
    lost = await bench.run_until(lambda edge: not edge.locked, 16)
    bench.check("LOCKED falls within 16 edges of a 150 MHz jump", lost,
                f"LOCKED {bench.edges[-1].locked} after {len(bench.edges) - start} edges")
    word = await bench.status()
    bench.check("STATUS LOST set", word is not None and bit(word, LOST) == 1,
                f"STATUS {word if word is None else hex(word)}")
    await bench.expect_lock(start, COLD_LOCK_CYCLES, fcw, "lock again after the jump")


# Drift across a band edge while locked
@case()
async def band_edge_drift(bench):
    fcw = 18
    if not await cold_lock(bench, fcw):
        return
    start = len(bench.edges)
    band = bench.edges[-1].band
    fine = bench.edges[-1].fine

    # Drift toward the nearer fine limit; a warmer ring runs slower and needs a higher word. The
    # ramp is far faster than any die warms, and slow enough that the loop tracks it within a step.
    rate = DRIFT_C_PER_EDGE if fine >= (bench.units + 1) // 2 else -DRIFT_C_PER_EDGE
    temperature = bench.plant.dco.temp_c
    hop_at = None
    for _ in range(DRIFT_EDGES):
        temperature += rate
        bench.plant.set_temperature(temperature)
        await bench.run(1)
        if hop_at is None and bench.edges[-1].band != band:
            hop_at = len(bench.edges)
        if hop_at is not None and len(bench.edges) - hop_at >= 50:
            break
    drift = temperature - bench.corner.temp_c
    bench.check("a band hop while the ring drifts", hop_at is not None,
                f"band {band} to {bench.edges[-1].band}, fine {fine} to {bench.edges[-1].fine} over {drift:+.1f} C")
    dropped = [edge.cycle for edge in bench.edges[start:] if not edge.locked]
    worst = max(abs(edge.phi_e) for edge in bench.edges[start:]) / 65536 / bench.step_ui(fcw)
    bench.check("LOCKED holds through the drift and the hop", not dropped,
                f"LOCKED clear at {len(dropped)} edges, first {dropped[:3]}; largest phi_E {worst:.1f} TDC steps")
    settled = len(bench.edges)
    await bench.expect_lock(settled, RELOCK_CYCLES, fcw, "in lock after the drift stops")


# SLEEP and the write toggle at random offsets to FREF_L
@case()
async def sleep_and_toggle_offsets(bench):
    # Every word written while parked reads back whole, and FCW passes from 15 to 16 directly
    words = [("FCW", 15), ("FCW", 16), ("FCW", 15), ("FCW", 16), ("PHASE_OFFSET", 0xA5C3),
             ("GEAR_ACQ", 0x5A), ("ALPHA_AM", 0x3C81), ("LOCK_WIN", 0x0F07), ("FINE_SET", 0x2A),
             ("RHO_TRK", 0x0ABC), ("BAND_STEP", 0x1357)]
    for name, value in words:
        old = await bench.read(name)
        first = len(bench.edges)
        await bench.write(name, value)
        await bench.run(3)
        back = await bench.read(name)
        shown = sorted({edge.rdata for edge in bench.edges[first:]}, key=lambda word: -1 if word is None else word)
        bench.check(f"{name} 0x{value:04x} reads back whole", back == value,
                    f"read {back if back is None else hex(back)}")
        bench.check(f"{name} shows only its old and new word", set(shown) <= {old, value},
                    f"old {old if old is None else hex(old)}, shown {[w if w is None else hex(w) for w in shown]}")

    # A word outside 12 to 18 is refused and the running word kept
    await bench.write("FCW", 19)
    word = await bench.status()
    fcw = await bench.read("FCW")
    bench.check("FCW 19 refused, FCW 16 kept", word is not None and bit(word, FCW_REFUSED) and fcw == 16,
                f"STATUS {word if word is None else hex(word)}, FCW {fcw}")
    await bench.write("FCW", 16)
    word = await bench.status()
    bench.check("FCW_REFUSED clears at an accepted word", word is not None and not bit(word, FCW_REFUSED),
                f"STATUS {word if word is None else hex(word)}")

    # Put the loop's registers back and preset the codes, so the filter steps from the first wake
    for name in ("PHASE_OFFSET", "GEAR_ACQ", "ALPHA_AM", "LOCK_WIN", "RHO_TRK", "BAND_STEP"):
        await bench.write(name, RESET[name])
    for name, value in bench.presets(16).items():
        await bench.write(name, value)
    await bench.write("CTRL", 0b0101)

    # Toggle SLEEP at random offsets while the filter moves the codes
    first = len(bench.edges)
    for _ in range(12):
        await bench.sleep(0)
        await bench.run(bench.random.randint(3, 30))
        await bench.sleep(1)
        await bench.run(bench.random.randint(4, 10))
    late = []
    for when, level, _ in bench.sleep_changes:
        delay = measure.edges_after(when, bench.edge_times, [edge.pin_enable for edge in bench.edges], 1 - level)
        if delay != 3:
            late.append((when, level, delay))
    bench.check("DCO_EN follows each SLEEP change on the third FREF_L edge", not late,
                f"{len(bench.sleep_changes)} changes, off: {late[:3]}")
    early = []
    rises = sum(level for _, level, _ in bench.sleep_changes)
    for when, level, _ in bench.sleep_changes:
        third = measure.edge_after(when, bench.edge_times, 3)
        if level and third is not None and third + 1 < len(bench.edges):
            states = [bench.edges[index].state for index in range(third - 1, third + 2)]
            if states[-1] != PARKED or PARKED in states[:-1]:
                early.append((when, states))
    bench.check("the sequencer parks on the third edge after SLEEP rises", not early,
                f"{rises} rises, off: {early[:3]}")
    moves = measure.steady_codes(bench.edges[first:])
    bench.check("no code moves while parked", not moves, f"{moves[:3]}")
    torn = []
    for before, edge in zip(bench.edges[first:], bench.edges[first + 1:]):
        if before.pin_enable != edge.pin_enable and (before.pin_band, before.pin_fine) != (edge.pin_band, edge.pin_fine):
            torn.append(edge.cycle)
    bench.check("codes at each park and wake are the last whole codes sent", not torn, f"edges {torn[:5]}")
    filtered = sum(1 for edge in bench.edges[first:] if edge.state == TRACK)
    bench.check("the filter stepped between the parks", filtered > 20, f"{filtered} edges in tracking")

    await bench.sleep(0)
    await bench.expect_lock(bench.sleep_changes[-1][2], COLD_LOCK_CYCLES, 16, "lock after the last wake")


# Sleep during band search, with FCW changed while parked
@case()
async def sleep_during_search(bench):
    await bench.write("FCW", 17)
    await bench.sleep(0)
    searching = await bench.run_until(lambda edge: edge.state == SEARCH, 200)
    bench.check("band search starts", searching, f"state {bench.edges[-1].state}")
    await bench.run(bench.random.randint(3, 20))
    bench.note(f"parked in state {bench.edges[-1].state}")
    await park(bench)
    await bench.write("FCW", 18)
    await bench.sleep(0)
    start = bench.sleep_changes[-1][2]
    await bench.expect_lock(start, COLD_LOCK_CYCLES, 18, "lock at FCW 18 after a search cut short")
    bench.check("FCW 18, never locked, runs band search", SEARCH in visited(bench, start, (SEARCH,)),
                f"states {sorted({edge.state for edge in bench.edges[start:]})}")
    await bench.expect_status("FCW 18")


# Gear shifts leave the tuning word where it was
@case()
async def gear_shift(bench):
    fcw = 16
    presets = bench.presets(fcw)

    # Start eight fine LSB slow, so the phase error is large at the shifts
    integral = presets["I_LO"] | presets["I_HI"] << 16
    integral -= round(8 / (presets["G"] / 64) * 65536)
    presets["I_LO"], presets["I_HI"] = integral & 0xFFFF, integral >> 16 & 0xFFFF
    for name, value in presets.items():
        await bench.write(name, value)
    await bench.write("FCW", fcw)
    await bench.write("GEAR_ACQ", 4)
    await bench.write("GEAR_MID", 4)
    await bench.write("CTRL", 0b0101)
    await bench.sleep(0)
    start = bench.sleep_changes[-1][2]
    await bench.run(60)

    alphas = (bench.regs["ALPHA_AM"] & 0xFF, bench.regs["ALPHA_AM"] >> 8, bench.regs["ALPHA_TRK"])
    rhos = (bench.regs["RHO_ACQ"], bench.regs["RHO_MID"], bench.regs["RHO_TRK"])
    jumps = measure.gear_jumps(bench.edges[start:], alphas, rhos)
    bench.check("two gear shifts", len(jumps) == 2, f"{len(jumps)} shifts")
    scale = presets["G"] / 64 / 65536
    for cycle, jump, phi in jumps:
        bench.check(f"tuning word steady at the shift of edge {cycle}", abs(jump) <= 1.0,
                    f"moved {jump:+.1f} (Q16.16 UI per cycle), {jump * scale:+.3f} fine LSB, phi_E {phi / 65536:+.3f} UI")
    exposed = max((abs(alphas[0] - alphas[1]) * abs(phi) / 256 * scale for _, _, phi in jumps[:1]), default=0)
    bench.check("a missing rescale would move FINE by half an LSB or more", exposed >= 0.5,
                f"{exposed:.2f} LSB at the first shift")
    await bench.expect_lock(start, COLD_LOCK_CYCLES, fcw, "lock with short gears")
