Counter bench

.param fdco=4.5e9
.param tdco={1/fdco}
.param tedge=20p
.param tclock=16p
.param tfirst=100p
.param tsample={tfirst + 20.5*tdco}

* Ramp the supplies up from zero, because the operating point of the dynamic stages does not converge
Vdut VDD 0 pwl(0 0 50p {vdd})
Vbench vbench 0 pwl(0 0 50p {vdd})
Vss VSS 0 0

* Drive DCO_C like a DCO tap
Vdco dco_source 0 pulse(0 {vdd} {tfirst - tedge/2} {tedge} {tedge} {tdco/2 - tedge} {tdco})
Ndco_p1 dco_mid dco_source vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Ndco_n1 dco_mid dco_source VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Ndco_p2 DCO_C dco_mid vbench vbench pmos_lvt l=20n nfin=4 delvtrand=0
Ndco_n2 DCO_C dco_mid VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0
Cdco_mid dco_mid VSS {0.15f*cap_scale}
Cdco DCO_C VSS {1f*cap_scale}

* Drive CKR like the retimer, half a DCO period after a DCO_C rise
* Give CKR its own edge time so that its breakpoints never land on those of DCO_C.
Vckr ckr_source 0 pulse(0 {vdd} {tsample - tclock/2} {tclock} {tclock} {2n - tclock} 4n)
Nckr_p1 ckr_mid ckr_source vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Nckr_n1 ckr_mid ckr_source VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Nckr_p2 CKR ckr_mid vbench vbench pmos_lvt l=20n nfin=4 delvtrand=0
Nckr_n2 CKR ckr_mid VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0
Cckr_mid ckr_mid VSS {0.15f*cap_scale}
Cckr CKR VSS {1f*cap_scale}

Xdut VDD VSS DCO_C CKR CNT_Q0 CNT_Q1 CNT_Q2 CNT_Q3 CNT_Q4 counter

* Load each output with a logic input
Nload0_p load0 CNT_Q0 vbench vbench pmos_lvt l=20n nfin=1 delvtrand=0
Nload0_n load0 CNT_Q0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0
Cload0 CNT_Q0 VSS {1f*cap_scale}
Cload0_out load0 VSS {0.15f*cap_scale}
Nload1_p load1 CNT_Q1 vbench vbench pmos_lvt l=20n nfin=1 delvtrand=0
Nload1_n load1 CNT_Q1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0
Cload1 CNT_Q1 VSS {1f*cap_scale}
Cload1_out load1 VSS {0.15f*cap_scale}
Nload2_p load2 CNT_Q2 vbench vbench pmos_lvt l=20n nfin=1 delvtrand=0
Nload2_n load2 CNT_Q2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0
Cload2 CNT_Q2 VSS {1f*cap_scale}
Cload2_out load2 VSS {0.15f*cap_scale}
Nload3_p load3 CNT_Q3 vbench vbench pmos_lvt l=20n nfin=1 delvtrand=0
Nload3_n load3 CNT_Q3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0
Cload3 CNT_Q3 VSS {1f*cap_scale}
Cload3_out load3 VSS {0.15f*cap_scale}
Nload4_p load4 CNT_Q4 vbench vbench pmos_lvt l=20n nfin=1 delvtrand=0
Nload4_n load4 CNT_Q4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0
Cload4 CNT_Q4 VSS {1f*cap_scale}
Cload4_out load4 VSS {0.15f*cap_scale}

.options method=trap
.control
set measure_log = counter_measure.log
let samples = 6
let count_ok = 1
let ripple = 0
let power = 0
let runs_complete = 1
let figures_valid = 1
echo "# counter bench" > $measure_log

* Run each DCO frequency
foreach frequency 4.5e9 5.0e9
  destroy all
  alterparam fdco = $frequency
  reset
  let period = 1/$frequency
  let first_sample = 100p + 20.5*period
  let stop = first_sample + (samples - 1)*4n + 2n
  let step = period/100
  let last_time = 0
  echo "# running DCO_C at $frequency Hz"
  tran $&step $&stop 0 $&step
  let last_time = time[length(time) - 1]
  if last_time < stop - 1p
    echo "# run at $frequency Hz stopped at $&last_time s"
    let runs_complete = 0
    let count_ok = 0
  end
  let supply = v(VDD)[length(time) - 1]
  let half = supply/2
  let low_level = 0.1*supply
  let high_level = 0.9*supply
  let edges = 4n*$frequency
  echo "# $frequency Hz, $&edges DCO edges a sample"

* Read the count after each CKR rise
  let previous = -1
  let index = 0
  while index < samples
    let t_read = first_sample + index*4n + 1.5n
    let count = 0
    let weight = 1
    foreach bit 0 1 2 3 4
      let level = -1e3
      meas tran level find v(CNT_Q$bit) at=t_read >> $measure_log
      if (level < -1) or ((level > low_level) and (level < high_level))
        echo "# CNT_Q$bit undecided at $&t_read s"
        let count_ok = 0
      end
      if level > half
        let count = count + weight
      end
      let weight = 2*weight
    end
    if previous >= 0
      let step_count = count - previous
      if step_count < 0
        let step_count = step_count + 32
      end
      if step_count ne edges
        echo "# count stepped by $&step_count, not $&edges"
        let count_ok = 0
      end
    end
    echo "# sample $&index count $&count"
    let previous = count
    let index = index + 1
  end

* Time the ripple and the supply power at 4.5 GHz
* Count each bit's crossings first, so that no measure runs past the last one.
  if $frequency < 4.8e9
    let settled = first_sample - 2*period
    let points = length(time)
    let in_window = time[1,points - 1] ge settled
    foreach bit 0 1 2 3 4
      let above = v(xdut.bit$bit) gt half
      let changes = abs(above[1,points - 1] - above[0,points - 2])
      let crossings = floor(mean(changes*in_window)*(points - 1) + 0.5)
      let worst = 0
      let crossing = 1
      while crossing <= crossings
        let t_bit = -1
        let t_edge = -1
        meas tran t_bit when v(xdut.bit$bit)=half cross=crossing from=settled >> $measure_log
        meas tran t_edge when v(DCO_C)=half rise=LAST to=t_bit >> $measure_log
        if (t_bit < 0) or (t_edge < 0)
          let figures_valid = 0
        end
        if t_bit - t_edge > worst
          let worst = t_bit - t_edge
        end
        let crossing = crossing + 1
      end
      let worst_ps = worst*1e12
      echo "# bit $bit settles $&worst_ps ps after DCO_C, over $&crossings crossings"
      if crossings < 2
        let figures_valid = 0
      end
      if worst > ripple
        let ripple = worst
      end
    end
    let current = 1
    let power_end = first_sample + 20n
    meas tran current avg i(Vdut) from=first_sample to=power_end >> $measure_log
    if current >= 0
      let figures_valid = 0
    end
    let power = -current*supply
  end
end

* Print the figures
if (runs_complete > 0) and (figures_valid > 0)
  let ripple_ps = ripple*1e12
  let power_mw = power*1e3
  echo "count_ok = $&count_ok"
  echo "ripple_ps = $&ripple_ps"
  echo "power_mw = $&power_mw"
else
  echo "# no figures: a run stopped early or a ripple node never toggled"
end
.endc

.end
