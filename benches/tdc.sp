TDC bench

.param cwire=0.15f
.param fref_period=800p fref_delay=300p dco_half=1n dco_delay=300p

* Supplies
Vdd VDD 0 {vdd}
Vtdc VDD_TDC 0 {vdd}

* Reference driver
Vfref fref_in 0 PULSE({vdd} 0 {fref_delay-5p} 10p 10p {fref_period/2-10p} {fref_period})
Nfref_p FREF_T fref_in VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0
Nfref_n FREF_T fref_in 0 0 nmos_lvt l=20n nfin=2 delvtrand=0
Cw_fref_t FREF_T 0 {cwire*cap_scale}

* Oscillator driver
Vdco dco_in 0 PULSE(0 {vdd} {dco_delay-6p} 12p 12p {dco_half-12p} {2*dco_half})
Ndco_p DCO_T dco_in VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0
Ndco_n DCO_T dco_in 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Cw_dco_t DCO_T 0 {cwire*cap_scale}

xdut VDD_TDC 0 DCO_T FREF_T
+ TDC_Q0 TDC_Q1 TDC_Q2 TDC_Q3 TDC_Q4 TDC_Q5 TDC_Q6 TDC_Q7 TDC_Q8 TDC_Q9 TDC_Q10 TDC_Q11
+ TDC_Q12 TDC_Q13 TDC_Q14 TDC_Q15 TDC_Q16 TDC_Q17 TDC_Q18 TDC_Q19 TDC_Q20 TDC_Q21 TDC_Q22 TDC_Q23
+ TDC_Q24 TDC_Q25 TDC_Q26 TDC_Q27 TDC_Q28 TDC_Q29 TDC_Q30 TDC_Q31 TDC_Q32 TDC_Q33 TDC_Q34 TDC_Q35
+ TDC_Q36 TDC_Q37 TDC_Q38 TDC_Q39 TDC_Q40 TDC_Q41 TDC_Q42 TDC_Q43 TDC_Q44 TDC_Q45 TDC_Q46 TDC_Q47
+ tdc cwire={cwire}

* Capture flop inputs
Ncap0p cap0 TDC_Q0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap0n cap0 TDC_Q0 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q0 TDC_Q0 0 {cwire*cap_scale}
Cw_cap0 cap0 0 {cwire*cap_scale}
Ncap1p cap1 TDC_Q1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap1n cap1 TDC_Q1 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q1 TDC_Q1 0 {cwire*cap_scale}
Cw_cap1 cap1 0 {cwire*cap_scale}
Ncap2p cap2 TDC_Q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap2n cap2 TDC_Q2 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q2 TDC_Q2 0 {cwire*cap_scale}
Cw_cap2 cap2 0 {cwire*cap_scale}
Ncap3p cap3 TDC_Q3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap3n cap3 TDC_Q3 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q3 TDC_Q3 0 {cwire*cap_scale}
Cw_cap3 cap3 0 {cwire*cap_scale}
Ncap4p cap4 TDC_Q4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap4n cap4 TDC_Q4 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q4 TDC_Q4 0 {cwire*cap_scale}
Cw_cap4 cap4 0 {cwire*cap_scale}
Ncap5p cap5 TDC_Q5 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap5n cap5 TDC_Q5 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q5 TDC_Q5 0 {cwire*cap_scale}
Cw_cap5 cap5 0 {cwire*cap_scale}
Ncap6p cap6 TDC_Q6 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap6n cap6 TDC_Q6 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q6 TDC_Q6 0 {cwire*cap_scale}
Cw_cap6 cap6 0 {cwire*cap_scale}
Ncap7p cap7 TDC_Q7 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap7n cap7 TDC_Q7 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q7 TDC_Q7 0 {cwire*cap_scale}
Cw_cap7 cap7 0 {cwire*cap_scale}
Ncap8p cap8 TDC_Q8 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap8n cap8 TDC_Q8 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q8 TDC_Q8 0 {cwire*cap_scale}
Cw_cap8 cap8 0 {cwire*cap_scale}
Ncap9p cap9 TDC_Q9 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap9n cap9 TDC_Q9 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q9 TDC_Q9 0 {cwire*cap_scale}
Cw_cap9 cap9 0 {cwire*cap_scale}
Ncap10p cap10 TDC_Q10 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap10n cap10 TDC_Q10 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q10 TDC_Q10 0 {cwire*cap_scale}
Cw_cap10 cap10 0 {cwire*cap_scale}
Ncap11p cap11 TDC_Q11 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap11n cap11 TDC_Q11 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q11 TDC_Q11 0 {cwire*cap_scale}
Cw_cap11 cap11 0 {cwire*cap_scale}
Ncap12p cap12 TDC_Q12 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap12n cap12 TDC_Q12 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q12 TDC_Q12 0 {cwire*cap_scale}
Cw_cap12 cap12 0 {cwire*cap_scale}
Ncap13p cap13 TDC_Q13 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap13n cap13 TDC_Q13 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q13 TDC_Q13 0 {cwire*cap_scale}
Cw_cap13 cap13 0 {cwire*cap_scale}
Ncap14p cap14 TDC_Q14 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap14n cap14 TDC_Q14 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q14 TDC_Q14 0 {cwire*cap_scale}
Cw_cap14 cap14 0 {cwire*cap_scale}
Ncap15p cap15 TDC_Q15 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap15n cap15 TDC_Q15 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q15 TDC_Q15 0 {cwire*cap_scale}
Cw_cap15 cap15 0 {cwire*cap_scale}
Ncap16p cap16 TDC_Q16 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap16n cap16 TDC_Q16 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q16 TDC_Q16 0 {cwire*cap_scale}
Cw_cap16 cap16 0 {cwire*cap_scale}
Ncap17p cap17 TDC_Q17 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap17n cap17 TDC_Q17 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q17 TDC_Q17 0 {cwire*cap_scale}
Cw_cap17 cap17 0 {cwire*cap_scale}
Ncap18p cap18 TDC_Q18 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap18n cap18 TDC_Q18 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q18 TDC_Q18 0 {cwire*cap_scale}
Cw_cap18 cap18 0 {cwire*cap_scale}
Ncap19p cap19 TDC_Q19 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap19n cap19 TDC_Q19 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q19 TDC_Q19 0 {cwire*cap_scale}
Cw_cap19 cap19 0 {cwire*cap_scale}
Ncap20p cap20 TDC_Q20 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap20n cap20 TDC_Q20 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q20 TDC_Q20 0 {cwire*cap_scale}
Cw_cap20 cap20 0 {cwire*cap_scale}
Ncap21p cap21 TDC_Q21 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap21n cap21 TDC_Q21 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q21 TDC_Q21 0 {cwire*cap_scale}
Cw_cap21 cap21 0 {cwire*cap_scale}
Ncap22p cap22 TDC_Q22 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap22n cap22 TDC_Q22 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q22 TDC_Q22 0 {cwire*cap_scale}
Cw_cap22 cap22 0 {cwire*cap_scale}
Ncap23p cap23 TDC_Q23 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap23n cap23 TDC_Q23 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q23 TDC_Q23 0 {cwire*cap_scale}
Cw_cap23 cap23 0 {cwire*cap_scale}
Ncap24p cap24 TDC_Q24 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap24n cap24 TDC_Q24 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q24 TDC_Q24 0 {cwire*cap_scale}
Cw_cap24 cap24 0 {cwire*cap_scale}
Ncap25p cap25 TDC_Q25 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap25n cap25 TDC_Q25 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q25 TDC_Q25 0 {cwire*cap_scale}
Cw_cap25 cap25 0 {cwire*cap_scale}
Ncap26p cap26 TDC_Q26 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap26n cap26 TDC_Q26 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q26 TDC_Q26 0 {cwire*cap_scale}
Cw_cap26 cap26 0 {cwire*cap_scale}
Ncap27p cap27 TDC_Q27 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap27n cap27 TDC_Q27 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q27 TDC_Q27 0 {cwire*cap_scale}
Cw_cap27 cap27 0 {cwire*cap_scale}
Ncap28p cap28 TDC_Q28 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap28n cap28 TDC_Q28 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q28 TDC_Q28 0 {cwire*cap_scale}
Cw_cap28 cap28 0 {cwire*cap_scale}
Ncap29p cap29 TDC_Q29 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap29n cap29 TDC_Q29 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q29 TDC_Q29 0 {cwire*cap_scale}
Cw_cap29 cap29 0 {cwire*cap_scale}
Ncap30p cap30 TDC_Q30 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap30n cap30 TDC_Q30 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q30 TDC_Q30 0 {cwire*cap_scale}
Cw_cap30 cap30 0 {cwire*cap_scale}
Ncap31p cap31 TDC_Q31 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap31n cap31 TDC_Q31 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q31 TDC_Q31 0 {cwire*cap_scale}
Cw_cap31 cap31 0 {cwire*cap_scale}
Ncap32p cap32 TDC_Q32 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap32n cap32 TDC_Q32 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q32 TDC_Q32 0 {cwire*cap_scale}
Cw_cap32 cap32 0 {cwire*cap_scale}
Ncap33p cap33 TDC_Q33 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap33n cap33 TDC_Q33 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q33 TDC_Q33 0 {cwire*cap_scale}
Cw_cap33 cap33 0 {cwire*cap_scale}
Ncap34p cap34 TDC_Q34 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap34n cap34 TDC_Q34 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q34 TDC_Q34 0 {cwire*cap_scale}
Cw_cap34 cap34 0 {cwire*cap_scale}
Ncap35p cap35 TDC_Q35 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap35n cap35 TDC_Q35 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q35 TDC_Q35 0 {cwire*cap_scale}
Cw_cap35 cap35 0 {cwire*cap_scale}
Ncap36p cap36 TDC_Q36 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap36n cap36 TDC_Q36 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q36 TDC_Q36 0 {cwire*cap_scale}
Cw_cap36 cap36 0 {cwire*cap_scale}
Ncap37p cap37 TDC_Q37 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap37n cap37 TDC_Q37 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q37 TDC_Q37 0 {cwire*cap_scale}
Cw_cap37 cap37 0 {cwire*cap_scale}
Ncap38p cap38 TDC_Q38 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap38n cap38 TDC_Q38 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q38 TDC_Q38 0 {cwire*cap_scale}
Cw_cap38 cap38 0 {cwire*cap_scale}
Ncap39p cap39 TDC_Q39 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap39n cap39 TDC_Q39 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q39 TDC_Q39 0 {cwire*cap_scale}
Cw_cap39 cap39 0 {cwire*cap_scale}
Ncap40p cap40 TDC_Q40 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap40n cap40 TDC_Q40 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q40 TDC_Q40 0 {cwire*cap_scale}
Cw_cap40 cap40 0 {cwire*cap_scale}
Ncap41p cap41 TDC_Q41 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap41n cap41 TDC_Q41 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q41 TDC_Q41 0 {cwire*cap_scale}
Cw_cap41 cap41 0 {cwire*cap_scale}
Ncap42p cap42 TDC_Q42 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap42n cap42 TDC_Q42 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q42 TDC_Q42 0 {cwire*cap_scale}
Cw_cap42 cap42 0 {cwire*cap_scale}
Ncap43p cap43 TDC_Q43 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap43n cap43 TDC_Q43 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q43 TDC_Q43 0 {cwire*cap_scale}
Cw_cap43 cap43 0 {cwire*cap_scale}
Ncap44p cap44 TDC_Q44 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap44n cap44 TDC_Q44 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q44 TDC_Q44 0 {cwire*cap_scale}
Cw_cap44 cap44 0 {cwire*cap_scale}
Ncap45p cap45 TDC_Q45 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap45n cap45 TDC_Q45 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q45 TDC_Q45 0 {cwire*cap_scale}
Cw_cap45 cap45 0 {cwire*cap_scale}
Ncap46p cap46 TDC_Q46 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap46n cap46 TDC_Q46 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q46 TDC_Q46 0 {cwire*cap_scale}
Cw_cap46 cap46 0 {cwire*cap_scale}
Ncap47p cap47 TDC_Q47 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0
Ncap47n cap47 TDC_Q47 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_q47 TDC_Q47 0 {cwire*cap_scale}
Cw_cap47 cap47 0 {cwire*cap_scale}

* Go straight to gmin stepping, because the direct operating point never converges on this
* circuit and its failed iterations took two thirds of each operating point
.options noopiter

.control
let samples = 8
let lead = 100e-12

* Time one DCO_T edge down the line
* The span sets the sweep's timing and is taken on the time points of a 2 ps step, so this run
* keeps that step.
alterparam fref_delay = 100n
alterparam dco_delay = 100p
alterparam dco_half = 100n
reset
tran 2p 1.1n
let first = vecmin(time + (v(xdut.tap0) gt v(xdut.mid0)))
let last = vecmin(time + (v(xdut.tap47) gt v(xdut.mid47)))
let span = last - first
let span_end = time[length(time) - 1]
echo "# line span $&span s"

* Leave the sweep out, so that the post script fails, if the edge did not reach tap 47
let timed = 1
if (span < 100e-12) or (last > span_end - 10e-12)
  echo "# the DCO_T edge did not reach tap 47 by $&span_end s"
  let timed = 0
end

* Slide the DCO_T edge across the line, one step a sample
* Single edges are used because 2 ns is nine periods at 4.5 GHz, so comparators that fire on
* the FREF_T fall would read a periodic DCO_T exactly as correct ones do.
* The reference period is just long enough for the last sample's edge to leave the line, and for
* the next edge to reach tap 0 only after the comparators have fired, to save time points. The
* comparators and latches are static between edges, so only the power run needs 250 MHz.
* A largest step of 5 ps made ngspice stop with a time step too small a few ps after a DCO_T edge,
* and one of 3 ps moved the tap delays by 1 to 3 %, so the sweep keeps 2 ps.
let period = 2e-12 * ceil((1.35 * span + 80e-12) / 2e-12)
let margin = span / 8
let slide = (span + 2 * margin) / (samples - 1)
let half = period - slide
let start = lead + margin
let finish = 2e-12 * ceil((lead + (samples - 0.1) * period) / 2e-12)

* Keep the stop time in a variable, because vectors made here are gone after the next reset
set finish = $&finish
set timed = $&timed
alterparam fref_period = $&period
alterparam fref_delay = $&lead
alterparam dco_half = $&half
alterparam dco_delay = $&start
reset
echo "# plan" > tdc_plan.txt
if $timed > 0
tran 2p $finish
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47
  let line$i = v(xdut.tap$i) - v(xdut.mid$i)
end
wrdata tdc_taps.txt line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 line19 line20 line21 line22 line23 line24 line25 line26 line27 line28 line29 line30 line31 line32 line33 line34 line35 line36 line37 line38 line39 line40 line41 line42 line43 line44 line45 line46 line47
wrdata tdc_clock.txt v(dco_t) v(fref_t) v(xdut.clk0) v(xdut.clk1) v(xdut.clk2) v(xdut.clk3) v(xdut.clk4) v(xdut.clk5)
let end = time[length(time) - 1]
let supply = v(vdd)[0]
echo "sweep samples $&samples stop $finish end $&end supply $&supply" >> tdc_plan.txt
linearize v(tdc_q0) v(tdc_q1) v(tdc_q2) v(tdc_q3) v(tdc_q4) v(tdc_q5) v(tdc_q6) v(tdc_q7) v(tdc_q8) v(tdc_q9) v(tdc_q10) v(tdc_q11) v(tdc_q12) v(tdc_q13) v(tdc_q14) v(tdc_q15) v(tdc_q16) v(tdc_q17) v(tdc_q18) v(tdc_q19) v(tdc_q20) v(tdc_q21) v(tdc_q22) v(tdc_q23) v(tdc_q24) v(tdc_q25) v(tdc_q26) v(tdc_q27) v(tdc_q28) v(tdc_q29) v(tdc_q30) v(tdc_q31) v(tdc_q32) v(tdc_q33) v(tdc_q34) v(tdc_q35) v(tdc_q36) v(tdc_q37) v(tdc_q38) v(tdc_q39) v(tdc_q40) v(tdc_q41) v(tdc_q42) v(tdc_q43) v(tdc_q44) v(tdc_q45) v(tdc_q46) v(tdc_q47)
wrdata tdc_codes.txt v(tdc_q0) v(tdc_q1) v(tdc_q2) v(tdc_q3) v(tdc_q4) v(tdc_q5) v(tdc_q6) v(tdc_q7) v(tdc_q8) v(tdc_q9) v(tdc_q10) v(tdc_q11) v(tdc_q12) v(tdc_q13) v(tdc_q14) v(tdc_q15) v(tdc_q16) v(tdc_q17) v(tdc_q18) v(tdc_q19) v(tdc_q20) v(tdc_q21) v(tdc_q22) v(tdc_q23) v(tdc_q24) v(tdc_q25) v(tdc_q26) v(tdc_q27) v(tdc_q28) v(tdc_q29) v(tdc_q30) v(tdc_q31) v(tdc_q32) v(tdc_q33) v(tdc_q34) v(tdc_q35) v(tdc_q36) v(tdc_q37) v(tdc_q38) v(tdc_q39) v(tdc_q40) v(tdc_q41) v(tdc_q42) v(tdc_q43) v(tdc_q44) v(tdc_q45) v(tdc_q46) v(tdc_q47)
end

* Supply power at 4.5 GHz and 250 MHz
* Between reference edges the comparators and latches are static and only the line draws current,
* so the post script adds the energy of one FREF_T rise and one fall, at 250 MHz, to the power of
* the line alone, and one short reference pulse will do. The FREF_T pulse starts 927.8 ps after the
* first DCO_T edge, which leaves the line's third whole period for its power. The latch energy
* depends on the code that FREF_T reads, so the pulse keeps its phase against DCO_T wherever it is
* moved. A 3 ps step moved the power by 1.3 % at most.
alterparam fref_period = 1n
alterparam fref_delay = 1027.778p
alterparam dco_half = 111.111p
alterparam dco_delay = 100p
reset
tran 3p 1.88n
let supply = -i(vtdc)
wrdata tdc_power.txt supply v(fref_t) v(dco_t)
let end = time[length(time) - 1]
echo "power stop 1.88e-9 end $&end" >> tdc_plan.txt
.endc
.end
