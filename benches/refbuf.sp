Reference buffer bench

.param tref=4n
.param tramp=167p

* Ramp the supplies up from zero
Vdut VDD 0 pwl(0 0 50p {vdd})
Vbench vbench 0 pwl(0 0 50p {vdd})
Vss VSS 0 0

* Drive FREF_IN from 50 Ohm, 100 ps from 20 to 80 %
Vref ref_source 0 pulse(0 {vdd} 100p {tramp} {tramp} {tref/2 - tramp} {tref})
Rref ref_source FREF_IN 50
Cref FREF_IN VSS {2f*cap_scale}

Xdut VDD VSS FREF_IN FREF_L FREF_T FREF_R refbuf

* Load FREF_L with the logic clock tree input
Nlocal_p local_load FREF_L vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Nlocal_n local_load FREF_L VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Clocal FREF_L VSS {1f*cap_scale}
Clocal_out local_load VSS {0.15f*cap_scale}

* Load FREF_T with the TDC itself, DCO_T held low
Ntie_p DCO_T vbench vbench vbench pmos_lvt l=20n nfin=1 delvtrand=0
Ntie_n DCO_T vbench VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Cw_dco_t DCO_T VSS {0.15f*cap_scale}
Cw_fref_t FREF_T VSS {0.15f*cap_scale}
Xtdc vbench VSS DCO_T FREF_T
+ TDC_Q0 TDC_Q1 TDC_Q2 TDC_Q3 TDC_Q4 TDC_Q5 TDC_Q6 TDC_Q7 TDC_Q8 TDC_Q9 TDC_Q10 TDC_Q11
+ TDC_Q12 TDC_Q13 TDC_Q14 TDC_Q15 TDC_Q16 TDC_Q17 TDC_Q18 TDC_Q19 TDC_Q20 TDC_Q21 TDC_Q22 TDC_Q23
+ TDC_Q24 TDC_Q25 TDC_Q26 TDC_Q27 TDC_Q28 TDC_Q29 TDC_Q30 TDC_Q31 TDC_Q32 TDC_Q33 TDC_Q34 TDC_Q35
+ TDC_Q36 TDC_Q37 TDC_Q38 TDC_Q39 TDC_Q40 TDC_Q41 TDC_Q42 TDC_Q43 TDC_Q44 TDC_Q45 TDC_Q46 TDC_Q47
+ tdc

* Load FREF_R with the retimer data input
Nretime_p retime_load FREF_R vbench vbench pmos_lvt l=20n nfin=1 delvtrand=0
Nretime_n retime_load FREF_R VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0
Cretime FREF_R VSS {0.5f*cap_scale}
Cretime_out retime_load VSS {0.15f*cap_scale}

* Solve with KLU, which gave the figures of Sparse 1.3 at tt, ss and ff
.options method=trap klu
.save v(FREF_T) v(FREF_R) v(VDD) i(Vdut) v(xtdc.clkb)
.control
set measure_log = refbuf_measure.log
echo "# refbuf bench" > $measure_log
let stop = 4.4e-9

* Failing figures until the timed cycle is measured
let fref_t_edge = 4n
let fref_r_delay = 0
let power = 0
let complete = 0

* Run the transient
* A free step stopped with a timestep too small during the supply ramp at ff, and timed the 5 ps
* FREF_T edge on too few points, so the step is 1 ps. The run stops 0.3 ns after the second
* FREF_IN rise, which leaves a whole cycle in steady state from 0.3 ns after the first rise.
let last_time = 0
echo "# running two reference cycles"
tran 1p $&stop 0 1p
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

* Time the second reference cycle
* A test deck may set timed_cycles to time more cycles with the same code.
if $?timed_cycles eq 0
  set timed_cycles = 2
end
let valid = complete
let worst_edge = 0
let worst_fall = 0
let skew_high = 0
let skew_low = 1
foreach cycle $timed_cycles
  if complete > 0
    let t_start = ($cycle - 1)*4n
    let t_low = -1
    let t_high = -1
    let t_tdc = -1
    let t_retime = -1
    let t_fall_high = -1
    let t_fall_low = -1
    meas tran t_low when v(FREF_T)=low_level rise=1 from=t_start >> $measure_log
    meas tran t_high when v(FREF_T)=high_level rise=1 from=t_start >> $measure_log
    meas tran t_tdc when v(FREF_T)=half rise=1 from=t_start >> $measure_log
    meas tran t_retime when v(FREF_R)=half rise=1 from=t_start >> $measure_log
    * Time the fall in the first cycle, because the run ends before the second one
    let t_fall_start = t_start - 2.5e-9
    meas tran t_fall_high when v(FREF_T)=high_level fall=1 from=t_fall_start >> $measure_log
    meas tran t_fall_low when v(FREF_T)=low_level fall=1 from=t_fall_start >> $measure_log
    let t_retime_low = -1
    let t_retime_high = -1
    meas tran t_retime_low when v(FREF_R)=low_level rise=1 from=t_start >> $measure_log
    meas tran t_retime_high when v(FREF_R)=high_level rise=1 from=t_start >> $measure_log
    let retime_edge_ps = (t_retime_high - t_retime_low)*1e12
    echo "# cycle $cycle: FREF_R edge $&retime_edge_ps ps from 20 to 80 %"
    if (t_low < 0) or (t_high < 0) or (t_tdc < 0) or (t_retime < 0) or (t_fall_high < 0) or (t_fall_low < 0)
      echo "# cycle $cycle: an edge is missing"
      let valid = 0
    else
      let edge = t_high - t_low
      let fall = t_fall_low - t_fall_high
      let skew = t_retime - t_tdc
      if edge > worst_edge
        let worst_edge = edge
      end
      if fall > worst_fall
        let worst_fall = fall
      end
      if skew > skew_high
        let skew_high = skew
      end
      if skew < skew_low
        let skew_low = skew
      end
    end
  end
end

* Average the supply power over one whole cycle, from 0.3 ns after the first FREF_IN rise
if valid > 0
  let current = 1
  meas tran current avg i(Vdut) from=0.4e-9 to=4.4e-9 >> $measure_log
  if current >= 0
    let valid = 0
  end
  let power = -current*supply
end

* Print the figures, failing ones for a run that stopped early or an edge that is missing
if valid > 0
  let fall_ps = worst_fall*1e12
  let skew_low_ps = skew_low*1e12
  let skew_high_ps = skew_high*1e12
  echo "# FREF_T falling edge $&fall_ps ps, FREF_R delay $&skew_low_ps to $&skew_high_ps ps"
  let fref_t_edge = worst_edge
  let fref_r_delay = skew_high
  if 50p - skew_low > skew_high - 50p
    let fref_r_delay = skew_low
  end
end
let fref_t_edge_ps = fref_t_edge*1e12
let fref_r_delay_ps = fref_r_delay*1e12
let power_mw = power*1e3
echo "fref_t_edge_ps = $&fref_t_edge_ps"
echo "fref_r_delay_ps = $&fref_r_delay_ps"
echo "power_mw = $&power_mw"
.endc

.end
