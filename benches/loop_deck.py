"""Closed-loop deck"""

REGISTERS = {
    "CTRL": 0x00, "FCW": 0x01, "BAND": 0x02, "FINE_OVR": 0x03, "I_LO": 0x04, "I_HI": 0x05,
    "G": 0x06, "ALPHA_N": 0x07, "PHASE_OFFSET": 0x08, "SKEW": 0x09, "GEAR_ACQ": 0x0A,
    "GEAR_MID": 0x0B, "ALPHA_ACQ_MID": 0x0C, "ALPHA_TRK": 0x0D, "RHO_ACQ": 0x0E,
    "RHO_MID": 0x0F, "RHO_TRK": 0x10,
}

F_REF = 250e6
T_REF = 1 / F_REF


def fref_pwl(edge_delays, stop, vdd, edge=100e-12):
    """Reference source points: 50 % duty, 20-80 % edge as given, each rising edge shifted by its delay."""
    ramp = edge / 0.6
    points = [(0.0, 0.0)]
    cycle = 0
    while cycle * T_REF < stop:
        start = cycle * T_REF + 1e-9 + edge_delays.get(cycle, 0.0)
        points += [(start, 0.0), (start + ramp, vdd),
                   (start + T_REF / 2, vdd), (start + T_REF / 2 + ramp, 0.0)]
        cycle += 1
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"Vfref fref_source 0 pwl({text})\nRfref fref_source FREF_IN 50\n"


def register_script(writes, wake_cycle, stop):
    """d_source lines: RST_N, SLEEP, REG_WE, REG_ADDR[4:0], REG_WDATA[15:0], changed mid-cycle."""
    rows = []

    def row(time, rst_n, sleep, we, address, data):
        bits = [rst_n, sleep, we] + [(address >> k) & 1 for k in range(4, -1, -1)] \
               + [(data >> k) & 1 for k in range(15, -1, -1)]
        rows.append(f"{time:.6e} " + " ".join(f"{b}s" for b in bits))

    middle = 1e-9 + T_REF / 2
    row(0.0, 0, 1, 0, 0, 0)
    row(middle, 1, 1, 0, 0, 0)
    for index, (name, value) in enumerate(writes):
        row(middle + (index + 1) * T_REF, 1, 1, 1, REGISTERS[name], value & 0xFFFF)
    row(middle + (len(writes) + 1) * T_REF, 1, 1, 0, 0, 0)
    row(middle + wake_cycle * T_REF, 1, 0, 0, 0, 0)
    row(stop, 1, 0, 0, 0, 0)
    return "\n".join(rows) + "\n"


def deck(title, includes, vdd, fref_text, stop, cosim_library, register_file, trace_file, probes,
         data_file, max_step=4e-12):
    digital_in = ([f"CNT_Q{k}" for k in range(4, -1, -1)] + [f"TDC_Q{k}" for k in range(47, -1, -1)])
    stimulus = ["rst_n", "sleep", "reg_we"] + [f"reg_addr{k}" for k in range(4, -1, -1)] \
               + [f"reg_wdata{k}" for k in range(15, -1, -1)]
    fine = [f"FINE{k}" for k in range(63)]
    band = [f"BAND{k}" for k in range(7)]
    logic_out = ["DCO_EN"] + band[::-1] + fine[::-1]
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines.append("")
    lines.append("* supply and reference")
    lines.append(f"Vdd VDD 0 {{vdd}}")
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
    lines.append("* logic, cosimulated")
    # a narrow threshold band, so an edge never passes through an unknown state
    lines.append(f".model to_digital adc_bridge(in_low={0.5 * vdd - 1e-4:.5f} in_high={0.5 * vdd:.5f} "
                 "rise_delay=1e-12 fall_delay=1e-12)")
    lines.append(f".model to_analog dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=15e-12 t_fall=15e-12)")
    lines.append("acapture [" + " ".join(digital_in + ["FREF_L"]) + "] ["
                 + " ".join(f"d_{n}" for n in digital_in + ["FREF_L"]) + "] to_digital")
    lines.append(f"astimulus [" + " ".join(f"d_{n}" for n in stimulus) + "] register_file")
    lines.append(f".model register_file d_source(input_file=\"{register_file}\")")
    # list din[77:0] from its top bit, as d_cosim maps the first node to the top bit
    cosim_in = [f"d_{n}" for n in digital_in] \
        + [f"d_reg_wdata{k}" for k in range(15, -1, -1)] \
        + [f"d_reg_addr{k}" for k in range(4, -1, -1)] \
        + ["d_reg_we", "d_sleep", "d_rst_n", "d_FREF_L"]
    lines.append("alogic [" + " ".join(cosim_in) + "] [" + " ".join(f"d_{n}" for n in logic_out)
                 + "] null controller")
    lines.append(f".model controller d_cosim(simulation=\"{cosim_library}\" delay=20e-12)")
    lines.append("adrive [" + " ".join(f"d_{n}" for n in logic_out) + "] ["
                 + " ".join(f"drive_{n}" for n in logic_out) + "] to_analog")
    lines.append("* output impedance of the logic's drivers")
    for name in logic_out:
        lines.append(f"Rdrive_{name} drive_{name} {name} 2k")
    lines.append("")
    lines.append(f".tran 1p {stop:.6e} 0 {max_step:.3e}")
    # A 1 GOhm shunt on every node keeps floating plates and latch nodes from stalling the solver
    lines.append(".options method=trap rshunt=1e9")
    lines.append(".control")
    lines.append("run")
    lines.append("let last_time = time[length(time) - 1]")
    lines.append("echo \"# stop_time $&last_time\"")
    lines.append(f"wrdata {data_file} " + " ".join(probes))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"
