"""Behavioural stand-ins"""

BRIDGES = """.model to_digital adc_bridge(in_low={low} in_high={high} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=8e-12 t_fall=8e-12)
"""


def _bridges(vdd):
    return BRIDGES.format(low=0.5 * vdd - 1e-4, high=0.5 * vdd, vdd=vdd)


def dco(vdd, f_top_hz, band_step_s, fine_step_s, fines, duty=0.5):
    """Ring as a digital oscillator whose period grows linearly with the capacitors switched in."""
    band = " + ".join(f"{2 ** k}*v(BAND{k})" for k in range(7))
    fine = " + ".join(f"v(FINE{k})" for k in range(fines))
    ports = " ".join(["VDD VSS DCO_EN"] + [f"BAND{k}" for k in range(7)]
                     + [f"FINE{k}" for k in range(fines)] + ["DCO_O DCO_C DCO_T DCO_R"])
    return f""".subckt dco {ports} params: cwire=0.15f
{_bridges(vdd)}
* control in GHz
Bcontrol control VSS V = 1e-9 / ({1 / f_top_hz:.6e} + {band_step_s:.6e}*({band})/{vdd} + {fine_step_s:.6e}*({fine})/{vdd})
Rcontrol control VSS 1e6
aosc control ring_free oscillator
.model oscillator d_osc(cntl_array=[0 20] freq_array=[0 20e9] duty_cycle={duty:.4f} init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aenable [DCO_EN] [enable_d] to_digital
agate [ring_free enable_d] ring_d gate
.model gate d_and(rise_delay=1e-12 fall_delay=1e-12)
aout [ring_d ring_d ring_d ring_d] [DCO_O DCO_C DCO_T DCO_R] to_analog
.ends dco
"""


def tdc(vdd, tap_s, offset_s=10e-12, clock_delay_s=1e-12):
    """Delay line of equal taps sampled by flops; tap0 and tap47 are also driven onto analog nodes."""
    ports = " ".join(["VDD VSS DCO_T FREF_T"] + [f"TDC_Q{k}" for k in range(48)])
    lines = [f".subckt tdc {ports} params: cwire=0.15f", _bridges(vdd),
             "ainput [DCO_T FREF_T] [tap_in clock_in] to_digital",
             f".model first d_buffer(rise_delay={offset_s:.4e} fall_delay={offset_s:.4e})",
             f".model tap d_buffer(rise_delay={tap_s:.4e} fall_delay={tap_s:.4e})",
             f".model clocking d_buffer(rise_delay={clock_delay_s:.4e} fall_delay={clock_delay_s:.4e})",
             ".model sampler d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
             "aclock clock_in clock clocking",
             "afirst tap_in line0 first"]
    for k in range(1, 48):
        lines.append(f"atap{k} line{k - 1} line{k} tap")
    for k in range(48):
        lines.append(f"asample{k} line{k} clock null null q{k} qb{k} sampler")
    lines.append("aout [" + " ".join(f"q{k}" for k in range(48)) + "] ["
                 + " ".join(f"TDC_Q{k}" for k in range(48)) + "] to_analog")

    # Probe points of the line's ends, as the transistor TDC has them
    lines.append("aends [line0 line47] [tap0 tap47] to_analog")
    lines.append(".ends tdc")
    return "\n".join(lines) + "\n"


def counter(vdd, stage_s=12e-12):
    ports = "VDD VSS DCO_C CKR " + " ".join(f"CNT_Q{k}" for k in range(5))
    lines = [f".subckt counter {ports} params: cwire=0.15f", _bridges(vdd),
             "ainput [DCO_C CKR] [clock sample] to_digital",
             f".model toggle d_dff(clk_delay={stage_s:.4e} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)",
             ".model hold d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)"]
    previous = "clock"
    for k in range(5):
        lines.append(f"abit{k} bitb{k} {previous} null null bit{k} bitb{k} toggle")
        previous = f"bitb{k}"
    for k in range(5):
        lines.append(f"ahold{k} bit{k} sample null null q{k} qb{k} hold")
    lines.append("aout [" + " ".join(f"q{k}" for k in range(5)) + "] ["
                 + " ".join(f"CNT_Q{k}" for k in range(5)) + "] to_analog")
    lines.append(".ends counter")
    return "\n".join(lines) + "\n"


def retimer(vdd):
    return f""".subckt retimer VDD VSS FREF_R DCO_R CKR params: cwire=0.15f
{_bridges(vdd)}
ainput [FREF_R DCO_R] [data clock] to_digital
ainvert clock clockb invert
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
afirst data clockb null null stage1 stage1b flop
asecond stage1 clockb null null stage2 stage2b flop
aout [stage2] [CKR] to_analog
.ends retimer
"""


def refbuf(vdd, skew_s=50e-12):
    return f""".subckt refbuf VDD VSS FREF_IN FREF_L FREF_T FREF_R params: cwire=0.15f
{_bridges(vdd)}
ainput [FREF_IN] [fref] to_digital
.model fast d_buffer(rise_delay=20e-12 fall_delay=20e-12)
.model late d_buffer(rise_delay={20e-12 + skew_s:.4e} fall_delay={20e-12 + skew_s:.4e})
alocal fref local_d fast
atdc fref tdc_d fast
aretime fref retime_d late
aout [local_d tdc_d retime_d] [FREF_L FREF_T FREF_R] to_analog
.ends refbuf
"""


def outbuf(vdd):
    return f""".subckt outbuf VDD VSS DCO_O CLK_OUT params: cwire=0.15f
{_bridges(vdd)}
ainput [DCO_O] [clock] to_digital
adrive clock drive driver
.model driver d_buffer(rise_delay=25e-12 fall_delay=25e-12)
aout [drive] [CLK_OUT] to_analog
.ends outbuf
"""
