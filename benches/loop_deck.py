"""Closed-loop deck"""

REGISTERS = {
    "CTRL": 0x00, "FCW": 0x01, "BAND": 0x02, "FINE_SET": 0x03, "I_LO": 0x04, "I_HI": 0x05,
    "G": 0x06, "ALPHA_N": 0x07, "PHASE_OFFSET": 0x08, "SKEW": 0x09, "FLIP": 0x0A,
    "GEAR_ACQ": 0x0B, "GEAR_MID": 0x0C, "ALPHA_AM": 0x0D, "ALPHA_TRK": 0x0E, "RHO_ACQ": 0x0F,
    "RHO_MID": 0x10, "RHO_TRK": 0x11, "LOCK_WIN": 0x12, "BAND_STEP": 0x1A,
}

# Fine width of the controller that the cosimulation wrapper builds
FINE_BITS = 7
FINE_UNITS = 2 ** FINE_BITS - 1

RESET_VALUES = {
    "CTRL": 0x0001, "FCW": 18, "BAND": 64, "FINE_SET": 1 << (FINE_BITS - 1), "I_LO": 0x4189, "I_HI": 0x0000,
    "G": 125 << FINE_BITS, "ALPHA_N": 1180, "PHASE_OFFSET": 0, "SKEW": 16, "FLIP": 8, "GEAR_ACQ": 24,
    "GEAR_MID": 12, "ALPHA_AM": 72 | (64 << 8), "ALPHA_TRK": 54, "RHO_ACQ": 64, "RHO_MID": 48,
    "RHO_TRK": 24, "LOCK_WIN": 2 | (8 << 8), "BAND_STEP": 0x0800,
}

F_REF = 250e6
T_REF = 1 / F_REF
FIRST_EDGE = 1e-9
ACCESS_CYCLES = 3
SLEEP_LATENCY = 2
FREF_IN_ROUTE_F = 100e-15


def needed_writes(values):
    """The writes that change a register from its reset value, in the order given."""
    unknown = [name for name, _ in values if name not in REGISTERS]
    if unknown:
        raise ValueError(f"unknown registers {unknown}")
    return [(name, value & 0xFFFF) for name, value in values if value & 0xFFFF != RESET_VALUES[name]]


def reference_edges(fast_edges, fast_period, count):
    """Rising edge times: `fast_edges` edges at `fast_period`, then the rest at the reference period."""
    edges = []
    time = FIRST_EDGE
    for index in range(count):
        edges.append(time)
        time += fast_period if index < fast_edges else T_REF
    return edges


def fref_pwl(edges, stop, vdd, edge=100e-12):
    """Reference source points: each rising edge at its time, falling half a period later."""
    ramp = edge / 0.6
    points = [(0.0, 0.0)]
    for index, start in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else start + T_REF
        half = (following - start) / 2
        points += [(start, 0.0), (start + ramp, vdd), (start + half, vdd), (start + half + ramp, 0.0)]
        if start > stop:
            break
    text = " ".join(f"{t:.7e} {v:.5g}" for t, v in points)
    # Load FREF_IN with its route to the reference source. With only the buffer's input gates
    # there, the 50 Ohm source made a node of about 25 fs, and at ff ngspice stalled with a
    # time step too small about 110 ps into a reference edge.
    return (f"Vfref fref_source 0 pwl({text})\nRfref fref_source FREF_IN 50\n"
            f"Cfref FREF_IN VSS {{{FREF_IN_ROUTE_F * 1e15:g}f*cap_scale}}\n")


def register_script(writes, edges, stop):
    """d_source lines for RST_N, SLEEP, REG_TOGGLE, REG_WRITE, REG_ADDR[4:0], REG_WDATA[15:0].

    Each access is held for three FREF_L cycles from the middle of the cycle before the
    edge that first sees its toggle. SLEEP falls with the last write. Returns the text
    and the edge at which DCO_EN rises.
    """
    if not writes:
        raise ValueError("no register writes")
    rows = []

    def row(time, rst_n, sleep, toggle, write, address, data):
        bits = [rst_n, sleep, toggle, write] + [(address >> k) & 1 for k in range(4, -1, -1)] \
               + [(data >> k) & 1 for k in range(15, -1, -1)]
        rows.append(f"{time:.6e} " + " ".join(f"{b}s" for b in bits))

    # Hold reset over the first edge, because the controller's flops are reset on a clock edge
    # or a falling RST_N, and the run starts with RST_N already low. Release it with the first write.
    row(0.0, 0, 1, 0, 0, 0, 0)
    toggle = 0
    sleep = 1
    for index, (name, value) in enumerate(writes):
        first = ACCESS_CYCLES * index + 1
        time = (edges[first - 1] + edges[first]) / 2
        toggle ^= 1
        if index == len(writes) - 1:
            sleep = 0
        row(time, 1, sleep, toggle, 1, REGISTERS[name], value)
    last_capture = ACCESS_CYCLES * (len(writes) - 1) + 1 + ACCESS_CYCLES - 1
    row((edges[last_capture] + edges[last_capture + 1]) / 2, 1, 0, toggle, 0, 0, 0)
    row(stop, 1, 0, toggle, 0, 0, 0)
    # SLEEP falls before edge f; the synchroniser's second flop clears at f + 1 and DCO_EN rises at f + 2
    enable_edge = ACCESS_CYCLES * (len(writes) - 1) + 1 + SLEEP_LATENCY
    return "\n".join(rows) + "\n", enable_edge


def code_pins(band_word, fine_word, fines):
    """Pin levels of the codes as the controller drives them: a high pin switches a capacitor in."""
    if not 0 <= fine_word <= fines:
        raise ValueError(f"fine word {fine_word} outside 0 to {fines}")
    band = [(~band_word >> k) & 1 for k in range(7)]
    fine = [1 if k < fines - fine_word else 0 for k in range(fines)]
    return band, fine


def deck(title, includes, vdd, fref_text, stop, probes, data_file, fines, logic=None, static=None,
         max_step=4e-12, shunt=1e9):
    """The whole analog top with the controller cosimulated (logic) or with held codes (static).

    logic is (cosim library, register file). static is (band word, fine word, wake file): the
    codes are held at the controller's pin levels, and DCO_EN is set by a flop on FREF_L
    from the wake file, as the controller's own output flop would set it.
    """
    if (logic is None) == (static is None):
        raise ValueError("give exactly one of logic and static")
    digital_in = ([f"CNT_Q{k}" for k in range(4, -1, -1)] + [f"TDC_Q{k}" for k in range(47, -1, -1)])
    stimulus = ["rst_n", "sleep", "reg_toggle", "reg_write"] + [f"reg_addr{k}" for k in range(4, -1, -1)] \
        + [f"reg_wdata{k}" for k in range(15, -1, -1)]
    if logic is not None and fines != FINE_UNITS:
        raise ValueError(f"the DCO has {fines} fine pins and the controller drives {FINE_UNITS}")
    fine = [f"FINE{k}" for k in range(fines)]
    band = [f"BAND{k}" for k in range(7)]
    logic_out = ["DCO_EN"] + band[::-1] + fine[::-1]
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines.append("")
    lines.append("* supply and reference")
    lines.append("Vdd VDD 0 {vdd}")
    lines.append("Vss VSS 0 0")
    lines.append(fref_text)
    lines.append("* analog top")
    ports = ["VDD", "VSS", "FREF_IN", "DCO_EN"] + band + fine + ["CLK_OUT", "FREF_L"] \
        + [f"TDC_Q{k}" for k in range(48)] + [f"CNT_Q{k}" for k in range(5)]
    lines.append("xpll " + " ".join(ports[:20]))
    for start in range(20, len(ports), 20):
        lines.append("+ " + " ".join(ports[start:start + 20]))
    lines.append("+ pll_analog")
    lines.append("Cspine CLK_OUT VSS {60f*cap_scale}")
    lines.append("")
    lines.append("* capture flop inputs of the logic")
    for name in [f"TDC_Q{k}" for k in range(48)] + [f"CNT_Q{k}" for k in range(5)] + ["FREF_L"]:
        lines.append(f"Cin_{name} {name} VSS {{0.1f*cap_scale}}")
    lines.append("")
    # a narrow threshold band, so an edge never passes through an unknown state
    lines.append(f".model to_digital adc_bridge(in_low={0.5 * vdd - 1e-4:.5f} in_high={0.5 * vdd:.5f} "
                 "rise_delay=1e-12 fall_delay=1e-12)")
    lines.append(f".model to_analog dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=15e-12 t_fall=15e-12)")
    if logic is not None:
        library, register_file = logic
        lines.append("* logic, cosimulated")
        lines.append("acapture [" + " ".join(digital_in + ["FREF_L"]) + "] ["
                     + " ".join(f"d_{n}" for n in digital_in + ["FREF_L"]) + "] to_digital")
        lines.append("astimulus [" + " ".join(f"d_{n}" for n in stimulus) + "] register_file")
        lines.append(f".model register_file d_source(input_file=\"{register_file}\")")
        # list din[78:0] from its top bit, as d_cosim maps the first node to the top bit
        cosim_in = [f"d_{n}" for n in digital_in] \
            + [f"d_reg_wdata{k}" for k in range(15, -1, -1)] \
            + [f"d_reg_addr{k}" for k in range(4, -1, -1)] \
            + ["d_reg_write", "d_reg_toggle", "d_sleep", "d_rst_n", "d_FREF_L"]
        lines.append("alogic [" + " ".join(cosim_in) + "] [" + " ".join(f"d_{n}" for n in logic_out)
                     + "] null controller")
        lines.append(f".model controller d_cosim(simulation=\"{library}\" delay=20e-12)")
        lines.append("adrive [" + " ".join(f"d_{n}" for n in logic_out) + "] ["
                     + " ".join(f"drive_{n}" for n in logic_out) + "] to_analog")
    else:
        band_word, fine_word, wake_file = static
        band_levels, fine_levels = code_pins(band_word, fine_word, fines)
        lines.append("* codes held at the controller's pin levels")
        for name, level in zip(band + fine, band_levels + fine_levels):
            lines.append(f"Vcode_{name} drive_{name} 0 {vdd * level:.4f}")
        # The enable flop stands in for the controller's DCO_EN flop, with d_cosim's output delay
        lines.append("* enable flop on FREF_L")
        lines.append("acapture [FREF_L] [d_FREF_L] to_digital")
        lines.append("awake [d_wake] wake_file")
        lines.append(f".model wake_file d_source(input_file=\"{wake_file}\")")
        lines.append("aenable d_wake d_FREF_L null null d_DCO_EN d_DCO_EN_bar enable_flop")
        lines.append(".model enable_flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 "
                     "rise_delay=1e-12 fall_delay=1e-12 ic=0)")
        lines.append("adrive [d_DCO_EN] [drive_DCO_EN] to_analog")
    lines.append("* output impedance of the logic's drivers")
    for name in logic_out:
        lines.append(f"Rdrive_{name} drive_{name} {name} 2k")
    lines.append("")
    lines.append(f".tran 1p {stop:.6e} 0 {max_step:.3e}")
    # A shunt on every node keeps floating plates and latch nodes from stalling the solver
    lines.append(f".options method=trap rshunt={shunt:.0e}")
    lines.append(".control")
    lines.append("run")
    lines.append("let last_time = time[length(time) - 1]")
    lines.append("echo \"# stop_time $&last_time\"")
    lines.append(f"wrdata {data_file} " + " ".join(probes))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def wake_script(wake_from, stop):
    """d_source lines of the enable flop's D input: high from mid-cycle before the enable edge."""
    return f"0 0s\n{wake_from:.6e} 1s\n{stop:.6e} 1s\n"
