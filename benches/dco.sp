* DCO tuning bench

* Supplies, the DCO on its own so that its current can be read
* Both ramp up from zero and every run starts with uic. The plates of the off capacitors have no
* DC path, so an operating point needs gmin stepping, which took half a second at every code.
Vdco vdd_dco 0 pwl(0 0 50p {vdd})
Vload vdd_load 0 pwl(0 0 50p {vdd})

* Enable edge through an inverter, after the ring has parked
* The extra corners after the edge are breakpoints. They hold the time step short while the ring
* starts, because a long step there has left ngspice unable to take any further step.
Venable enable_src 0 pwl(0 {vdd} 80p {vdd} 95p 0 100p 0 105p 0 110p 0 115p 0 120p 0 125p 0 130p 0 140p 0 150p 0 160p 0)
Nenable_p DCO_EN enable_src vdd_load vdd_load pmos_lvt l=20n nfin=2 delvtrand=0
Nenable_n DCO_EN enable_src 0 0 nmos_lvt l=20n nfin=2 delvtrand=0
Cw_enable DCO_EN 0 {0.15f*cap_scale}

* Static codes through 1 kOhm
.param band=0 fine=0
Vband0 band0_src 0 {vdd*(floor(band/1)-2*floor(band/2))}
Rband0 band0_src BAND0 1k
Cw_band0 BAND0 0 {0.15f*cap_scale}
Vband1 band1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
Rband1 band1_src BAND1 1k
Cw_band1 BAND1 0 {0.15f*cap_scale}
Vband2 band2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
Rband2 band2_src BAND2 1k
Cw_band2 BAND2 0 {0.15f*cap_scale}
Vband3 band3_src 0 {vdd*(floor(band/8)-2*floor(band/16))}
Rband3 band3_src BAND3 1k
Cw_band3 BAND3 0 {0.15f*cap_scale}
Vband4 band4_src 0 {vdd*(floor(band/16)-2*floor(band/32))}
Rband4 band4_src BAND4 1k
Cw_band4 BAND4 0 {0.15f*cap_scale}
Vband5 band5_src 0 {vdd*(floor(band/32)-2*floor(band/64))}
Rband5 band5_src BAND5 1k
Cw_band5 BAND5 0 {0.15f*cap_scale}
Vband6 band6_src 0 {vdd*(floor(band/64)-2*floor(band/128))}
Rband6 band6_src BAND6 1k
Cw_band6 BAND6 0 {0.15f*cap_scale}
Vfine0 fine0_src 0 {vdd*min(max(fine-0,0),1)}
Rfine0 fine0_src FINE0 1k
Cw_fine0 FINE0 0 {0.15f*cap_scale}
Vfine1 fine1_src 0 {vdd*min(max(fine-1,0),1)}
Rfine1 fine1_src FINE1 1k
Cw_fine1 FINE1 0 {0.15f*cap_scale}
Vfine2 fine2_src 0 {vdd*min(max(fine-2,0),1)}
Rfine2 fine2_src FINE2 1k
Cw_fine2 FINE2 0 {0.15f*cap_scale}
Vfine3 fine3_src 0 {vdd*min(max(fine-3,0),1)}
Rfine3 fine3_src FINE3 1k
Cw_fine3 FINE3 0 {0.15f*cap_scale}
Vfine4 fine4_src 0 {vdd*min(max(fine-4,0),1)}
Rfine4 fine4_src FINE4 1k
Cw_fine4 FINE4 0 {0.15f*cap_scale}
Vfine5 fine5_src 0 {vdd*min(max(fine-5,0),1)}
Rfine5 fine5_src FINE5 1k
Cw_fine5 FINE5 0 {0.15f*cap_scale}
Vfine6 fine6_src 0 {vdd*min(max(fine-6,0),1)}
Rfine6 fine6_src FINE6 1k
Cw_fine6 FINE6 0 {0.15f*cap_scale}
Vfine7 fine7_src 0 {vdd*min(max(fine-7,0),1)}
Rfine7 fine7_src FINE7 1k
Cw_fine7 FINE7 0 {0.15f*cap_scale}
Vfine8 fine8_src 0 {vdd*min(max(fine-8,0),1)}
Rfine8 fine8_src FINE8 1k
Cw_fine8 FINE8 0 {0.15f*cap_scale}
Vfine9 fine9_src 0 {vdd*min(max(fine-9,0),1)}
Rfine9 fine9_src FINE9 1k
Cw_fine9 FINE9 0 {0.15f*cap_scale}
Vfine10 fine10_src 0 {vdd*min(max(fine-10,0),1)}
Rfine10 fine10_src FINE10 1k
Cw_fine10 FINE10 0 {0.15f*cap_scale}
Vfine11 fine11_src 0 {vdd*min(max(fine-11,0),1)}
Rfine11 fine11_src FINE11 1k
Cw_fine11 FINE11 0 {0.15f*cap_scale}
Vfine12 fine12_src 0 {vdd*min(max(fine-12,0),1)}
Rfine12 fine12_src FINE12 1k
Cw_fine12 FINE12 0 {0.15f*cap_scale}
Vfine13 fine13_src 0 {vdd*min(max(fine-13,0),1)}
Rfine13 fine13_src FINE13 1k
Cw_fine13 FINE13 0 {0.15f*cap_scale}
Vfine14 fine14_src 0 {vdd*min(max(fine-14,0),1)}
Rfine14 fine14_src FINE14 1k
Cw_fine14 FINE14 0 {0.15f*cap_scale}
Vfine15 fine15_src 0 {vdd*min(max(fine-15,0),1)}
Rfine15 fine15_src FINE15 1k
Cw_fine15 FINE15 0 {0.15f*cap_scale}
Vfine16 fine16_src 0 {vdd*min(max(fine-16,0),1)}
Rfine16 fine16_src FINE16 1k
Cw_fine16 FINE16 0 {0.15f*cap_scale}
Vfine17 fine17_src 0 {vdd*min(max(fine-17,0),1)}
Rfine17 fine17_src FINE17 1k
Cw_fine17 FINE17 0 {0.15f*cap_scale}
Vfine18 fine18_src 0 {vdd*min(max(fine-18,0),1)}
Rfine18 fine18_src FINE18 1k
Cw_fine18 FINE18 0 {0.15f*cap_scale}
Vfine19 fine19_src 0 {vdd*min(max(fine-19,0),1)}
Rfine19 fine19_src FINE19 1k
Cw_fine19 FINE19 0 {0.15f*cap_scale}
Vfine20 fine20_src 0 {vdd*min(max(fine-20,0),1)}
Rfine20 fine20_src FINE20 1k
Cw_fine20 FINE20 0 {0.15f*cap_scale}
Vfine21 fine21_src 0 {vdd*min(max(fine-21,0),1)}
Rfine21 fine21_src FINE21 1k
Cw_fine21 FINE21 0 {0.15f*cap_scale}
Vfine22 fine22_src 0 {vdd*min(max(fine-22,0),1)}
Rfine22 fine22_src FINE22 1k
Cw_fine22 FINE22 0 {0.15f*cap_scale}
Vfine23 fine23_src 0 {vdd*min(max(fine-23,0),1)}
Rfine23 fine23_src FINE23 1k
Cw_fine23 FINE23 0 {0.15f*cap_scale}
Vfine24 fine24_src 0 {vdd*min(max(fine-24,0),1)}
Rfine24 fine24_src FINE24 1k
Cw_fine24 FINE24 0 {0.15f*cap_scale}
Vfine25 fine25_src 0 {vdd*min(max(fine-25,0),1)}
Rfine25 fine25_src FINE25 1k
Cw_fine25 FINE25 0 {0.15f*cap_scale}
Vfine26 fine26_src 0 {vdd*min(max(fine-26,0),1)}
Rfine26 fine26_src FINE26 1k
Cw_fine26 FINE26 0 {0.15f*cap_scale}
Vfine27 fine27_src 0 {vdd*min(max(fine-27,0),1)}
Rfine27 fine27_src FINE27 1k
Cw_fine27 FINE27 0 {0.15f*cap_scale}
Vfine28 fine28_src 0 {vdd*min(max(fine-28,0),1)}
Rfine28 fine28_src FINE28 1k
Cw_fine28 FINE28 0 {0.15f*cap_scale}
Vfine29 fine29_src 0 {vdd*min(max(fine-29,0),1)}
Rfine29 fine29_src FINE29 1k
Cw_fine29 FINE29 0 {0.15f*cap_scale}
Vfine30 fine30_src 0 {vdd*min(max(fine-30,0),1)}
Rfine30 fine30_src FINE30 1k
Cw_fine30 FINE30 0 {0.15f*cap_scale}
Vfine31 fine31_src 0 {vdd*min(max(fine-31,0),1)}
Rfine31 fine31_src FINE31 1k
Cw_fine31 FINE31 0 {0.15f*cap_scale}
Vfine32 fine32_src 0 {vdd*min(max(fine-32,0),1)}
Rfine32 fine32_src FINE32 1k
Cw_fine32 FINE32 0 {0.15f*cap_scale}
Vfine33 fine33_src 0 {vdd*min(max(fine-33,0),1)}
Rfine33 fine33_src FINE33 1k
Cw_fine33 FINE33 0 {0.15f*cap_scale}
Vfine34 fine34_src 0 {vdd*min(max(fine-34,0),1)}
Rfine34 fine34_src FINE34 1k
Cw_fine34 FINE34 0 {0.15f*cap_scale}
Vfine35 fine35_src 0 {vdd*min(max(fine-35,0),1)}
Rfine35 fine35_src FINE35 1k
Cw_fine35 FINE35 0 {0.15f*cap_scale}
Vfine36 fine36_src 0 {vdd*min(max(fine-36,0),1)}
Rfine36 fine36_src FINE36 1k
Cw_fine36 FINE36 0 {0.15f*cap_scale}
Vfine37 fine37_src 0 {vdd*min(max(fine-37,0),1)}
Rfine37 fine37_src FINE37 1k
Cw_fine37 FINE37 0 {0.15f*cap_scale}
Vfine38 fine38_src 0 {vdd*min(max(fine-38,0),1)}
Rfine38 fine38_src FINE38 1k
Cw_fine38 FINE38 0 {0.15f*cap_scale}
Vfine39 fine39_src 0 {vdd*min(max(fine-39,0),1)}
Rfine39 fine39_src FINE39 1k
Cw_fine39 FINE39 0 {0.15f*cap_scale}
Vfine40 fine40_src 0 {vdd*min(max(fine-40,0),1)}
Rfine40 fine40_src FINE40 1k
Cw_fine40 FINE40 0 {0.15f*cap_scale}
Vfine41 fine41_src 0 {vdd*min(max(fine-41,0),1)}
Rfine41 fine41_src FINE41 1k
Cw_fine41 FINE41 0 {0.15f*cap_scale}
Vfine42 fine42_src 0 {vdd*min(max(fine-42,0),1)}
Rfine42 fine42_src FINE42 1k
Cw_fine42 FINE42 0 {0.15f*cap_scale}
Vfine43 fine43_src 0 {vdd*min(max(fine-43,0),1)}
Rfine43 fine43_src FINE43 1k
Cw_fine43 FINE43 0 {0.15f*cap_scale}
Vfine44 fine44_src 0 {vdd*min(max(fine-44,0),1)}
Rfine44 fine44_src FINE44 1k
Cw_fine44 FINE44 0 {0.15f*cap_scale}
Vfine45 fine45_src 0 {vdd*min(max(fine-45,0),1)}
Rfine45 fine45_src FINE45 1k
Cw_fine45 FINE45 0 {0.15f*cap_scale}
Vfine46 fine46_src 0 {vdd*min(max(fine-46,0),1)}
Rfine46 fine46_src FINE46 1k
Cw_fine46 FINE46 0 {0.15f*cap_scale}
Vfine47 fine47_src 0 {vdd*min(max(fine-47,0),1)}
Rfine47 fine47_src FINE47 1k
Cw_fine47 FINE47 0 {0.15f*cap_scale}
Vfine48 fine48_src 0 {vdd*min(max(fine-48,0),1)}
Rfine48 fine48_src FINE48 1k
Cw_fine48 FINE48 0 {0.15f*cap_scale}
Vfine49 fine49_src 0 {vdd*min(max(fine-49,0),1)}
Rfine49 fine49_src FINE49 1k
Cw_fine49 FINE49 0 {0.15f*cap_scale}
Vfine50 fine50_src 0 {vdd*min(max(fine-50,0),1)}
Rfine50 fine50_src FINE50 1k
Cw_fine50 FINE50 0 {0.15f*cap_scale}
Vfine51 fine51_src 0 {vdd*min(max(fine-51,0),1)}
Rfine51 fine51_src FINE51 1k
Cw_fine51 FINE51 0 {0.15f*cap_scale}
Vfine52 fine52_src 0 {vdd*min(max(fine-52,0),1)}
Rfine52 fine52_src FINE52 1k
Cw_fine52 FINE52 0 {0.15f*cap_scale}
Vfine53 fine53_src 0 {vdd*min(max(fine-53,0),1)}
Rfine53 fine53_src FINE53 1k
Cw_fine53 FINE53 0 {0.15f*cap_scale}
Vfine54 fine54_src 0 {vdd*min(max(fine-54,0),1)}
Rfine54 fine54_src FINE54 1k
Cw_fine54 FINE54 0 {0.15f*cap_scale}
Vfine55 fine55_src 0 {vdd*min(max(fine-55,0),1)}
Rfine55 fine55_src FINE55 1k
Cw_fine55 FINE55 0 {0.15f*cap_scale}
Vfine56 fine56_src 0 {vdd*min(max(fine-56,0),1)}
Rfine56 fine56_src FINE56 1k
Cw_fine56 FINE56 0 {0.15f*cap_scale}
Vfine57 fine57_src 0 {vdd*min(max(fine-57,0),1)}
Rfine57 fine57_src FINE57 1k
Cw_fine57 FINE57 0 {0.15f*cap_scale}
Vfine58 fine58_src 0 {vdd*min(max(fine-58,0),1)}
Rfine58 fine58_src FINE58 1k
Cw_fine58 FINE58 0 {0.15f*cap_scale}
Vfine59 fine59_src 0 {vdd*min(max(fine-59,0),1)}
Rfine59 fine59_src FINE59 1k
Cw_fine59 FINE59 0 {0.15f*cap_scale}
Vfine60 fine60_src 0 {vdd*min(max(fine-60,0),1)}
Rfine60 fine60_src FINE60 1k
Cw_fine60 FINE60 0 {0.15f*cap_scale}
Vfine61 fine61_src 0 {vdd*min(max(fine-61,0),1)}
Rfine61 fine61_src FINE61 1k
Cw_fine61 FINE61 0 {0.15f*cap_scale}
Vfine62 fine62_src 0 {vdd*min(max(fine-62,0),1)}
Rfine62 fine62_src FINE62 1k
Cw_fine62 FINE62 0 {0.15f*cap_scale}

* Block under test
Xdco vdd_dco 0 DCO_EN
+ BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31
+ FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47
+ FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62
+ DCO_O DCO_C DCO_T DCO_R dco

* Counter, TDC and retimer inputs
Nload_c_p load_c DCO_C vdd_load vdd_load pmos_lvt l=20n nfin=4 delvtrand=0
Nload_c_n load_c DCO_C 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Cw_c DCO_C 0 {0.15f*cap_scale}
Cload_c load_c 0 {1f*cap_scale}
Nload_t_p load_t DCO_T vdd_load vdd_load pmos_lvt l=20n nfin=4 delvtrand=0
Nload_t_n load_t DCO_T 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Cw_t DCO_T 0 {0.15f*cap_scale}
Cload_t load_t 0 {1f*cap_scale}
Nload_r_p load_r DCO_R vdd_load vdd_load pmos_lvt l=20n nfin=4 delvtrand=0
Nload_r_n load_r DCO_R 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Cw_r DCO_R 0 {0.15f*cap_scale}
Cload_r load_r 0 {1f*cap_scale}

* Output buffer stand-in into the clock spine
Nspine_p1 spine1 DCO_O vdd_load vdd_load pmos_lvt l=20n nfin=2 delvtrand=0
Nspine_n1 spine1 DCO_O 0 0 nmos_lvt l=20n nfin=2 delvtrand=0
Nspine_p2 spine2 spine1 vdd_load vdd_load pmos_lvt l=20n nfin=8 delvtrand=0
Nspine_n2 spine2 spine1 0 0 nmos_lvt l=20n nfin=8 delvtrand=0
Nspine_p3 spine3 spine2 vdd_load vdd_load pmos_lvt l=20n nfin=32 delvtrand=0
Nspine_n3 spine3 spine2 0 0 nmos_lvt l=20n nfin=32 delvtrand=0
Cw_o DCO_O 0 {0.15f*cap_scale}
Cw_spine1 spine1 0 {0.15f*cap_scale}
Cw_spine2 spine2 0 {0.15f*cap_scale}
Cspine spine3 0 {60f*cap_scale}

.options method=trap
.save v(xdco.ring3) v(dco_t) v(dco_en) v(vdd_dco) i(vdco)

.control
set noaskquit

* Job counts and result vectors
let bands = 128
let fines = 64
let band_jobs = 2*bands
let fine_jobs = band_jobs + fines
let jobs = fine_jobs + 1
let f_off = vector(bands)*0
let f_on = vector(bands)*0
let stop_off = vector(bands)*0
let end_off = vector(bands)*0
let stop_on = vector(bands)*0
let end_on = vector(bands)*0
let cycles_off = vector(bands)*0
let cycles_on = vector(bands)*0
let f_fine = vector(fines)*0
let stop_fine = vector(fines)*0
let end_fine = vector(fines)*0
let cycles_fine = vector(fines)*0
let final = vector(4)*0

* Measurement settings
* The step is locked to a fixed share of the expected period. Each edge then falls at nearly the
* same place between time points, which keeps the interpolation error out of neighbouring codes.
* It never exceeds a 40th of the fastest period, because 5 ps steps across the buffer edges at ff
* have stopped ngspice with a timestep too small.
let target = 4.5e9
let enable_time = 100e-12
let points = 70
let cycles = 3
let settle = 1.5
let vhalf = 0
let period_est = 150e-12
let job = 0
let tries = 0
let band_now = 0
let fine_now = 0
let best_band = 0
let best_fine = 0
let best_miss = 0
let t_skip = 0
let t_stop = 0
let t_step = 0
let period = 0
let period_keep = 0
let step_cap = 2e-12

while job < jobs

  * Pick the code for this job
  if job < band_jobs
    let band_now = floor(job/2)
    let fine_now = 63*(job - 2*band_now)
  else
    if job eq band_jobs
      let best_miss = 1e12
      let k = 0
      while k < bands
        let miss = abs((f_on[k] + f_off[k])/2 - target)
        if miss < best_miss
          let best_miss = miss
          let best_band = k
        end
        let k = k + 1
      end
      let period_est = 1/f_off[best_band]
      let points = 100
      let cycles = 4
      let settle = 1.5
      echo "# band nearest 4.5 GHz: $&best_band"
    end
    let band_now = best_band
    let fine_now = job - band_jobs
    if job eq fine_jobs
      let best_miss = 1e12
      let k = 0
      while k < fines
        let miss = abs(f_fine[k] - target)
        if miss < best_miss
          let best_miss = miss
          let best_fine = k
        end
        let k = k + 1
      end
      let fine_now = best_fine
      let period_est = 1/f_fine[best_fine]
      let cycles = 16
      echo "# final run at band $&best_band fine $&best_fine"
    end
  end

  * Time fewer periods below 2.8 GHz, where only fmin and the table need them
  if job < band_jobs
    if period_est > 1/2.8e9
      let cycles = 2
      let settle = 1.2
    else
      let cycles = 3
      let settle = 1.5
    end
  end

  * Run from a parked ring
  alterparam band = $&band_now
  alterparam fine = $&fine_now
  reset
  let t_skip = enable_time + settle*period_est
  let t_stop = 1e-12*ceil((t_skip + (cycles + 0.8)*period_est)/1e-12)
  let t_step = 1e-15*floor(period_est/points/1e-15)
  if t_step > step_cap
    let t_step = step_cap
  end
  tran $&t_step $&t_stop 0 $&t_step uic

  * Rising edges of ring3 after start-up
  * The ring node is timed rather than DCO_T, because its slower edges hold ten times as many
  * points and the crossing interpolation error falls below a tenth of a fine step.
  let n = length(time)
  let t_end = time[n-1]
  let vhalf = v(vdd_dco)[n-1]/2
  let v0 = v(xdco.ring3)[0,n-2]
  let v1 = v(xdco.ring3)[1,n-1]
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let rise = (v0 le vhalf)*(v1 gt vhalf)
  let edge = t0 + (vhalf - v0)/(v1 - v0 + (v1 eq v0))*(t1 - t0)
  let keep = rise*(edge gt t_skip)
  let count = floor(mean(keep)*length(keep) + 0.5)
  let last = vecmax(keep*edge)
  let first = vecmin(keep*edge + (1 - keep)*t_stop)

  * Retry a run that was too short for its edges
  if count < cycles + 1
    if tries eq 0
      let period_keep = period_est
    end
    let tries = tries + 1
    if count > 1
      let period_est = 1.05*(last - first)/(count - 1)
    else
      let period_est = 2*period_est
    end
    echo "# job $&job: $&count edges, retrying with a longer window"
    if tries > 3
      echo "# job $&job: no clean period after $&tries tries"
      let period_est = period_keep
      let job = job + 1
      let tries = 0
    end
  else
    let period = (last - first)/(count - 1)
    let period_est = period
    let tries = 0
    if job eq 0
      let step_cap = 1e-15*floor(period/40/1e-15)
    end
    if job < band_jobs
      if fine_now eq 0
        let f_off[band_now] = 1/period
        let stop_off[band_now] = t_stop
        let end_off[band_now] = t_end
        let cycles_off[band_now] = count - 1
      else
        let f_on[band_now] = 1/period
        let stop_on[band_now] = t_stop
        let end_on[band_now] = t_end
        let cycles_on[band_now] = count - 1
        let f_a = f_off[band_now]/1e9
        let f_b = f_on[band_now]/1e9
        echo "# band $&band_now: $&f_a GHz fine off, $&f_b GHz fine on"
      end
    else
      if job < fine_jobs
        let f_fine[fine_now] = 1/period
        let stop_fine[fine_now] = t_stop
        let end_fine[fine_now] = t_end
        let cycles_fine[fine_now] = count - 1
        let f_a = 1/period/1e9
        echo "# fine $&fine_now: $&f_a GHz"
      else
        let final[0] = band_now
        let final[1] = fine_now
        let final[2] = t_stop
        let final[3] = t_end
        wrdata dco_wave.txt v(dco_en) v(dco_t) i(vdco) v(vdd_dco)
      end
    end
    let job = job + 1
  end
  destroy $curplot
end

* Tables for the post script
set wr_singlescale
set wr_vecnames
set numdgt=12
setplot new
let band = vector(bands)
let f_off_hz = const.f_off
let f_on_hz = const.f_on
let stop_off_s = const.stop_off
let end_off_s = const.end_off
let cycles_off_n = const.cycles_off
let stop_on_s = const.stop_on
let end_on_s = const.end_on
let cycles_on_n = const.cycles_on
setscale band
wrdata dco_bands.txt f_off_hz f_on_hz stop_off_s end_off_s cycles_off_n stop_on_s end_on_s cycles_on_n
setplot new
let fine = vector(fines)
let band_code = fine*0 + const.best_band
let f_hz = const.f_fine
let stop_s = const.stop_fine
let end_s = const.end_fine
let cycles_n = const.cycles_fine
setscale fine
wrdata dco_fine.txt band_code f_hz stop_s end_s cycles_n
setplot new
let item = vector(1)
let band_code = const.final[0]
let fine_code = const.final[1]
let stop_s = const.final[2]
let end_s = const.final[3]
setscale item
wrdata dco_final.txt band_code fine_code stop_s end_s
echo "# tables written"
.endc

.end
