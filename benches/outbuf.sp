Output buffer bench

.param tdco={1/4.5e9}
.param tedge=20p
.param tfirst=100p

* Ramp the supplies up from zero
Vdut VDD 0 pwl(0 0 50p {vdd})
Vbench vbench 0 pwl(0 0 50p {vdd})
Vss VSS 0 0

* Drive DCO_O like a DCO tap
Vdco dco_source 0 pulse(0 {vdd} {tfirst - tedge/2} {tedge} {tedge} {tdco/2 - tedge} {tdco})
Ndco_p1 dco_mid dco_source vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Ndco_n1 dco_mid dco_source VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Ndco_p2 DCO_O dco_mid vbench vbench pmos_lvt l=20n nfin=4 delvtrand=0
Ndco_n2 DCO_O dco_mid VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0
Cdco_mid dco_mid VSS {0.15f*cap_scale}
Cdco DCO_O VSS {1f*cap_scale}

Xdut VDD VSS DCO_O CLK_OUT outbuf

* Load CLK_OUT with the clock spine
Cspine CLK_OUT VSS {60f*cap_scale}

.options method=trap
.control
set measure_log = outbuf_measure.log
echo "# outbuf bench" > $measure_log
let period = 1/4.5e9
let cycles = 8
let t_start = 100p + 12*period
let stop = t_start + (cycles + 1)*period
let step = period/100

* Failing figures until every cycle is timed
* An edge that never comes is given a whole DCO period, and the duty cycle 0 %.
let edge = period
let duty = 0
let power = 0
let complete = 0

* Run the transient
let last_time = 0
echo "# running DCO_O at 4.5 GHz"
tran $&step $&stop 0 $&step
let last_time = time[length(time) - 1]
if last_time < stop - 1p
  echo "# run stopped at $&last_time s"
else
  let complete = 1
end
let supply = v(VDD)[length(time) - 1]
let half = supply/2
let low_level = 0.2*supply
let high_level = 0.8*supply

* Time the edges and duty over whole cycles
let valid = complete
let worst_edge = 0
let high_time = 0
let input_high_time = 0
if complete > 0
  let t_first = -1
  let t_last = -1
  let t_input_first = -1
  let t_input_last = -1
  let first_cycle = cycles + 1
  meas tran t_first when v(CLK_OUT)=half rise=1 from=t_start >> $measure_log
  meas tran t_last when v(CLK_OUT)=half rise=$&first_cycle from=t_start >> $measure_log
  meas tran t_input_first when v(DCO_O)=half rise=1 from=t_start >> $measure_log
  meas tran t_input_last when v(DCO_O)=half rise=$&first_cycle from=t_start >> $measure_log
  let index = 1
  while index <= cycles
    let t_rise = -1
    let t_fall = -1
    let t_rise_low = -1
    let t_rise_high = -1
    let t_fall_high = -1
    let t_fall_low = -1
    let t_input_rise = -1
    let t_input_fall = -1
    meas tran t_rise when v(CLK_OUT)=half rise=index from=t_start >> $measure_log
    meas tran t_fall when v(CLK_OUT)=half fall=1 from=t_rise >> $measure_log
    meas tran t_rise_low when v(CLK_OUT)=low_level rise=index from=t_start >> $measure_log
    meas tran t_rise_high when v(CLK_OUT)=high_level rise=index from=t_start >> $measure_log
    meas tran t_fall_high when v(CLK_OUT)=high_level fall=1 from=t_rise >> $measure_log
    meas tran t_fall_low when v(CLK_OUT)=low_level fall=1 from=t_rise >> $measure_log
    meas tran t_input_rise when v(DCO_O)=half rise=index from=t_start >> $measure_log
    meas tran t_input_fall when v(DCO_O)=half fall=1 from=t_input_rise >> $measure_log
    if (t_rise < 0) or (t_fall < 0) or (t_rise_low < 0) or (t_rise_high < 0) or (t_fall_high < 0) or (t_fall_low < 0) or (t_input_rise < 0) or (t_input_fall < 0)
      echo "# cycle $&index: an edge is missing"
      let valid = 0
    else
      let rise_edge = t_rise_high - t_rise_low
      let fall_edge = t_fall_low - t_fall_high
      if rise_edge > worst_edge
        let worst_edge = rise_edge
      end
      if fall_edge > worst_edge
        let worst_edge = fall_edge
      end
      let high_time = high_time + t_fall - t_rise
      let input_high_time = input_high_time + t_input_fall - t_input_rise
    end
    let index = index + 1
  end
  if (t_first < 0) or (t_last < 0) or (t_input_first < 0) or (t_input_last < 0)
    let valid = 0
  end

  * Average the supply power over the same cycles
  let current = 1
  meas tran current avg i(Vdut) from=t_first to=t_last >> $measure_log
  if current >= 0
    let valid = 0
  end
end

* Print the figures, failing ones for a run that stopped early or an edge that is missing
if valid > 0
  let edge = worst_edge
  let duty = high_time/(t_last - t_first)
  let power = -current*supply
  let input_duty_pct = 100*input_high_time/(t_input_last - t_input_first)
  echo "# DCO_O duty $&input_duty_pct %"
end
let edge_ps = edge*1e12
let duty_pct = 100*duty
let power_mw = power*1e3
echo "edge_ps = $&edge_ps"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
.endc

.end
