* DCO tuning bench

* Supplies, the DCO on its own so that its current can be read
* Both ramp up from zero and every run starts with uic. The plates of the off capacitors have no
* DC path, so an operating point needs gmin stepping, which took half a second at every code.
Vdco vdd_dco 0 pwl(0 0 50p {vdd})
Vload vdd_load 0 pwl(0 0 50p {vdd})

* Enable edge through an inverter, after the ring has parked
.param park=100p
* The extra corners after the edge are breakpoints. They hold the time step short while the ring
* starts, because a long step there has left ngspice unable to take any further step.
Venable enable_src 0 pwl(0 {vdd} {park-20p} {vdd} {park-5p} 0 {park} 0 {park+5p} 0 {park+10p} 0 {park+15p} 0
+ {park+20p} 0 {park+25p} 0 {park+30p} 0 {park+40p} 0 {park+50p} 0 {park+60p} 0)
Nenable_p DCO_EN enable_src vdd_load vdd_load pmos_lvt l=20n nfin=2 delvtrand=0
Nenable_n DCO_EN enable_src 0 0 nmos_lvt l=20n nfin=2 delvtrand=0
Cw_enable DCO_EN 0 {0.15f*cap_scale}

* Codes through 1 kOhm
* Fine units from fine up to fine_last switch in one by one, hold apart, from t_fine on, each over 20 ps.
.param band=0 fine=0 fine_last=0 t_fine=1 hold=0 full_load=0 full_sweep=0
.csparam sweep_all={full_sweep}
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
Vfine0 fine0_src 0 pwl(0 {vdd*min(max(fine-0,0),1)} {t_fine+max(0-fine,0)*hold} {vdd*min(max(fine-0,0),1)}
+ {t_fine+max(0-fine,0)*hold+20p} {vdd*min(max(fine_last-0,0),1)})
Rfine0 fine0_src FINE0 1k
Cw_fine0 FINE0 0 {0.15f*cap_scale}
Vfine1 fine1_src 0 pwl(0 {vdd*min(max(fine-1,0),1)} {t_fine+max(1-fine,0)*hold} {vdd*min(max(fine-1,0),1)}
+ {t_fine+max(1-fine,0)*hold+20p} {vdd*min(max(fine_last-1,0),1)})
Rfine1 fine1_src FINE1 1k
Cw_fine1 FINE1 0 {0.15f*cap_scale}
Vfine2 fine2_src 0 pwl(0 {vdd*min(max(fine-2,0),1)} {t_fine+max(2-fine,0)*hold} {vdd*min(max(fine-2,0),1)}
+ {t_fine+max(2-fine,0)*hold+20p} {vdd*min(max(fine_last-2,0),1)})
Rfine2 fine2_src FINE2 1k
Cw_fine2 FINE2 0 {0.15f*cap_scale}
Vfine3 fine3_src 0 pwl(0 {vdd*min(max(fine-3,0),1)} {t_fine+max(3-fine,0)*hold} {vdd*min(max(fine-3,0),1)}
+ {t_fine+max(3-fine,0)*hold+20p} {vdd*min(max(fine_last-3,0),1)})
Rfine3 fine3_src FINE3 1k
Cw_fine3 FINE3 0 {0.15f*cap_scale}
Vfine4 fine4_src 0 pwl(0 {vdd*min(max(fine-4,0),1)} {t_fine+max(4-fine,0)*hold} {vdd*min(max(fine-4,0),1)}
+ {t_fine+max(4-fine,0)*hold+20p} {vdd*min(max(fine_last-4,0),1)})
Rfine4 fine4_src FINE4 1k
Cw_fine4 FINE4 0 {0.15f*cap_scale}
Vfine5 fine5_src 0 pwl(0 {vdd*min(max(fine-5,0),1)} {t_fine+max(5-fine,0)*hold} {vdd*min(max(fine-5,0),1)}
+ {t_fine+max(5-fine,0)*hold+20p} {vdd*min(max(fine_last-5,0),1)})
Rfine5 fine5_src FINE5 1k
Cw_fine5 FINE5 0 {0.15f*cap_scale}
Vfine6 fine6_src 0 pwl(0 {vdd*min(max(fine-6,0),1)} {t_fine+max(6-fine,0)*hold} {vdd*min(max(fine-6,0),1)}
+ {t_fine+max(6-fine,0)*hold+20p} {vdd*min(max(fine_last-6,0),1)})
Rfine6 fine6_src FINE6 1k
Cw_fine6 FINE6 0 {0.15f*cap_scale}
Vfine7 fine7_src 0 pwl(0 {vdd*min(max(fine-7,0),1)} {t_fine+max(7-fine,0)*hold} {vdd*min(max(fine-7,0),1)}
+ {t_fine+max(7-fine,0)*hold+20p} {vdd*min(max(fine_last-7,0),1)})
Rfine7 fine7_src FINE7 1k
Cw_fine7 FINE7 0 {0.15f*cap_scale}
Vfine8 fine8_src 0 pwl(0 {vdd*min(max(fine-8,0),1)} {t_fine+max(8-fine,0)*hold} {vdd*min(max(fine-8,0),1)}
+ {t_fine+max(8-fine,0)*hold+20p} {vdd*min(max(fine_last-8,0),1)})
Rfine8 fine8_src FINE8 1k
Cw_fine8 FINE8 0 {0.15f*cap_scale}
Vfine9 fine9_src 0 pwl(0 {vdd*min(max(fine-9,0),1)} {t_fine+max(9-fine,0)*hold} {vdd*min(max(fine-9,0),1)}
+ {t_fine+max(9-fine,0)*hold+20p} {vdd*min(max(fine_last-9,0),1)})
Rfine9 fine9_src FINE9 1k
Cw_fine9 FINE9 0 {0.15f*cap_scale}
Vfine10 fine10_src 0 pwl(0 {vdd*min(max(fine-10,0),1)} {t_fine+max(10-fine,0)*hold} {vdd*min(max(fine-10,0),1)}
+ {t_fine+max(10-fine,0)*hold+20p} {vdd*min(max(fine_last-10,0),1)})
Rfine10 fine10_src FINE10 1k
Cw_fine10 FINE10 0 {0.15f*cap_scale}
Vfine11 fine11_src 0 pwl(0 {vdd*min(max(fine-11,0),1)} {t_fine+max(11-fine,0)*hold} {vdd*min(max(fine-11,0),1)}
+ {t_fine+max(11-fine,0)*hold+20p} {vdd*min(max(fine_last-11,0),1)})
Rfine11 fine11_src FINE11 1k
Cw_fine11 FINE11 0 {0.15f*cap_scale}
Vfine12 fine12_src 0 pwl(0 {vdd*min(max(fine-12,0),1)} {t_fine+max(12-fine,0)*hold} {vdd*min(max(fine-12,0),1)}
+ {t_fine+max(12-fine,0)*hold+20p} {vdd*min(max(fine_last-12,0),1)})
Rfine12 fine12_src FINE12 1k
Cw_fine12 FINE12 0 {0.15f*cap_scale}
Vfine13 fine13_src 0 pwl(0 {vdd*min(max(fine-13,0),1)} {t_fine+max(13-fine,0)*hold} {vdd*min(max(fine-13,0),1)}
+ {t_fine+max(13-fine,0)*hold+20p} {vdd*min(max(fine_last-13,0),1)})
Rfine13 fine13_src FINE13 1k
Cw_fine13 FINE13 0 {0.15f*cap_scale}
Vfine14 fine14_src 0 pwl(0 {vdd*min(max(fine-14,0),1)} {t_fine+max(14-fine,0)*hold} {vdd*min(max(fine-14,0),1)}
+ {t_fine+max(14-fine,0)*hold+20p} {vdd*min(max(fine_last-14,0),1)})
Rfine14 fine14_src FINE14 1k
Cw_fine14 FINE14 0 {0.15f*cap_scale}
Vfine15 fine15_src 0 pwl(0 {vdd*min(max(fine-15,0),1)} {t_fine+max(15-fine,0)*hold} {vdd*min(max(fine-15,0),1)}
+ {t_fine+max(15-fine,0)*hold+20p} {vdd*min(max(fine_last-15,0),1)})
Rfine15 fine15_src FINE15 1k
Cw_fine15 FINE15 0 {0.15f*cap_scale}
Vfine16 fine16_src 0 pwl(0 {vdd*min(max(fine-16,0),1)} {t_fine+max(16-fine,0)*hold} {vdd*min(max(fine-16,0),1)}
+ {t_fine+max(16-fine,0)*hold+20p} {vdd*min(max(fine_last-16,0),1)})
Rfine16 fine16_src FINE16 1k
Cw_fine16 FINE16 0 {0.15f*cap_scale}
Vfine17 fine17_src 0 pwl(0 {vdd*min(max(fine-17,0),1)} {t_fine+max(17-fine,0)*hold} {vdd*min(max(fine-17,0),1)}
+ {t_fine+max(17-fine,0)*hold+20p} {vdd*min(max(fine_last-17,0),1)})
Rfine17 fine17_src FINE17 1k
Cw_fine17 FINE17 0 {0.15f*cap_scale}
Vfine18 fine18_src 0 pwl(0 {vdd*min(max(fine-18,0),1)} {t_fine+max(18-fine,0)*hold} {vdd*min(max(fine-18,0),1)}
+ {t_fine+max(18-fine,0)*hold+20p} {vdd*min(max(fine_last-18,0),1)})
Rfine18 fine18_src FINE18 1k
Cw_fine18 FINE18 0 {0.15f*cap_scale}
Vfine19 fine19_src 0 pwl(0 {vdd*min(max(fine-19,0),1)} {t_fine+max(19-fine,0)*hold} {vdd*min(max(fine-19,0),1)}
+ {t_fine+max(19-fine,0)*hold+20p} {vdd*min(max(fine_last-19,0),1)})
Rfine19 fine19_src FINE19 1k
Cw_fine19 FINE19 0 {0.15f*cap_scale}
Vfine20 fine20_src 0 pwl(0 {vdd*min(max(fine-20,0),1)} {t_fine+max(20-fine,0)*hold} {vdd*min(max(fine-20,0),1)}
+ {t_fine+max(20-fine,0)*hold+20p} {vdd*min(max(fine_last-20,0),1)})
Rfine20 fine20_src FINE20 1k
Cw_fine20 FINE20 0 {0.15f*cap_scale}
Vfine21 fine21_src 0 pwl(0 {vdd*min(max(fine-21,0),1)} {t_fine+max(21-fine,0)*hold} {vdd*min(max(fine-21,0),1)}
+ {t_fine+max(21-fine,0)*hold+20p} {vdd*min(max(fine_last-21,0),1)})
Rfine21 fine21_src FINE21 1k
Cw_fine21 FINE21 0 {0.15f*cap_scale}
Vfine22 fine22_src 0 pwl(0 {vdd*min(max(fine-22,0),1)} {t_fine+max(22-fine,0)*hold} {vdd*min(max(fine-22,0),1)}
+ {t_fine+max(22-fine,0)*hold+20p} {vdd*min(max(fine_last-22,0),1)})
Rfine22 fine22_src FINE22 1k
Cw_fine22 FINE22 0 {0.15f*cap_scale}
Vfine23 fine23_src 0 pwl(0 {vdd*min(max(fine-23,0),1)} {t_fine+max(23-fine,0)*hold} {vdd*min(max(fine-23,0),1)}
+ {t_fine+max(23-fine,0)*hold+20p} {vdd*min(max(fine_last-23,0),1)})
Rfine23 fine23_src FINE23 1k
Cw_fine23 FINE23 0 {0.15f*cap_scale}
Vfine24 fine24_src 0 pwl(0 {vdd*min(max(fine-24,0),1)} {t_fine+max(24-fine,0)*hold} {vdd*min(max(fine-24,0),1)}
+ {t_fine+max(24-fine,0)*hold+20p} {vdd*min(max(fine_last-24,0),1)})
Rfine24 fine24_src FINE24 1k
Cw_fine24 FINE24 0 {0.15f*cap_scale}
Vfine25 fine25_src 0 pwl(0 {vdd*min(max(fine-25,0),1)} {t_fine+max(25-fine,0)*hold} {vdd*min(max(fine-25,0),1)}
+ {t_fine+max(25-fine,0)*hold+20p} {vdd*min(max(fine_last-25,0),1)})
Rfine25 fine25_src FINE25 1k
Cw_fine25 FINE25 0 {0.15f*cap_scale}
Vfine26 fine26_src 0 pwl(0 {vdd*min(max(fine-26,0),1)} {t_fine+max(26-fine,0)*hold} {vdd*min(max(fine-26,0),1)}
+ {t_fine+max(26-fine,0)*hold+20p} {vdd*min(max(fine_last-26,0),1)})
Rfine26 fine26_src FINE26 1k
Cw_fine26 FINE26 0 {0.15f*cap_scale}
Vfine27 fine27_src 0 pwl(0 {vdd*min(max(fine-27,0),1)} {t_fine+max(27-fine,0)*hold} {vdd*min(max(fine-27,0),1)}
+ {t_fine+max(27-fine,0)*hold+20p} {vdd*min(max(fine_last-27,0),1)})
Rfine27 fine27_src FINE27 1k
Cw_fine27 FINE27 0 {0.15f*cap_scale}
Vfine28 fine28_src 0 pwl(0 {vdd*min(max(fine-28,0),1)} {t_fine+max(28-fine,0)*hold} {vdd*min(max(fine-28,0),1)}
+ {t_fine+max(28-fine,0)*hold+20p} {vdd*min(max(fine_last-28,0),1)})
Rfine28 fine28_src FINE28 1k
Cw_fine28 FINE28 0 {0.15f*cap_scale}
Vfine29 fine29_src 0 pwl(0 {vdd*min(max(fine-29,0),1)} {t_fine+max(29-fine,0)*hold} {vdd*min(max(fine-29,0),1)}
+ {t_fine+max(29-fine,0)*hold+20p} {vdd*min(max(fine_last-29,0),1)})
Rfine29 fine29_src FINE29 1k
Cw_fine29 FINE29 0 {0.15f*cap_scale}
Vfine30 fine30_src 0 pwl(0 {vdd*min(max(fine-30,0),1)} {t_fine+max(30-fine,0)*hold} {vdd*min(max(fine-30,0),1)}
+ {t_fine+max(30-fine,0)*hold+20p} {vdd*min(max(fine_last-30,0),1)})
Rfine30 fine30_src FINE30 1k
Cw_fine30 FINE30 0 {0.15f*cap_scale}
Vfine31 fine31_src 0 pwl(0 {vdd*min(max(fine-31,0),1)} {t_fine+max(31-fine,0)*hold} {vdd*min(max(fine-31,0),1)}
+ {t_fine+max(31-fine,0)*hold+20p} {vdd*min(max(fine_last-31,0),1)})
Rfine31 fine31_src FINE31 1k
Cw_fine31 FINE31 0 {0.15f*cap_scale}
Vfine32 fine32_src 0 pwl(0 {vdd*min(max(fine-32,0),1)} {t_fine+max(32-fine,0)*hold} {vdd*min(max(fine-32,0),1)}
+ {t_fine+max(32-fine,0)*hold+20p} {vdd*min(max(fine_last-32,0),1)})
Rfine32 fine32_src FINE32 1k
Cw_fine32 FINE32 0 {0.15f*cap_scale}
Vfine33 fine33_src 0 pwl(0 {vdd*min(max(fine-33,0),1)} {t_fine+max(33-fine,0)*hold} {vdd*min(max(fine-33,0),1)}
+ {t_fine+max(33-fine,0)*hold+20p} {vdd*min(max(fine_last-33,0),1)})
Rfine33 fine33_src FINE33 1k
Cw_fine33 FINE33 0 {0.15f*cap_scale}
Vfine34 fine34_src 0 pwl(0 {vdd*min(max(fine-34,0),1)} {t_fine+max(34-fine,0)*hold} {vdd*min(max(fine-34,0),1)}
+ {t_fine+max(34-fine,0)*hold+20p} {vdd*min(max(fine_last-34,0),1)})
Rfine34 fine34_src FINE34 1k
Cw_fine34 FINE34 0 {0.15f*cap_scale}
Vfine35 fine35_src 0 pwl(0 {vdd*min(max(fine-35,0),1)} {t_fine+max(35-fine,0)*hold} {vdd*min(max(fine-35,0),1)}
+ {t_fine+max(35-fine,0)*hold+20p} {vdd*min(max(fine_last-35,0),1)})
Rfine35 fine35_src FINE35 1k
Cw_fine35 FINE35 0 {0.15f*cap_scale}
Vfine36 fine36_src 0 pwl(0 {vdd*min(max(fine-36,0),1)} {t_fine+max(36-fine,0)*hold} {vdd*min(max(fine-36,0),1)}
+ {t_fine+max(36-fine,0)*hold+20p} {vdd*min(max(fine_last-36,0),1)})
Rfine36 fine36_src FINE36 1k
Cw_fine36 FINE36 0 {0.15f*cap_scale}
Vfine37 fine37_src 0 pwl(0 {vdd*min(max(fine-37,0),1)} {t_fine+max(37-fine,0)*hold} {vdd*min(max(fine-37,0),1)}
+ {t_fine+max(37-fine,0)*hold+20p} {vdd*min(max(fine_last-37,0),1)})
Rfine37 fine37_src FINE37 1k
Cw_fine37 FINE37 0 {0.15f*cap_scale}
Vfine38 fine38_src 0 pwl(0 {vdd*min(max(fine-38,0),1)} {t_fine+max(38-fine,0)*hold} {vdd*min(max(fine-38,0),1)}
+ {t_fine+max(38-fine,0)*hold+20p} {vdd*min(max(fine_last-38,0),1)})
Rfine38 fine38_src FINE38 1k
Cw_fine38 FINE38 0 {0.15f*cap_scale}
Vfine39 fine39_src 0 pwl(0 {vdd*min(max(fine-39,0),1)} {t_fine+max(39-fine,0)*hold} {vdd*min(max(fine-39,0),1)}
+ {t_fine+max(39-fine,0)*hold+20p} {vdd*min(max(fine_last-39,0),1)})
Rfine39 fine39_src FINE39 1k
Cw_fine39 FINE39 0 {0.15f*cap_scale}
Vfine40 fine40_src 0 pwl(0 {vdd*min(max(fine-40,0),1)} {t_fine+max(40-fine,0)*hold} {vdd*min(max(fine-40,0),1)}
+ {t_fine+max(40-fine,0)*hold+20p} {vdd*min(max(fine_last-40,0),1)})
Rfine40 fine40_src FINE40 1k
Cw_fine40 FINE40 0 {0.15f*cap_scale}
Vfine41 fine41_src 0 pwl(0 {vdd*min(max(fine-41,0),1)} {t_fine+max(41-fine,0)*hold} {vdd*min(max(fine-41,0),1)}
+ {t_fine+max(41-fine,0)*hold+20p} {vdd*min(max(fine_last-41,0),1)})
Rfine41 fine41_src FINE41 1k
Cw_fine41 FINE41 0 {0.15f*cap_scale}
Vfine42 fine42_src 0 pwl(0 {vdd*min(max(fine-42,0),1)} {t_fine+max(42-fine,0)*hold} {vdd*min(max(fine-42,0),1)}
+ {t_fine+max(42-fine,0)*hold+20p} {vdd*min(max(fine_last-42,0),1)})
Rfine42 fine42_src FINE42 1k
Cw_fine42 FINE42 0 {0.15f*cap_scale}
Vfine43 fine43_src 0 pwl(0 {vdd*min(max(fine-43,0),1)} {t_fine+max(43-fine,0)*hold} {vdd*min(max(fine-43,0),1)}
+ {t_fine+max(43-fine,0)*hold+20p} {vdd*min(max(fine_last-43,0),1)})
Rfine43 fine43_src FINE43 1k
Cw_fine43 FINE43 0 {0.15f*cap_scale}
Vfine44 fine44_src 0 pwl(0 {vdd*min(max(fine-44,0),1)} {t_fine+max(44-fine,0)*hold} {vdd*min(max(fine-44,0),1)}
+ {t_fine+max(44-fine,0)*hold+20p} {vdd*min(max(fine_last-44,0),1)})
Rfine44 fine44_src FINE44 1k
Cw_fine44 FINE44 0 {0.15f*cap_scale}
Vfine45 fine45_src 0 pwl(0 {vdd*min(max(fine-45,0),1)} {t_fine+max(45-fine,0)*hold} {vdd*min(max(fine-45,0),1)}
+ {t_fine+max(45-fine,0)*hold+20p} {vdd*min(max(fine_last-45,0),1)})
Rfine45 fine45_src FINE45 1k
Cw_fine45 FINE45 0 {0.15f*cap_scale}
Vfine46 fine46_src 0 pwl(0 {vdd*min(max(fine-46,0),1)} {t_fine+max(46-fine,0)*hold} {vdd*min(max(fine-46,0),1)}
+ {t_fine+max(46-fine,0)*hold+20p} {vdd*min(max(fine_last-46,0),1)})
Rfine46 fine46_src FINE46 1k
Cw_fine46 FINE46 0 {0.15f*cap_scale}
Vfine47 fine47_src 0 pwl(0 {vdd*min(max(fine-47,0),1)} {t_fine+max(47-fine,0)*hold} {vdd*min(max(fine-47,0),1)}
+ {t_fine+max(47-fine,0)*hold+20p} {vdd*min(max(fine_last-47,0),1)})
Rfine47 fine47_src FINE47 1k
Cw_fine47 FINE47 0 {0.15f*cap_scale}
Vfine48 fine48_src 0 pwl(0 {vdd*min(max(fine-48,0),1)} {t_fine+max(48-fine,0)*hold} {vdd*min(max(fine-48,0),1)}
+ {t_fine+max(48-fine,0)*hold+20p} {vdd*min(max(fine_last-48,0),1)})
Rfine48 fine48_src FINE48 1k
Cw_fine48 FINE48 0 {0.15f*cap_scale}
Vfine49 fine49_src 0 pwl(0 {vdd*min(max(fine-49,0),1)} {t_fine+max(49-fine,0)*hold} {vdd*min(max(fine-49,0),1)}
+ {t_fine+max(49-fine,0)*hold+20p} {vdd*min(max(fine_last-49,0),1)})
Rfine49 fine49_src FINE49 1k
Cw_fine49 FINE49 0 {0.15f*cap_scale}
Vfine50 fine50_src 0 pwl(0 {vdd*min(max(fine-50,0),1)} {t_fine+max(50-fine,0)*hold} {vdd*min(max(fine-50,0),1)}
+ {t_fine+max(50-fine,0)*hold+20p} {vdd*min(max(fine_last-50,0),1)})
Rfine50 fine50_src FINE50 1k
Cw_fine50 FINE50 0 {0.15f*cap_scale}
Vfine51 fine51_src 0 pwl(0 {vdd*min(max(fine-51,0),1)} {t_fine+max(51-fine,0)*hold} {vdd*min(max(fine-51,0),1)}
+ {t_fine+max(51-fine,0)*hold+20p} {vdd*min(max(fine_last-51,0),1)})
Rfine51 fine51_src FINE51 1k
Cw_fine51 FINE51 0 {0.15f*cap_scale}
Vfine52 fine52_src 0 pwl(0 {vdd*min(max(fine-52,0),1)} {t_fine+max(52-fine,0)*hold} {vdd*min(max(fine-52,0),1)}
+ {t_fine+max(52-fine,0)*hold+20p} {vdd*min(max(fine_last-52,0),1)})
Rfine52 fine52_src FINE52 1k
Cw_fine52 FINE52 0 {0.15f*cap_scale}
Vfine53 fine53_src 0 pwl(0 {vdd*min(max(fine-53,0),1)} {t_fine+max(53-fine,0)*hold} {vdd*min(max(fine-53,0),1)}
+ {t_fine+max(53-fine,0)*hold+20p} {vdd*min(max(fine_last-53,0),1)})
Rfine53 fine53_src FINE53 1k
Cw_fine53 FINE53 0 {0.15f*cap_scale}
Vfine54 fine54_src 0 pwl(0 {vdd*min(max(fine-54,0),1)} {t_fine+max(54-fine,0)*hold} {vdd*min(max(fine-54,0),1)}
+ {t_fine+max(54-fine,0)*hold+20p} {vdd*min(max(fine_last-54,0),1)})
Rfine54 fine54_src FINE54 1k
Cw_fine54 FINE54 0 {0.15f*cap_scale}
Vfine55 fine55_src 0 pwl(0 {vdd*min(max(fine-55,0),1)} {t_fine+max(55-fine,0)*hold} {vdd*min(max(fine-55,0),1)}
+ {t_fine+max(55-fine,0)*hold+20p} {vdd*min(max(fine_last-55,0),1)})
Rfine55 fine55_src FINE55 1k
Cw_fine55 FINE55 0 {0.15f*cap_scale}
Vfine56 fine56_src 0 pwl(0 {vdd*min(max(fine-56,0),1)} {t_fine+max(56-fine,0)*hold} {vdd*min(max(fine-56,0),1)}
+ {t_fine+max(56-fine,0)*hold+20p} {vdd*min(max(fine_last-56,0),1)})
Rfine56 fine56_src FINE56 1k
Cw_fine56 FINE56 0 {0.15f*cap_scale}
Vfine57 fine57_src 0 pwl(0 {vdd*min(max(fine-57,0),1)} {t_fine+max(57-fine,0)*hold} {vdd*min(max(fine-57,0),1)}
+ {t_fine+max(57-fine,0)*hold+20p} {vdd*min(max(fine_last-57,0),1)})
Rfine57 fine57_src FINE57 1k
Cw_fine57 FINE57 0 {0.15f*cap_scale}
Vfine58 fine58_src 0 pwl(0 {vdd*min(max(fine-58,0),1)} {t_fine+max(58-fine,0)*hold} {vdd*min(max(fine-58,0),1)}
+ {t_fine+max(58-fine,0)*hold+20p} {vdd*min(max(fine_last-58,0),1)})
Rfine58 fine58_src FINE58 1k
Cw_fine58 FINE58 0 {0.15f*cap_scale}
Vfine59 fine59_src 0 pwl(0 {vdd*min(max(fine-59,0),1)} {t_fine+max(59-fine,0)*hold} {vdd*min(max(fine-59,0),1)}
+ {t_fine+max(59-fine,0)*hold+20p} {vdd*min(max(fine_last-59,0),1)})
Rfine59 fine59_src FINE59 1k
Cw_fine59 FINE59 0 {0.15f*cap_scale}
Vfine60 fine60_src 0 pwl(0 {vdd*min(max(fine-60,0),1)} {t_fine+max(60-fine,0)*hold} {vdd*min(max(fine-60,0),1)}
+ {t_fine+max(60-fine,0)*hold+20p} {vdd*min(max(fine_last-60,0),1)})
Rfine60 fine60_src FINE60 1k
Cw_fine60 FINE60 0 {0.15f*cap_scale}
Vfine61 fine61_src 0 pwl(0 {vdd*min(max(fine-61,0),1)} {t_fine+max(61-fine,0)*hold} {vdd*min(max(fine-61,0),1)}
+ {t_fine+max(61-fine,0)*hold+20p} {vdd*min(max(fine_last-61,0),1)})
Rfine61 fine61_src FINE61 1k
Cw_fine61 FINE61 0 {0.15f*cap_scale}
Vfine62 fine62_src 0 pwl(0 {vdd*min(max(fine-62,0),1)} {t_fine+max(62-fine,0)*hold} {vdd*min(max(fine-62,0),1)}
+ {t_fine+max(62-fine,0)*hold+20p} {vdd*min(max(fine_last-62,0),1)})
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

* Wire loads of the four outputs
Cw_o DCO_O 0 {0.15f*cap_scale}
Cw_c DCO_C 0 {0.15f*cap_scale}
Cw_t DCO_T 0 {0.15f*cap_scale}
Cw_r DCO_R 0 {0.15f*cap_scale}

.if (full_load == 1)

* Output buffer, counter, TDC and retimer, for the duty cycle runs
Xoutbuf vdd_load 0 DCO_O CLK_OUT outbuf
Cspine CLK_OUT 0 {60f*cap_scale}
* FREF_R and FREF_T are tied low by inverters on the supply, so the retimer holds CKR and the
* comparators stay in precharge while the delay line, the counter and the clock inputs run.
Ntie_r_p FREF_R vdd_load vdd_load vdd_load pmos_lvt l=20n nfin=1 delvtrand=0
Ntie_r_n FREF_R vdd_load 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Ntie_t_p FREF_T vdd_load vdd_load vdd_load pmos_lvt l=20n nfin=1 delvtrand=0
Ntie_t_n FREF_T vdd_load 0 0 nmos_lvt l=20n nfin=1 delvtrand=0
Cw_fref_r FREF_R 0 {0.15f*cap_scale}
Cw_fref_t FREF_T 0 {0.15f*cap_scale}
Cw_ckr CKR 0 {0.15f*cap_scale}
Xretimer vdd_load 0 FREF_R DCO_R CKR retimer
Xcounter vdd_load 0 DCO_C CKR CNT_Q0 CNT_Q1 CNT_Q2 CNT_Q3 CNT_Q4 counter
Xtdc vdd_load 0 DCO_T FREF_T
+ TDC_Q0 TDC_Q1 TDC_Q2 TDC_Q3 TDC_Q4 TDC_Q5 TDC_Q6 TDC_Q7 TDC_Q8 TDC_Q9 TDC_Q10 TDC_Q11
+ TDC_Q12 TDC_Q13 TDC_Q14 TDC_Q15 TDC_Q16 TDC_Q17 TDC_Q18 TDC_Q19 TDC_Q20 TDC_Q21 TDC_Q22 TDC_Q23
+ TDC_Q24 TDC_Q25 TDC_Q26 TDC_Q27 TDC_Q28 TDC_Q29 TDC_Q30 TDC_Q31 TDC_Q32 TDC_Q33 TDC_Q34 TDC_Q35
+ TDC_Q36 TDC_Q37 TDC_Q38 TDC_Q39 TDC_Q40 TDC_Q41 TDC_Q42 TDC_Q43 TDC_Q44 TDC_Q45 TDC_Q46 TDC_Q47
+ tdc

.else

* Stand-ins for the cells in the frequency runs
* These are the loads with which every band at all six corner and temperature points ran without
* a stall. With the output buffer cell and its 60 fF spine, or with single gates on the outputs,
* runs at tt and 0 C stopped with a timestep too small. The ring runs at the same frequency with the
* cells themselves, which the duty run at the FCW 18 band checks against the fine sweep.
Nload_c_p load_c DCO_C vdd_load vdd_load pmos_lvt l=20n nfin=4 delvtrand=0
Nload_c_n load_c DCO_C 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Cload_c load_c 0 {1f*cap_scale}
Nload_t_p load_t DCO_T vdd_load vdd_load pmos_lvt l=20n nfin=4 delvtrand=0
Nload_t_n load_t DCO_T 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Cload_t load_t 0 {1f*cap_scale}
Nload_r_p load_r DCO_R vdd_load vdd_load pmos_lvt l=20n nfin=4 delvtrand=0
Nload_r_n load_r DCO_R 0 0 nmos_lvt l=20n nfin=4 delvtrand=0
Cload_r load_r 0 {1f*cap_scale}
Nspine_p1 spine1 DCO_O vdd_load vdd_load pmos_lvt l=20n nfin=2 delvtrand=0
Nspine_n1 spine1 DCO_O 0 0 nmos_lvt l=20n nfin=2 delvtrand=0
Nspine_p2 spine2 spine1 vdd_load vdd_load pmos_lvt l=20n nfin=8 delvtrand=0
Nspine_n2 spine2 spine1 0 0 nmos_lvt l=20n nfin=8 delvtrand=0
Nspine_p3 spine3 spine2 vdd_load vdd_load pmos_lvt l=20n nfin=32 delvtrand=0
Nspine_n3 spine3 spine2 0 0 nmos_lvt l=20n nfin=32 delvtrand=0
Cw_spine1 spine1 0 {0.15f*cap_scale}
Cw_spine2 spine2 0 {0.15f*cap_scale}
Cspine_stand_in spine3 0 {60f*cap_scale}

.endif

.options method=trap
.save v(xdco.ring1) v(xdco.ring2) v(xdco.ring3) v(xdco.ring4) v(xdco.ring5) v(dco_t) v(dco_en) v(vdd_dco)
+ i(vdco)

.control
set noaskquit

* Result tables
* Phases: 0 every code off, 1 every code on, 2 search for a band wholly above 4.5 GHz, 3 band walk
* down to the first band wholly below 3.0 GHz, 4 fine staircase at the band nearest 4.5 GHz after a
* long park, 5 and 6 duty cycle into the output buffer, counter, TDC and retimer at the FCW 18 and
* 12 bands.
* The staircase starts 10 ns after the enable edge, because at 100 C the ring speeds up by about
* 0.2 % over the first 7 ns after a start, which read as fine steps 1 MHz short.
let full = sweep_all
let bands = 128
let fines = 64
let f_off = vector(bands)*0
let f_on = vector(bands)*0
let measured = vector(bands)*0
let stop_band = vector(bands)*0
let end_band = vector(bands)*0
let cycles_off = vector(bands)*0
let cycles_on = vector(bands)*0
let f_fine = vector(fines)*0
let cycles_fine = vector(fines)*0
let window_start = vector(fines)*0
let window_end = vector(fines)*0
let chunk_fine = vector(fines)*0
let stop_fine = vector(fines)*0
let end_fine = vector(fines)*0
let run_band = vector(5)*0
let run_fine = vector(5)*0
let run_park = vector(5)*0
let run_load = vector(5)*0
let run_stop = vector(5)*0
let run_end = vector(5)*0
let run_f = vector(5)*0
let run_cycles = vector(5)*0
let win_from = vector(fines)*0
let win_to = vector(fines)*0
let win_span = vector(fines)*0
let win_cycles = vector(fines)*0

* Measurement settings
* The step is locked to a fixed share of the expected period. Each edge then falls at nearly the
* same place between time points, which keeps the interpolation error out of neighbouring codes.
* It never exceeds a 40th of the fastest period, because 5 ps steps across the buffer edges at ff
* have stopped ngspice with a timestep too small.
* Every run but the duty runs pools the whole periods of both edges of all five ring nodes, ten
* periods for each period of run time. A window of 1.25 periods then times a band about as closely
* as two to three periods of one node, and a fine code is held for 2.6 periods. The fine bank
* settles within 0.4 periods of its switch edge.
* At 100 C the ring still speeds up by 30 to 60 ppm a period over the first ns after a start, so a
* short band run reads up to 150 ppm slower than a long one. Every band below one that ran faster
* than 4.5 GHz with the fine bank out gets the long run (fine bank out from 1.2 to 4.4 periods, in
* from 5.4 to 9.0), so the bands that can lie nearest 4.5 GHz and their neighbours are timed as
* before. At ff and 100 C the two bands nearest 4.5 GHz differed in distance by only 0.53 MHz in
* the CI run of 473f492.
let target = 4.5e9
let low_end = 3.0e9
let park_short = 100e-12
let park_long = 20e-9
let phase = 0
let stopped = 0
let k = 0
let tries = 0
let band_now = 0
let fine_now = 0
let fine_last = 0
let load_now = 0
let park_now = 0
let switch_time = 1
let hold_now = 0
let best_band = 0
let best_fine = 0
let low_band = 0
let best_miss = 0
let points = 70
let cycles = 2
let settle = 1.2
let period_est = 210e-12
let period_keep = 0
let t_skip = 0
let t_stop = 0
let t_step = 0
let t_end = 0
let period = 0
let step_cap = 2e-12
let slot = 0
let short = 0
let chunk = 0
let chunk_codes = 64
let stair_settle = 10e-9
let period_hold = 0
let stair_hold = 0
let lead = 0.5
let span = 1.25
let gap = 0.4
let stair_span = 2.2
let walk_least = 2
let stair_least = 5
let windows = 0
let long_run = 0

while phase < 7

  * Pick the code, load and park time of this run
  let points = 70
  let cycles = 2
  let settle = 1.2
  let load_now = 0
  let park_now = park_short
  let switch_time = 1
  let hold_now = 0
  let windows = 0
  if phase eq 0
    let band_now = 0
    let fine_now = 0
    let fine_last = 0
    let windows = 1
  end
  if phase eq 1
    let band_now = bands - 1
    let fine_now = fines - 1
    let fine_last = fines - 1
    let windows = 1
  end
  if phase eq 2
    let band_now = k
    let fine_now = fines - 1
    let fine_last = fines - 1
    let windows = 1
  end
  if phase eq 3
    let band_now = k
    let fine_now = 0
    let fine_last = fines - 1
    let switch_time = park_now + (lead + span)*period_est
    let windows = 2

    * Long run below a band faster than 4.5 GHz with the fine bank out
    let long_run = 0
    if (k > 0) and (full eq 0)
      if (measured[k - 1] > 0) and (f_off[k - 1] > target)
        let long_run = 1
      end
    end
    if long_run > 0
      let switch_time = park_now + (settle + cycles + 1.2)*period_est
    end
  end
  if phase eq 4
    let band_now = best_band
    let fine_now = chunk*chunk_codes
    let fine_last = fine_now + chunk_codes - 1
    let points = 50
    let settle = gap
    if chunk eq 0
      let park_now = park_long
      let stair_hold = 1e-15*floor((gap + stair_span)*period_est/1e-15)
      let period_hold = period_est
    end
    let hold_now = stair_hold
    let switch_time = park_now + stair_settle
    let windows = chunk_codes
  end
  if phase eq 5
    let band_now = best_band
    let fine_now = best_fine
    let fine_last = best_fine
    let settle = 1
    let load_now = 1
  end
  if phase eq 6
    let band_now = low_band
    let fine_now = 32
    let fine_last = 32
    let settle = 1
    let load_now = 1
  end

  * Run from a parked ring
  alterparam band = $&band_now
  alterparam fine = $&fine_now
  alterparam fine_last = $&fine_last
  alterparam t_fine = $&switch_time
  alterparam hold = $&hold_now
  alterparam full_load = $&load_now
  alterparam park = $&park_now
  reset
  let t_skip = park_now + settle*period_est
  let t_stop = 1e-12*ceil((t_skip + (cycles + 1.2)*period_est)/1e-12)
  if phase < 3
    let t_skip = park_now + lead*period_est
    let t_stop = 1e-12*ceil((t_skip + 1.05*span*period_est)/1e-12)
  end
  if phase eq 3
    let t_skip = park_now + lead*period_est
    let t_stop = 1e-12*ceil((switch_time + (gap + 1.05*span)*period_est)/1e-12)
    if long_run > 0
      let t_skip = park_now + settle*period_est
      let t_stop = 1e-12*ceil((switch_time + (1 + cycles + 1.2)*period_est*1.1)/1e-12)
    end
  end
  if phase eq 4
    let t_stop = 1e-12*ceil((switch_time + (chunk_codes - 1)*hold_now)/1e-12)
  end
  let t_step = 1e-15*floor(period_est/points/1e-15)
  if t_step > step_cap
    let t_step = step_cap
  end
  tran $&t_step $&t_stop 0 $&t_step uic

  * Rising edges of ring3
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

  * Time the edges in the first window
  let window_first = t_skip
  let window_last = t_stop
  let keep = rise*(edge gt window_first)*(edge lt window_last)
  let count = floor(mean(keep)*length(keep) + 0.5)
  let last = vecmax(keep*edge)
  let first = vecmin(keep*edge + (1 - keep)*t_stop)
  let short = count lt (cycles + 1)

  * Windows of the pooled runs
  if phase < 3
    let win_from[0] = t_skip
    let win_to[0] = t_stop
  end
  if phase eq 3
    let win_from[0] = t_skip
    let win_to[0] = switch_time
    let win_from[1] = switch_time + gap*period_est
    if long_run > 0
      let win_from[1] = switch_time + period_est
    end
    let win_to[1] = t_stop
  end
  if phase eq 4
    let j = 0
    while j < chunk_codes
      let win_from[j] = switch_time + (j - 1)*hold_now + gap*period_hold
      let win_to[j] = switch_time + j*hold_now
      let j = j + 1
    end
  end

  * Pool the whole periods of both edges of every ring node in each window
  if windows > 0
    foreach node 1 2 3 4 5
      let v0 = v(xdco.ring$node)[0,n-2]
      let v1 = v(xdco.ring$node)[1,n-1]
      let edge$node = t0 + (vhalf - v0)/(v1 - v0 + (v1 eq v0))*(t1 - t0)
      let rise$node = (v0 le vhalf)*(v1 gt vhalf)
      let fall$node = (v0 gt vhalf)*(v1 le vhalf)
    end
    let w = 0
    while w < windows
      let a = win_from[w]
      let b = win_to[w]
      let span_w = 0
      let cycles_w = 0
      foreach node 1 2 3 4 5
        foreach way rise fall
          let keep = $way$node*(edge$node gt a)*(edge$node lt b)
          let count = floor(mean(keep)*length(keep) + 0.5)
          if count > 1
            let span_w = span_w + vecmax(keep*edge$node) - vecmin(keep*edge$node + (1 - keep)*t_stop)
            let cycles_w = cycles_w + count - 1
          end
        end
      end
      let win_span[w] = span_w
      let win_cycles[w] = cycles_w
      let w = w + 1
    end
    let short = 0
    let least = walk_least
    if phase eq 4
      let least = stair_least
    end
    let w = 0
    while w < windows
      if win_cycles[w] < least
        let short = 1
      end
      let w = w + 1
    end
    let count = win_cycles[0] + 1
    let first = 0
    let last = win_span[0]
  end

  * Stop the bench on a run that ended early
  if t_end < t_stop*(1 - 1e-9)
    echo "# phase $&phase band $&band_now fine $&fine_now: run stopped at $&t_end s with a step of $&t_step s"
    let stopped = 1
    let phase = 7
  end

  * Retry a run that was too short for its edges
  if (stopped eq 0) and (short > 0)
    if tries eq 0
      let period_keep = period_est
    end
    let tries = tries + 1
    if count > 1
      let period_est = 1.2*(last - first)/(count - 1)
    else
      let period_est = 2*period_est
    end
    echo "# phase $&phase band $&band_now fine $&fine_now: $&count edges, retrying with a longer window"
    if (tries > 3) or (phase eq 4)
      echo "# phase $&phase band $&band_now fine $&fine_now: no clean period"
      let stopped = 1
      let phase = 7
    end
  end

  * Keep the periods and move to the next run
  if (stopped eq 0) and (short eq 0)
    let period = (last - first)/(count - 1)
    let period_est = period
    let tries = 0
    let f_now = 1/period
    let f_ghz = f_now/1e9

    if phase > 4
      let slot = phase - 2
      let run_band[slot] = band_now
      let run_fine[slot] = fine_now
      let run_park[slot] = park_now
      let run_load[slot] = load_now
      let run_stop[slot] = t_stop
      let run_end[slot] = t_end
      let run_f[slot] = f_now
      let run_cycles[slot] = count - 1
      echo "# duty run at band $&band_now fine $&fine_now: $&f_ghz GHz"
    end

    if phase eq 6
      wrdata dco_duty12.txt v(dco_en) v(dco_t) i(vdco) v(vdd_dco)
      let phase = 7
    end

    if phase eq 5
      wrdata dco_duty18.txt v(dco_en) v(dco_t) i(vdco) v(vdd_dco)
      let period_est = 1/f_off[low_band]
      let phase = 6
    end

    if phase eq 4
      * Keep every step of this part of the staircase
      let j = 0
      while j < chunk_codes
        let code = fine_now + j
        let window_start[code] = win_from[j]
        let window_end[code] = win_to[j]
        let cycles_fine[code] = win_cycles[j]
        let chunk_fine[code] = chunk
        let stop_fine[code] = t_stop
        let end_fine[code] = t_end
        let f_fine[code] = win_cycles[j]/win_span[j]
        let j = j + 1
      end
      wrdata dco_wave0.txt v(dco_en) v(dco_t) v(xdco.ring1) v(xdco.ring2) v(xdco.ring3) v(xdco.ring4) v(xdco.ring5) i(vdco) v(vdd_dco)
      if chunk eq 0
        let slot = 2
        let run_band[slot] = band_now
        let run_fine[slot] = fine_now
        let run_park[slot] = park_now
        let run_load[slot] = load_now
        let run_stop[slot] = t_stop
        let run_end[slot] = t_end
        let run_f[slot] = f_fine[0]
        let run_cycles[slot] = cycles_fine[0]
      end
      let chunk = chunk + 1
    end

    if (phase eq 4) and (chunk eq fines/chunk_codes)
      let best_miss = 1e12
      let j = 0
      while j < fines
        let miss = abs(f_fine[j] - target)
        if miss < best_miss
          let best_miss = miss
          let best_fine = j
        end
        let j = j + 1
      end
      let f_a = f_fine[0]/1e9
      let f_b = f_fine[fines - 1]/1e9
      echo "# fine staircase at band $&best_band after a long park: $&f_a to $&f_b GHz, fine $&best_fine nearest 4.5 GHz"
      let period_est = 1/f_fine[best_fine]
      let phase = 5
    end

    if phase eq 3
      let f_off[band_now] = f_now
      let f_on[band_now] = win_cycles[1]/win_span[1]
      let stop_band[band_now] = t_stop
      let end_band[band_now] = t_end
      let cycles_off[band_now] = win_cycles[0]
      let cycles_on[band_now] = win_cycles[1]
      let measured[band_now] = 1
      let f_b = f_on[band_now]/1e9
      echo "# band $&band_now: $&f_ghz GHz fine off, $&f_b GHz fine on"
      if (k eq bands - 1) or ((full eq 0) and (f_now < low_end))
        * Pick the bands nearest 4.5 and 3.0 GHz by their centres
        let best_miss = 1e12
        let low_miss = 1e12
        let j = 0
        while j < bands
          if measured[j] > 0
            let centre = (f_off[j] + f_on[j])/2
            if abs(centre - target) < best_miss
              let best_miss = abs(centre - target)
              let best_band = j
            end
            if abs(centre - low_end) < low_miss
              let low_miss = abs(centre - low_end)
              let low_band = j
            end
          end
          let j = j + 1
        end
        echo "# band nearest 4.5 GHz: $&best_band, nearest 3.0 GHz: $&low_band"
        let period_est = 1/f_off[best_band]
        let phase = 4
      else
        let k = k + 1
      end
    end

    if phase eq 2
      echo "# band $&k: $&f_ghz GHz fine on"
      if (f_now > target) or (k eq 0)
        let phase = 3
      else
        let k = k - 4
        if k < 0
          let k = 0
        end
      end
    end

    if phase eq 1
      let run_band[1] = band_now
      let run_fine[1] = fine_now
      let run_park[1] = park_now
      let run_load[1] = load_now
      let run_stop[1] = t_stop
      let run_end[1] = t_end
      let run_f[1] = f_now
      let run_cycles[1] = count - 1
      echo "# every code on: $&f_ghz GHz"

      * Start the walk a few bands above the code that a period linear in the code puts at 4.5 GHz
      let t_top = 1/run_f[0]
      let t_bottom = 1/run_f[1]
      let k = floor((bands - 1)*(1/target - t_top)/(t_bottom - t_top)) - 2
      if k < 0
        let k = 0
      end
      if k > bands - 1
        let k = bands - 1
      end
      let period_est = 1/target
      let phase = 2
      if full > 0
        let k = 0
        let period_est = t_top
        let phase = 3
      end
    end

    if phase eq 0
      let run_band[0] = band_now
      let run_fine[0] = fine_now
      let run_park[0] = park_now
      let run_load[0] = load_now
      let run_stop[0] = t_stop
      let run_end[0] = t_end
      let run_f[0] = f_now
      let run_cycles[0] = count - 1
      let step_cap = 1e-15*floor(period/40/1e-15)
      echo "# every code off: $&f_ghz GHz"
      let period_est = 5*period
      let phase = 1
    end
  end
  destroy $curplot
end

* Tables for the post script
set wr_singlescale
set wr_vecnames
set numdgt=12
setplot new
let band = vector(bands)
let measured_n = const.measured
let f_off_hz = const.f_off
let f_on_hz = const.f_on
let stop_s = const.stop_band
let end_s = const.end_band
let cycles_off_n = const.cycles_off
let cycles_on_n = const.cycles_on
setscale band
wrdata dco_bands.txt measured_n f_off_hz f_on_hz stop_s end_s cycles_off_n cycles_on_n
setplot new
let fine = vector(fines)
let band_code = fine*0 + const.best_band
let f_hz = const.f_fine
let from_s = const.window_start
let to_s = const.window_end
let cycles_n = const.cycles_fine
let part_n = const.chunk_fine
let stop_s = const.stop_fine
let end_s = const.end_fine
setscale fine
wrdata dco_fine.txt band_code f_hz from_s to_s cycles_n part_n stop_s end_s
setplot new
let run = vector(5)
let band_code = const.run_band
let fine_code = const.run_fine
let park_s = const.run_park
let load_flag = const.run_load
let stop_s = const.run_stop
let end_s = const.run_end
let f_hz = const.run_f
let cycles_n = const.run_cycles
setscale run
wrdata dco_runs.txt band_code fine_code park_s load_flag stop_s end_s f_hz cycles_n
let complete = 1 - const.stopped
let sweep = const.full
echo "complete $&complete sweep $&sweep" > dco_plan.txt
echo "# tables written"
.endc

.end
