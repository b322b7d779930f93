"""Plant, register port and checks of the logic bench"""

import json
import os
import random
import sys
import zlib
from pathlib import Path
from types import SimpleNamespace

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, Lock, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(HERE))

import corner as corner_file  # noqa: E402
import loop as model_loop  # noqa: E402
import measure  # noqa: E402
from plant import Plant  # noqa: E402

PERIOD_PS = 4000
CASES = ROOT / "tests" / "cases"
HOLD_CYCLES = 48
COLD_LOCK_CYCLES = 500
RELOCK_CYCLES = 100

REGISTERS = {
    "CTRL": 0x00, "FCW": 0x01, "BAND": 0x02, "FINE_SET": 0x03, "I_LO": 0x04, "I_HI": 0x05, "G": 0x06,
    "ALPHA_N": 0x07, "PHASE_OFFSET": 0x08, "SKEW": 0x09, "FLIP": 0x0A, "GEAR_ACQ": 0x0B, "GEAR_MID": 0x0C,
    "ALPHA_AM": 0x0D, "ALPHA_TRK": 0x0E, "RHO_ACQ": 0x0F, "RHO_MID": 0x10, "RHO_TRK": 0x11,
    "LOCK_WIN": 0x12, "STATUS": 0x13, "PHI_E": 0x14, "DT": 0x15, "Y": 0x16, "FINE": 0x17,
    "CAL_INDEX": 0x18, "CAL_DATA": 0x19, "BAND_STEP": 0x1A, "REPLACED": 0x1B,
}

RESET = {
    "CTRL": 0x0001, "FCW": 18, "BAND": 64, "I_LO": 0x4189, "I_HI": 0, "ALPHA_N": 1180,
    "PHASE_OFFSET": 0, "SKEW": 16, "FLIP": 8, "GEAR_ACQ": 24, "GEAR_MID": 12, "ALPHA_AM": 0x4048,
    "ALPHA_TRK": 54, "RHO_ACQ": 64, "RHO_MID": 48, "RHO_TRK": 24, "LOCK_WIN": 0x0802, "BAND_STEP": 0x0800,
    "CAL_INDEX": 0,
}

# STATUS bits
RUNNING, LOCKED, CAL_FAIL, FCW_REFUSED = 0, 1, 2, 3
DCO_EN, LOST = 6, 9

PARKED, START, REZERO, SEARCH, COVER, GAIN, COUNT, TRACK, FAIL, HOP = range(10)

TRACE = (("state", False), ("gear", False), ("phi_e", True), ("dt_r", True), ("dt_f", True),
         ("edges_off", False), ("r_v", False), ("fine", False), ("band", False), ("integral", True),
         ("enable", False), ("replaced", False), ("locked", False))


def bit(word, index):
    return word >> index & 1


class Bench:
    """Controller, plant and register port of one case."""

    def __init__(self, dut, case, corner="model_corner"):
        self.dut = dut
        self.case = case
        self.random = random.Random(zlib.crc32(case.encode()))
        self.corner = corner_file.read(CASES / f"{corner}.json")
        self.corner_name = corner
        self.units = len(dut.fine_pins)
        self.plant = Plant(self.corner, phase_ui=self.random.random(), seed=self.random.randrange(1 << 16))
        # G and FINE_SET reset with the fine width, to the middle word
        self.regs = dict(RESET, G=125 * (self.units + 1), FINE_SET=(self.units + 1) // 2)
        self.edges = []
        self.edge_times = []
        self.sleep_changes = []
        self.checks = []
        self.notes = []
        self.recorded = Event()
        self.port = Lock()
        self.bad_pins = 0
        self.trace_mismatches = 0
        self.latency_mismatches = 0
        self.start_ps = 0

    # Checks and records
    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self.checks.append({"name": name, "ok": ok, "detail": detail})
        self.dut._log.info(f"{self.case}: {'ok' if ok else 'FAILED'} {name}{': ' + detail if detail else ''}")
        return ok

    def note(self, text):
        self.notes.append(text)
        self.dut._log.info(f"{self.case}: {text}")

    def save(self, finished):
        folder = Path(os.environ.get("LOGIC_RUN_DIR", "."))
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / f"trace_{self.case}.txt", "w") as trace:
            for edge in self.edges:
                trace.write(edge.trace_line() + "\n")
        with open(folder / f"plant_{self.case}.txt", "w") as plant:
            for edge, when in zip(self.edges, self.edge_times):
                plant.write(f"{edge.cycle} {when} {edge.phase_ui:.6f} {edge.pin_band} {edge.pin_fine} "
                            f"{edge.pin_enable}\n")
        record = {"case": self.case, "corner": self.corner_name, "checks": self.checks, "notes": self.notes,
                  "finished": finished, "cycles": len(self.edges)}
        with open(folder / "cases.jsonl", "a") as results:
            results.write(json.dumps(record) + "\n")

    # Start-up
    async def start(self):
        dut = self.dut
        if self.units != self.corner.fine_units:
            self.check("the controller's fine pins match the corner's fine units", False,
                       f"{self.units} pins, {self.corner.fine_units} units in {self.corner_name}")
        dut.rst_n.value = 0
        dut.sleep.value = 1
        dut.reg_toggle.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.tdc_q.value = 0
        dut.cnt_q.value = 0
        Clock(dut.clk_ref, PERIOD_PS, unit="ps").start(start_high=False)
        for _ in range(3):
            await RisingEdge(dut.clk_ref)
        await Timer(PERIOD_PS // 2 + 100, "ps")
        dut.rst_n.value = 1
        self.start_ps = get_sim_time("ps")
        cocotb.start_soon(self.plant_loop())
        await self.run(2)

        # Set the corner's retimer instant and flip width
        settings = model_loop.corner_registers(self.corner)
        await self.write_if_new("SKEW", settings["skew"])
        await self.write_if_new("FLIP", settings["flip"])

    # Plant
    def value(self, handle, signed):
        value = handle.value
        if not value.is_resolvable:
            return None
        if len(handle) == 1:
            return int(value)
        return value.to_signed() if signed else value.to_unsigned()

    async def plant_loop(self):
        dut = self.dut
        handles = [(getattr(dut, "trace_" + name), signed) for name, signed in TRACE]
        cycle = 0
        last = None
        while True:
            await RisingEdge(dut.clk_ref)
            now = get_sim_time("ps")
            cycle += 1

            # Take the trace line before the edge updates the registers
            columns = [self.value(handle, signed) for handle, signed in handles]
            shown = self.value(dut.reg_rdata, False)
            await ReadOnly()
            band_pins = self.value(dut.band_pins, False)
            fine_pins = self.value(dut.fine_pins, False)
            enable = self.value(dut.dco_en, False)

            unknown = None in columns or None in (band_pins, fine_pins, enable)
            band = measure.band_word(band_pins or 0)
            fine = measure.thermometer(fine_pins or 0, self.units)
            if unknown or fine is None:
                self.bad_pins += 1
                if self.bad_pins <= 5:
                    self.check("pins and trace are known and FINE is a thermometer code", False,
                               f"edge {cycle}: fine pins {dut.fine_pins.value}, band pins {dut.band_pins.value}, "
                               f"DCO_EN {dut.dco_en.value}")
                fine = fine if fine is not None else self.units - bin(fine_pins or 0).count("1")
            columns = [value if value is not None else 0 for value in columns]

            # Step the plant with the codes that left on this edge, in time from the case's own start
            sample = self.plant.edge((now - self.start_ps) * 1e-12, band, fine, bool(enable))
            edge = measure.Edge(cycle, *columns, phase_ui=sample.phase_ui, pin_band=band, pin_fine=fine,
                                pin_enable=int(bool(enable)), rdata=shown)
            if (edge.fine, edge.band, edge.enable) != (fine, band, int(bool(enable))):
                self.trace_mismatches += 1
                if self.trace_mismatches <= 5:
                    self.check("trace columns fine, band and enable match the pins", False,
                               f"edge {cycle}: trace {edge.fine} {edge.band} {edge.enable}, "
                               f"pins {fine} {band} {int(bool(enable))}")

            # Check that this edge processed the sample of the edge before, one cycle of latency
            if last is not None:
                expected = (-1 if last.rise_missing else last.dt_r, -1 if last.fall_missing else last.dt_f)
                if (edge.dt_r, edge.dt_f) != expected:
                    self.latency_mismatches += 1
                    if self.latency_mismatches <= 5:
                        self.check("each edge processes the sample of the edge before", False,
                                   f"edge {cycle}: trace dT_R, dT_F {edge.dt_r}, {edge.dt_f}, "
                                   f"sample of the edge before {expected}")
            last = sample

            # Drive TDC_Q at the TDC's sampling instant and CNT_Q at CKR
            tdc_at = now + max(1, round(self.plant.tdc.offset_s * 1e12))
            count_at = measure.ckr_time_ps(self.plant.dco, self.plant.tdc.retimer_s, now - self.start_ps)
            count_at = None if count_at is None else count_at + self.start_ps
            await Timer(tdc_at - now, "ps")
            dut.tdc_q.value = sample.word
            self.edges.append(edge)
            self.edge_times.append(now)
            self.recorded.set()
            if count_at is not None:
                await Timer(max(1, count_at - tdc_at), "ps")
                dut.cnt_q.value = sample.count

    async def run(self, cycles):
        """Wait until the plant has stepped the given number of edges."""
        target = len(self.edges) + cycles
        while len(self.edges) < target:
            self.recorded.clear()
            await self.recorded.wait()

    async def run_until(self, condition, limit):
        """Step edges until condition(edge) holds or limit edges have passed; True if it held."""
        for _ in range(limit):
            await self.run(1)
            if condition(self.edges[-1]):
                return True
        return False

    async def offset(self):
        """Wait to a random point of the FREF_L period, counted from a rising edge."""
        await self.run(1)
        since = get_sim_time("ps") - self.edge_times[-1]
        target = self.random.randint(1, PERIOD_PS - 1)
        if target <= since:
            target += PERIOD_PS
        await Timer(target - since, "ps")

    # Register port
    async def access(self, name, data=0, write=True):
        """One access by the write-toggle protocol; returns REG_RDATA after the capture."""
        dut = self.dut
        address = REGISTERS[name] if isinstance(name, str) else name
        async with self.port:
            await self.offset()
            dut.reg_write.value = int(write)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data & 0xFFFF
            await self.offset()
            dut.reg_toggle.value = 1 - int(dut.reg_toggle.value)
            await self.run(3)
            await ReadOnly()
            value = self.value(dut.reg_rdata, False)
            await Timer(1, "ps")
        if write and isinstance(name, str):
            self.regs[name] = data & 0xFFFF
        return value

    async def write(self, name, data):
        await self.access(name, data, True)

    async def write_if_new(self, name, data):
        if self.regs.get(name) != data:
            await self.write(name, data)

    async def read(self, name):
        return await self.access(name, 0, False)

    async def status(self):
        return await self.read("STATUS")

    # SLEEP
    async def sleep(self, level):
        await self.offset()
        self.dut.sleep.value = int(level)
        self.sleep_changes.append((get_sim_time("ps"), int(level), len(self.edges)))

    # Plant settings
    def step_ui(self, fcw):
        return measure.tdc_step_ui(self.corner.tap_mean_s(), fcw, self.corner.f_ref_hz)

    def lock_point(self):
        return measure.lock_point_ui(self.regs["PHASE_OFFSET"])

    # Lock
    async def expect_lock(self, start, limit, fcw, label, hold=HOLD_CYCLES):
        """Run until LOCKED has held for hold edges or limit + hold edges from start have passed, then judge.

        Lock means LOCKED set and the plant's phase within 2 TDC steps of the lock point, a
        whole FCW of phase each cycle, from no later than limit edges after start and on to
        the end of the hold. Returns the edges to lock, or None.
        """
        held = 0
        while len(self.edges) - start < limit + hold:
            await self.run(1)
            held = held + 1 if self.edges[-1].locked else 0
            if held >= hold:
                break
        step = self.step_ui(fcw)
        point = self.lock_point()
        cycles = measure.lock_cycles(self.edges, start, fcw, step, point, hold)
        first = next((index - start for index in range(start, len(self.edges)) if self.edges[index].locked), None)
        tail = self.edges[-hold:]
        worst = max(abs(measure.phase_error_ui(edge.phase_ui, point)) for edge in tail) / step
        advance = (tail[-1].phase_ui - tail[0].phase_ui) / (len(tail) - 1) / fcw
        us = None if cycles is None else cycles * PERIOD_PS * 1e-6
        detail = (f"in lock from edge {cycles} ({us if us is None else round(us, 3)} us), LOCKED first at edge "
                  f"{first}, limit {limit}; last {hold} edges: phase within {worst:.2f} TDC steps, "
                  f"DCO at {advance:.5f} FCW {fcw}, state {self.edges[-1].state}, band {self.edges[-1].band}, "
                  f"fine {self.edges[-1].fine}")
        self.check(f"{label}: lock within {limit} cycles ({limit * PERIOD_PS * 1e-6:g} us)",
                   cycles is not None and cycles <= limit, detail)
        self.note(f"{label}: {'no lock' if us is None else f'{us:.3f} us'}")
        return cycles

    async def expect_status(self, label, locked=True, cal_fail=False):
        word = await self.status()
        if word is None:
            return self.check(f"{label}: STATUS reads", False, "unknown bits on REG_RDATA")
        return self.check(f"{label}: STATUS LOCKED {int(locked)}, CAL_FAIL {int(cal_fail)}",
                          bit(word, LOCKED) == locked and bit(word, CAL_FAIL) == cal_fail,
                          f"STATUS 0x{word:04x}")

    def normalisation(self, fcw, band, fine, g_code, alpha_n_code):
        """Loop gain against its nominal value, from the model's own formula."""
        state = SimpleNamespace(
            logic=SimpleNamespace(band=band, fine=fine, fcw=fcw, alpha_n=alpha_n_code, g=g_code),
            plant=SimpleNamespace(dco=SimpleNamespace(temp_c=self.plant.dco.temp_c), tdc=self.plant.tdc))
        return model_loop.loop_gain(self.corner, state)

    def presets(self, fcw):
        """BAND, I, G and ALPHA_N that put the DCO on the word at mid fine, from the corner itself."""
        corner = self.corner
        target = fcw * corner.f_ref_hz
        mid = (self.units + 1) // 2
        band = min(range(128), key=lambda word: abs(corner.frequency_hz(word, mid) - target))
        low = corner.frequency_hz(band, 0)
        gain_ui = (corner.frequency_hz(band, self.units) - low) / self.units / corner.f_ref_hz
        g = round(64 / gain_ui)
        fine = (target - low) / (gain_ui * corner.f_ref_hz)
        integral = round(fine / (g / 64) * 65536)
        alpha_n = round(self.step_ui(fcw) * (1 << 15))
        return {"BAND": band, "G": g, "I_LO": integral & 0xFFFF, "I_HI": integral >> 16 & 0xFFFF,
                "ALPHA_N": alpha_n}
