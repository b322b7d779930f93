Counter bench

.param source=0
.param fdco=4.5e9
.param tdco={1/fdco}
.param tedge=20p
.param tclock=16p
.param tfirst=100p
.param tckr=1
.param tref=1.5n
.param tref_first=1n
.param restart=0
.param t_origin=0
.param dco_start={tfirst - tedge/2 + ceil((t_origin - tfirst + tedge/2)/tdco)*tdco - t_origin}

* Ramp the supplies up from zero, because the operating point of the dynamic stages does not converge
* A sample run that restarts from the search's state holds them at vdd.
Vdut VDD 0 pwl(0 {restart*vdd} 50p {vdd})
Vbench vbench 0 pwl(0 {restart*vdd} 50p {vdd})
Vss VSS 0 0

.if (source == 1)

* Count the DCO at every code off, its highest frequency at this corner and temperature
* The retimer clocks the counter, so every sample comes half a DCO period after a DCO_C rise.
Vdco_supply vdd_dco 0 pwl(0 0 50p {vdd})
Venable enable_src 0 pwl(0 {vdd} 80p {vdd} 95p 0 100p 0 105p 0 110p 0 115p 0 120p 0 125p 0 130p 0 140p 0 150p 0 160p 0)
Nenable_p DCO_EN enable_src vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Nenable_n DCO_EN enable_src VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Cw_enable DCO_EN VSS {0.15f*cap_scale}
Ncode_p code_low vbench vbench vbench pmos_lvt l=20n nfin=1 delvtrand=0
Ncode_n code_low vbench VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ holds the 134 code lines low
Cw_code code_low VSS {1f*cap_scale}
Xdco vdd_dco VSS DCO_EN code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ DCO_O DCO_C DCO_T DCO_R dco
Xoutbuf vbench VSS DCO_O CLK_OUT outbuf
Cspine CLK_OUT VSS {60f*cap_scale}
Nload_t_p load_t DCO_T vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0 $ the TDC's first buffer
Nload_t_n load_t DCO_T VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ the TDC's first buffer
Cload_t load_t VSS {0.15f*cap_scale}
Cw_o DCO_O VSS {0.15f*cap_scale}
Cw_t DCO_T VSS {0.15f*cap_scale}
Cw_r DCO_R VSS {0.15f*cap_scale}
Cw_c DCO_C VSS {0.15f*cap_scale}
Vref ref_source 0 pulse(0 {vdd} {tref_first - 8p} 16p 16p {tref/2 - 16p} {tref})
Nref_p1 ref_mid ref_source vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Nref_n1 ref_mid ref_source VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Nref_p2 FREF_R ref_mid vbench vbench pmos_lvt l=20n nfin=6 delvtrand=0 $ as strong as the reference buffer's FREF_R stage
Nref_n2 FREF_R ref_mid VSS VSS nmos_lvt l=20n nfin=6 delvtrand=0 $ as strong as the reference buffer's FREF_R stage
Cref_mid ref_mid VSS {0.15f*cap_scale}
Cw_fref_r FREF_R VSS {0.15f*cap_scale}
Xretimer vbench VSS FREF_R DCO_R CKR retimer
Cw_ckr CKR VSS {0.15f*cap_scale}

.else

* Drive DCO_C like a DCO tap
Vdco dco_source 0 pulse(0 {vdd} {dco_start} {tedge} {tedge} {tdco/2 - tedge} {tdco})
Ndco_p1 dco_mid dco_source vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Ndco_n1 dco_mid dco_source VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Ndco_p2 DCO_C dco_mid vbench vbench pmos_lvt l=20n nfin=8 delvtrand=0 $ as strong as the DCO's DCO_C buffer
Ndco_n2 DCO_C dco_mid VSS VSS nmos_lvt l=20n nfin=8 delvtrand=0 $ as strong as the DCO's DCO_C buffer
Cdco_mid dco_mid VSS {0.15f*cap_scale}
Cdco DCO_C VSS {0.15f*cap_scale}

* Drive CKR once, like the retimer, at tckr
Vckr ckr_source 0 pwl(0 0 {tckr - tclock/2} 0 {tckr + tclock/2} {vdd})
Nckr_p1 ckr_mid ckr_source vbench vbench pmos_lvt l=20n nfin=2 delvtrand=0
Nckr_n1 ckr_mid ckr_source VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0
Nckr_p2 CKR ckr_mid vbench vbench pmos_lvt l=20n nfin=6 delvtrand=0 $ as strong as the retimer's CKR stage
Nckr_n2 CKR ckr_mid VSS VSS nmos_lvt l=20n nfin=6 delvtrand=0 $ as strong as the retimer's CKR stage
Cckr_mid ckr_mid VSS {0.15f*cap_scale}
Cckr CKR VSS {0.15f*cap_scale}

.endif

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

* Start a sample run from every node's voltage in the carry search
* The operating point holds each node at its value, because with uic the devices do not take
* their charges from these voltages and the run starts from a different state. The lists name
* every net of the counter and of this bench, so they must follow analog/counter.sp, and a
* sample run whose carry or ripple leaves the search's by more than 1 ps fails the search.
.param ic_dco_mid=0 ic_dco_c=0 ic_ckr_mid=0 ic_ckr=0 ic_cnt_q0=0 ic_cnt_q1=0 ic_cnt_q2=0 ic_cnt_q3=0
+ ic_cnt_q4=0 ic_load0=0 ic_load1=0 ic_load2=0 ic_load3=0 ic_load4=0 ic_bit0=0 ic_bit0_stage1=0
+ ic_bit0_stage2=0 ic_bit0_stack1=0 ic_bit0_stack2=0 ic_bit0_stack3=0 ic_bit1=0 ic_bit1_stage1=0
+ ic_bit1_stage2=0 ic_bit1_stack1=0 ic_bit1_stack2=0 ic_bit1_stack3=0 ic_bit2=0 ic_bit2_stage1=0
+ ic_bit2_stage2=0 ic_bit2_stack1=0 ic_bit2_stack2=0 ic_bit2_stack3=0 ic_bit3=0 ic_bit3_stage1=0
+ ic_bit3_stage2=0 ic_bit3_stack1=0 ic_bit3_stack2=0 ic_bit3_stack3=0 ic_bit4=0 ic_bit4_stage1=0
+ ic_bit4_stage2=0 ic_bit4_stack1=0 ic_bit4_stack2=0 ic_bit4_stack3=0 ic_ckr_inv=0 ic_ckr_buf=0
+ ic_sample0_in=0 ic_sample0_master=0 ic_sample0_master_inv=0 ic_sample0_master_loop=0
+ ic_sample0_slave=0 ic_sample0_slave_inv=0 ic_sample0_slave_loop=0 ic_sample1_in=0
+ ic_sample1_master=0 ic_sample1_master_inv=0 ic_sample1_master_loop=0 ic_sample1_slave=0
+ ic_sample1_slave_inv=0 ic_sample1_slave_loop=0 ic_sample2_in=0 ic_sample2_master=0
+ ic_sample2_master_inv=0 ic_sample2_master_loop=0 ic_sample2_slave=0 ic_sample2_slave_inv=0
+ ic_sample2_slave_loop=0 ic_sample3_in=0 ic_sample3_master=0 ic_sample3_master_inv=0
+ ic_sample3_master_loop=0 ic_sample3_slave=0 ic_sample3_slave_inv=0 ic_sample3_slave_loop=0
+ ic_sample4_in=0 ic_sample4_master=0 ic_sample4_master_inv=0 ic_sample4_master_loop=0
+ ic_sample4_slave=0 ic_sample4_slave_inv=0 ic_sample4_slave_loop=0
.if (restart == 1)
.ic v(dco_mid)={ic_dco_mid} v(dco_c)={ic_dco_c} v(ckr_mid)={ic_ckr_mid} v(ckr)={ic_ckr}
+ v(cnt_q0)={ic_cnt_q0} v(cnt_q1)={ic_cnt_q1} v(cnt_q2)={ic_cnt_q2} v(cnt_q3)={ic_cnt_q3}
+ v(cnt_q4)={ic_cnt_q4} v(load0)={ic_load0} v(load1)={ic_load1} v(load2)={ic_load2}
+ v(load3)={ic_load3} v(load4)={ic_load4} v(xdut.bit0)={ic_bit0}
+ v(xdut.bit0_stage1)={ic_bit0_stage1} v(xdut.bit0_stage2)={ic_bit0_stage2}
+ v(xdut.bit0_stack1)={ic_bit0_stack1} v(xdut.bit0_stack2)={ic_bit0_stack2}
+ v(xdut.bit0_stack3)={ic_bit0_stack3} v(xdut.bit1)={ic_bit1} v(xdut.bit1_stage1)={ic_bit1_stage1}
+ v(xdut.bit1_stage2)={ic_bit1_stage2} v(xdut.bit1_stack1)={ic_bit1_stack1}
+ v(xdut.bit1_stack2)={ic_bit1_stack2} v(xdut.bit1_stack3)={ic_bit1_stack3} v(xdut.bit2)={ic_bit2}
+ v(xdut.bit2_stage1)={ic_bit2_stage1} v(xdut.bit2_stage2)={ic_bit2_stage2}
+ v(xdut.bit2_stack1)={ic_bit2_stack1} v(xdut.bit2_stack2)={ic_bit2_stack2}
+ v(xdut.bit2_stack3)={ic_bit2_stack3} v(xdut.bit3)={ic_bit3} v(xdut.bit3_stage1)={ic_bit3_stage1}
+ v(xdut.bit3_stage2)={ic_bit3_stage2} v(xdut.bit3_stack1)={ic_bit3_stack1}
+ v(xdut.bit3_stack2)={ic_bit3_stack2} v(xdut.bit3_stack3)={ic_bit3_stack3} v(xdut.bit4)={ic_bit4}
+ v(xdut.bit4_stage1)={ic_bit4_stage1} v(xdut.bit4_stage2)={ic_bit4_stage2}
+ v(xdut.bit4_stack1)={ic_bit4_stack1} v(xdut.bit4_stack2)={ic_bit4_stack2}
+ v(xdut.bit4_stack3)={ic_bit4_stack3} v(xdut.ckr_inv)={ic_ckr_inv} v(xdut.ckr_buf)={ic_ckr_buf}
+ v(xdut.sample0_in)={ic_sample0_in} v(xdut.sample0_master)={ic_sample0_master}
+ v(xdut.sample0_master_inv)={ic_sample0_master_inv}
+ v(xdut.sample0_master_loop)={ic_sample0_master_loop} v(xdut.sample0_slave)={ic_sample0_slave}
+ v(xdut.sample0_slave_inv)={ic_sample0_slave_inv}
+ v(xdut.sample0_slave_loop)={ic_sample0_slave_loop} v(xdut.sample1_in)={ic_sample1_in}
+ v(xdut.sample1_master)={ic_sample1_master} v(xdut.sample1_master_inv)={ic_sample1_master_inv}
+ v(xdut.sample1_master_loop)={ic_sample1_master_loop} v(xdut.sample1_slave)={ic_sample1_slave}
+ v(xdut.sample1_slave_inv)={ic_sample1_slave_inv}
+ v(xdut.sample1_slave_loop)={ic_sample1_slave_loop} v(xdut.sample2_in)={ic_sample2_in}
+ v(xdut.sample2_master)={ic_sample2_master} v(xdut.sample2_master_inv)={ic_sample2_master_inv}
+ v(xdut.sample2_master_loop)={ic_sample2_master_loop} v(xdut.sample2_slave)={ic_sample2_slave}
+ v(xdut.sample2_slave_inv)={ic_sample2_slave_inv}
+ v(xdut.sample2_slave_loop)={ic_sample2_slave_loop} v(xdut.sample3_in)={ic_sample3_in}
+ v(xdut.sample3_master)={ic_sample3_master} v(xdut.sample3_master_inv)={ic_sample3_master_inv}
+ v(xdut.sample3_master_loop)={ic_sample3_master_loop} v(xdut.sample3_slave)={ic_sample3_slave}
+ v(xdut.sample3_slave_inv)={ic_sample3_slave_inv}
+ v(xdut.sample3_slave_loop)={ic_sample3_slave_loop} v(xdut.sample4_in)={ic_sample4_in}
+ v(xdut.sample4_master)={ic_sample4_master} v(xdut.sample4_master_inv)={ic_sample4_master_inv}
+ v(xdut.sample4_master_loop)={ic_sample4_master_loop} v(xdut.sample4_slave)={ic_sample4_slave}
+ v(xdut.sample4_slave_inv)={ic_sample4_slave_inv}
+ v(xdut.sample4_slave_loop)={ic_sample4_slave_loop}
.endif

.options method=trap
.save v(DCO_C) v(CKR) v(VDD) i(Vdut) v(CNT_Q0) v(CNT_Q1) v(CNT_Q2) v(CNT_Q3) v(CNT_Q4)
+ v(xdut.bit0) v(xdut.bit1) v(xdut.bit2) v(xdut.bit3) v(xdut.bit4)

.control
set measure_log = counter_measure.log
echo "# counter bench" > $measure_log

* Failing figures until each part has run to its end
let period = 1/4.5e9
let count_ok = 0
let settle = period
let ripple = period
let power = 0
let limit = 0.45*period
let samples = 4
let tries = 5
let passed = 0
let lower = 0
let upper = 0
let t_wrap = 0
let step = 0
let stop = 0
let last_time = 0
let count_fast = 0
let f_fast = 0
let done_settle = 0
let supply = 0
let half = 0
let t_read = 0
let t_origin = 0

* Count the DCO at its highest frequency
alterparam source = 1
reset
* Stop 1 ns after the last reference edge, which leaves the latest CKR of the row's 484 ps
* and its 200 ps read inside the run. The 2.5 ps step is 48 a cycle at the fastest DCO
* (8.3 GHz at ff and 0 C), and 3 ps stopped ngspice with a time step too small there.
let stop = 1n + (samples - 1)*1.5n + 1n
tran 2.5p $&stop 0 2.5p uic
let last_time = time[length(time) - 1]
let supply = v(VDD)[length(time) - 1]
let half = supply/2
let points = length(time)
let t0 = time[0,points - 2]
let t1 = time[1,points - 1]
let c0 = v(DCO_C)[0,points - 2]
let c1 = v(DCO_C)[1,points - 1]
let dco_rise = (c0 le half)*(c1 gt half)
let k0 = v(CKR)[0,points - 2]
let k1 = v(CKR)[1,points - 1]
* Skip the CKR glitch of the supply ramp
let ckr_rise = (k0 le half)*(k1 gt half)*(t1 gt 500p)
let ckr_count = floor(mean(ckr_rise)*(points - 1) + 0.5)
if last_time < stop - 1p
  echo "# DCO run stopped at $&last_time s"
else
  if ckr_count ne samples
    echo "# $&ckr_count CKR rises, not $&samples"
  else
    let count_fast = 1
    let previous = -1
    let t_previous = 0
    let index = 1
    while index <= samples
      let t_ckr = -1
      meas tran t_ckr when v(CKR)=half rise=$&index from=5e-10 >> $measure_log
      let t_read = t_ckr + 200p
      let count = 0
      let weight = 1
      foreach bit 0 1 2 3 4
        let level = -1e3
        meas tran level find v(CNT_Q$bit) at=t_read >> $measure_log
        if (level < -1) or ((level > 0.1*supply) and (level < 0.9*supply))
          echo "# CNT_Q$bit undecided at $&t_read s"
          let count_fast = 0
        end
        if level > half
          let count = count + weight
        end
        let weight = 2*weight
      end
      let between = dco_rise*(t1 gt t_previous)*(t1 le t_ckr)
      let edges = floor(mean(between)*(points - 1) + 0.5)
      if (previous >= 0) and (t_ckr > 0)
        let step_count = count - previous
        if step_count < 0
          let step_count = step_count + 32
        end
        if step_count ne (edges - 32*floor(edges/32))
          echo "# count stepped by $&step_count over $&edges DCO_C rises"
          let count_fast = 0
        end
      end
      echo "# sample $&index count $&count"
      let previous = count
      let t_previous = t_ckr
      let index = index + 1
    end
    let edges = floor(mean(dco_rise)*(points - 1) + 0.5)
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(DCO_C)=half rise=20 >> $measure_log
    meas tran t_last when v(DCO_C)=half rise=$&edges >> $measure_log
    if (edges > 30) and (t_first > 0) and (t_last > t_first)
      let f_fast = (edges - 20)/(t_last - t_first)
    else
      let count_fast = 0
    end
    let f_ghz = f_fast/1e9
    echo "# counted DCO_C at $&f_ghz GHz"
  end
end
destroy $curplot

* Find the edge that carries through all five bits at 4.5 GHz
* The search starts 2 ns in, because at ff and 100 C bit 4 fell within 0.6 ns of the supply ramp
* while the lower bits were still settling from it.
alterparam source = 0
alterparam tckr = 1
reset
let stop = 2n + 34*period
let step = period/60
save all
tran $&step $&stop 0 $&step
let last_time = time[length(time) - 1]
let supply = v(VDD)[length(time) - 1]
let half = supply/2
let t_fall = -1
let t_wrap = -1
meas tran t_fall when v(xdut.bit4)=half fall=1 from=2e-9 >> $measure_log
if t_fall > 0
  meas tran t_wrap when v(DCO_C)=half rise=LAST to=t_fall >> $measure_log
end
if (last_time < stop - 1p) or (t_fall < 0) or (t_wrap < 0)
  echo "# no carry through bit 4 before $&last_time s"
else
  let ripple = 0
  let t_to = t_wrap + period/2
  foreach bit 0 1 2 3 4
    let t_bit = -1
    meas tran t_bit when v(xdut.bit$bit)=half cross=LAST to=t_to >> $measure_log
    if (t_bit < t_wrap) or (t_bit - t_wrap > period/2)
      echo "# bit $bit did not settle within half a period of the carry"
      let ripple = period
    else
      if t_bit - t_wrap > ripple
        let ripple = t_bit - t_wrap
      end
    end
  end
  let current = 1
  let t_power = stop - 16*period
  meas tran current avg i(Vdut) from=t_power to=stop >> $measure_log
  if current < 0
    let power = -current*supply
  end
  let upper = period/2
  let lower = 0
  let done_settle = 1

  * Keep the state at the last time point 30 ps or more before the source starts the carry edge
  let t_source = -1
  meas tran t_source when v(dco_source)=half rise=LAST to=t_wrap >> $measure_log
  let target = t_source - 40p
  let restart_index = floor(mean(time le target)*length(time) + 0.5) - 1
  let t_origin = time[restart_index]
  if (t_source < 0) or (t_origin < t_wrap - period)
    echo "# no restart point before the carry"
    let done_settle = 0
  end
  foreach node dco_mid dco_c ckr_mid ckr cnt_q0 cnt_q1 cnt_q2 cnt_q3 cnt_q4 load0 load1 load2 load3
  + load4
    let value = v($node)[restart_index]
    alterparam ic_$node = $&value
  end
  foreach node bit0 bit0_stage1 bit0_stage2 bit0_stack1 bit0_stack2 bit0_stack3 bit1 bit1_stage1
  + bit1_stage2 bit1_stack1 bit1_stack2 bit1_stack3 bit2 bit2_stage1 bit2_stage2 bit2_stack1
  + bit2_stack2 bit2_stack3 bit3 bit3_stage1 bit3_stage2 bit3_stack1 bit3_stack2 bit3_stack3 bit4
  + bit4_stage1 bit4_stage2 bit4_stack1 bit4_stack2 bit4_stack3 ckr_inv ckr_buf sample0_in
  + sample0_master sample0_master_inv sample0_master_loop sample0_slave sample0_slave_inv
  + sample0_slave_loop sample1_in sample1_master sample1_master_inv sample1_master_loop
  + sample1_slave sample1_slave_inv sample1_slave_loop sample2_in sample2_master sample2_master_inv
  + sample2_master_loop sample2_slave sample2_slave_inv sample2_slave_loop sample3_in sample3_master
  + sample3_master_inv sample3_master_loop sample3_slave sample3_slave_inv sample3_slave_loop
  + sample4_in sample4_master sample4_master_inv sample4_master_loop sample4_slave sample4_slave_inv
  + sample4_slave_loop
    let value = v(xdut.$node)[restart_index]
    alterparam ic_$node = $&value
  end
  alterparam t_origin = $&t_origin
  alterparam restart = 1
end
destroy $curplot

* Bisect the latest sample after that edge that still reads the new count of 0
* The half-period sample runs last, and only when every shorter one fails, because a shorter
* sample that reads 0 bounds the search from above already. The samples keep the search's
* step, because steps of period/30 and period/40 stopped ngspice at ff with a time step too
* small at the DCO_C driver. Each sample run restarts from the search's state just before the
* carry edge, so that it covers half a nanosecond and not the 7 ns lead-in of 31 DCO_C rises.
while (done_settle > 0) and (tries > 0)
  if tries > 1
    let trial = (lower + upper)/2
  else
    let trial = upper
  end
  let t_sample = t_wrap + trial - t_origin
  alterparam tckr = $&t_sample
  reset
  let stop = t_sample + 250p
  tran $&step $&stop 0 $&step
  let last_time = time[length(time) - 1]
  let supply = v(VDD)[length(time) - 1]
  let half = supply/2
  let t_read = stop - 10p
  let read_ok = 1
  if last_time < stop - 1p
    echo "# sample run stopped at $&last_time s"
    let done_settle = 0
  end
  let t_ckr = -1
  meas tran t_ckr when v(CKR)=half rise=1 >> $measure_log
  if t_ckr < 0
    let read_ok = 0
  end
  let t_ckr = t_ckr + t_origin

  * Check that the restarted run carries and ripples as the search did
  let t_fall = -1
  let t_carry = -1
  let restart_ripple = 0
  meas tran t_fall when v(xdut.bit4)=half fall=1 >> $measure_log
  if t_fall > 0
    meas tran t_carry when v(DCO_C)=half rise=LAST to=t_fall >> $measure_log
  end
  if t_carry > 0
    let t_to = t_carry + period/2
    foreach bit 0 1 2 3 4
      let t_bit = -1
      meas tran t_bit when v(xdut.bit$bit)=half cross=LAST to=t_to >> $measure_log
      if t_bit - t_carry > restart_ripple
        let restart_ripple = t_bit - t_carry
      end
    end
  end
  let carry_shift_ps = (t_carry + t_origin - t_wrap)*1e12
  let ripple_shift_ps = (restart_ripple - ripple)*1e12
  if ripple >= period/2
    let ripple_shift_ps = 0
  end
  echo "# restarted carry $&carry_shift_ps ps and ripple $&ripple_shift_ps ps from the search's"
  if (t_fall < 0) or (t_carry < 0) or (abs(carry_shift_ps) > 1) or (abs(ripple_shift_ps) > 1)
    echo "# the restarted sample run left the search's state"
    let read_ok = 0
    let done_settle = 0
  end
  foreach bit 0 1 2 3 4
    let level = -1e3
    meas tran level find v(CNT_Q$bit) at=t_read >> $measure_log
    if (level < -1) or (level > 0.5*supply)
      let read_ok = 0
    end
  end
  let offset_ps = (t_ckr - t_wrap)*1e12
  echo "# CKR $&offset_ps ps after the carry reads the new count: $&read_ok"
  if read_ok > 0
    let upper = trial
    let settle = t_ckr - t_wrap
    let passed = 1
  else
    if tries eq 1
      let done_settle = 0
    end
    let lower = trial
  end
  let tries = tries - 1
  if (tries eq 1) and (passed > 0)
    let tries = 0
  end
  destroy $curplot
end
if (done_settle eq 0) or (passed eq 0)
  let settle = period
end

* Print the figures, failing ones for a part that did not run to its end
let count_ok = count_fast
let f_fast_ghz = f_fast/1e9
let settle_ps = settle*1e12
let ripple_ps = ripple*1e12
let power_mw = power*1e3
let limit_ps = limit*1e12
echo "# limit for ripple and setup $&limit_ps ps"
echo "count_ok = $&count_ok"
echo "count_ghz = $&f_fast_ghz"
echo "settle_ps = $&settle_ps"
echo "ripple_ps = $&ripple_ps"
echo "power_mw = $&power_mw"
.endc

.end
