Retimer bench

.param tdco={1/4.5e9}
.param tedge=20p
.param tfirst=100p
.param tref={4n + tdco/24}
.param tref_first=1n

* Ramp the supplies up from zero
Vdut VDD 0 pwl(0 0 50p {vdd})
Vbench vbench 0 pwl(0 0 50p {vdd})
Vss VSS 0 0

* Drive DCO_R like a DCO tap
Vdco dco_source 0 pulse(0 {vdd} {tfirst - tedge/2} {tedge} {tedge} {tdco/2 - tedge} {tdco})
Ndco_p1 dco_mid dco_source vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Ndco_n1 dco_mid dco_source VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Ndco_p2 DCO_R dco_mid vbench vbench pmos_lvt l=20n nfin=4 delvtrand=0
Ndco_n2 DCO_R dco_mid VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0
Cdco_mid dco_mid VSS {0.15f*cap_scale}
Cdco DCO_R VSS {1f*cap_scale}

* Drive FREF_R like the reference buffer
* Its period is 4 ns plus a 24th of the DCO period, so that 24 edges walk across every phase.
Vref ref_source 0 pulse(0 {vdd} {tref_first - 8p} 16p 16p {tref/2 - 16p} {tref})
Nref_p1 ref_mid ref_source vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Nref_n1 ref_mid ref_source VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Nref_p2 FREF_R ref_mid vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Nref_n2 FREF_R ref_mid VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Cref_mid ref_mid VSS {0.15f*cap_scale}
Cref FREF_R VSS {1f*cap_scale}

Xdut VDD VSS FREF_R DCO_R CKR retimer

* Load CKR with the counter clock input
Nload_p load CKR vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Nload_n load CKR VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Cload CKR VSS {1f*cap_scale}
Cload_out load VSS {0.15f*cap_scale}

.options method=trap
.save v(FREF_R) v(DCO_R) v(CKR) v(VDD) v(xdut.first_out)
.control
set measure_log = retimer_measure.log
echo "# retimer bench" > $measure_log
let edges = 24
let period = 1/4.5e9
let stop = 1n + (edges + 0.5)*(4n + period/24)
let step = period/100

* Failing figures until the run and every edge are timed
* A CKR that never follows its reference edge is given a whole reference period.
let ckr_delay = 4n
let resolve = 4n
let complete = 0

* Run the transient
let last_time = 0
echo "# running 24 reference edges against DCO_R at 4.5 GHz"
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
let data_edge_ps = 0
if complete > 0
  let t_low = -1
  let t_high = -1
  meas tran t_low when v(FREF_R)=low_level rise=2 >> $measure_log
  meas tran t_high when v(FREF_R)=high_level rise=2 >> $measure_log
  let data_edge_ps = (t_high - t_low)*1e12
  echo "# FREF_R edge $&data_edge_ps ps from 20 to 80 %"
end

* Time CKR and the first flop against each FREF_R edge
* Count the edges between reference edges first, so that no measure looks for an edge that is not there.
let resolve_ok = complete
let worst_delay = 0
let least_delay = 1
let worst_resolve = 0
let points = length(time)
let window_time = time[1,points - 1]
let ckr_above = v(CKR) gt half
let ckr_changes = abs(ckr_above[1,points - 1] - ckr_above[0,points - 2])
let first_above = v(xdut.first_out) gt half
let first_changes = abs(first_above[1,points - 1] - first_above[0,points - 2])
let index = 1
while (index <= edges) and (complete > 0)
  foreach edge_kind 1 2
    set direction = rise
    if $edge_kind eq 2
      set direction = fall
    end
    let t_ref = -1
    let t_next = -1
    meas tran t_ref when v(FREF_R)=half $direction=index >> $measure_log
    let t_after = t_ref + 20p
    meas tran t_next when v(FREF_R)=half cross=1 from=t_after >> $measure_log
    if t_next < 0
      let t_next = last_time
    end
    let in_window = (window_time gt t_ref)*(window_time lt t_next)
    let ckr_edges = floor(mean(ckr_changes*in_window)*(points - 1) + 0.5)
    let first_edges = floor(mean(first_changes*in_window)*(points - 1) + 0.5)
    if (t_ref < 0) or (ckr_edges ne 1) or (first_edges ne 1)
      echo "# FREF_R $direction $&index: $&first_edges first flop and $&ckr_edges CKR edges follow, not one"
      let resolve_ok = 0
    else
      let t_out = -1
      let t_clock = -1
      let t_first = -1
      let t_launch = -1
      meas tran t_out when v(CKR)=half cross=1 from=t_ref >> $measure_log
      meas tran t_first when v(xdut.first_out)=half cross=1 from=t_ref >> $measure_log
      meas tran t_clock when v(DCO_R)=half fall=LAST to=t_out >> $measure_log
      meas tran t_launch when v(DCO_R)=half fall=LAST to=t_first >> $measure_log
      if (t_out < 0) or (t_clock < 0) or (t_first < 0) or (t_launch < 0)
        echo "# FREF_R $direction $&index: an edge is missing"
        let resolve_ok = 0
      else
        let delay = t_out - t_ref
        if t_first - t_launch > worst_resolve
          let worst_resolve = t_first - t_launch
        end
        if t_out - t_clock > worst_resolve
          let worst_resolve = t_out - t_clock
        end
        if $edge_kind eq 1
          if delay > worst_delay
            let worst_delay = delay
          end
          if delay < least_delay
            let least_delay = delay
          end
        end
      end
    end
  end
  let index = index + 1
end
if resolve_ok > 0
  let ckr_delay = worst_delay
  let resolve = worst_resolve
end

* Print the figures
let ckr_delay_ps = ckr_delay*1e12
let resolve_ps = resolve*1e12
let least_ps = least_delay*1e12
let limit_ps = (2*period + 40p)*1e12
echo "# CKR delay $&least_ps to $&ckr_delay_ps ps, limit $&limit_ps ps"
echo "ckr_delay_ps = $&ckr_delay_ps"
echo "resolve_ps = $&resolve_ps"
.endc

.end
