* DCO ring with band and fine banks

.subckt dco VDD VSS DCO_EN
+ BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31
+ FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47
+ FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62
+ DCO_O DCO_C DCO_T DCO_R params: cwire=0.15f

* Enable buffer
Nenable_p1 enable_n DCO_EN VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ small load on DCO_EN
Nenable_n1 enable_n DCO_EN VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ small load on DCO_EN
Nenable_p2 enable enable_n VDD VDD pmos_lvt l=20n nfin=8 delvtrand=0 $ turns the 48-fin enable foot on in a few ps
Nenable_n2 enable enable_n VSS VSS nmos_lvt l=20n nfin=8 delvtrand=0 $ turns the 48-fin enable foot on in a few ps
Cw_enable_n enable_n VSS {cwire*cap_scale}
Cw_enable enable VSS {cwire*cap_scale}

* Ring stage 1, NAND with the enable
* A NAND stage is used rather than a gated one because it parks every node at a rail, so the ring
* draws only leakage, and the first enable edge launches a single edge around the loop.
Npstack1 pstack1 VSS VDD VDD pmos_lvt l=20n nfin=48 delvtrand=0 $ rail-gated header, starves the stage lightly
Npin1 ring1 ring5 pstack1 VDD pmos_lvt l=60n nfin=48 delvtrand=0 $ 60n against flicker, 48 fins for 5.2 GHz all off at ss
Npen1 ring1 enable pstack1 VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ only holds ring1 high while parked
Nnin1 ring1 ring5 nstack1 VSS nmos_lvt l=60n nfin=48 delvtrand=0 $ 60n against flicker, 48 fins for 5.2 GHz all off at ss
Nnen1 nstack1 enable VSS VSS nmos_lvt l=20n nfin=48 delvtrand=0 $ enable foot, same as the other stages' feet
Cw_ring1 ring1 VSS {cwire*cap_scale}
Cw_pstack1 pstack1 VSS {cwire*cap_scale}
Cw_nstack1 nstack1 VSS {cwire*cap_scale}

* Ring stage 2
Npstack2 pstack2 VSS VDD VDD pmos_lvt l=20n nfin=48 delvtrand=0 $ rail-gated header, starves the stage lightly
Npin2 ring2 ring1 pstack2 VDD pmos_lvt l=60n nfin=48 delvtrand=0 $ as stage 1
Nnin2 ring2 ring1 nstack2 VSS nmos_lvt l=60n nfin=48 delvtrand=0 $ as stage 1
Nnstack2 nstack2 VDD VSS VSS nmos_lvt l=20n nfin=48 delvtrand=0 $ rail-gated foot, matches the enable foot of stage 1
Cw_ring2 ring2 VSS {cwire*cap_scale}
Cw_pstack2 pstack2 VSS {cwire*cap_scale}
Cw_nstack2 nstack2 VSS {cwire*cap_scale}

* Ring stage 3
Npstack3 pstack3 VSS VDD VDD pmos_lvt l=20n nfin=48 delvtrand=0 $ rail-gated header, starves the stage lightly
Npin3 ring3 ring2 pstack3 VDD pmos_lvt l=60n nfin=48 delvtrand=0 $ as stage 1
Nnin3 ring3 ring2 nstack3 VSS nmos_lvt l=60n nfin=48 delvtrand=0 $ as stage 1
Nnstack3 nstack3 VDD VSS VSS nmos_lvt l=20n nfin=48 delvtrand=0 $ rail-gated foot, matches the enable foot of stage 1
Cw_ring3 ring3 VSS {cwire*cap_scale}
Cw_pstack3 pstack3 VSS {cwire*cap_scale}
Cw_nstack3 nstack3 VSS {cwire*cap_scale}

* Ring stage 4
Npstack4 pstack4 VSS VDD VDD pmos_lvt l=20n nfin=48 delvtrand=0 $ rail-gated header, starves the stage lightly
Npin4 ring4 ring3 pstack4 VDD pmos_lvt l=60n nfin=48 delvtrand=0 $ as stage 1
Nnin4 ring4 ring3 nstack4 VSS nmos_lvt l=60n nfin=48 delvtrand=0 $ as stage 1
Nnstack4 nstack4 VDD VSS VSS nmos_lvt l=20n nfin=48 delvtrand=0 $ rail-gated foot, matches the enable foot of stage 1
Cw_ring4 ring4 VSS {cwire*cap_scale}
Cw_pstack4 pstack4 VSS {cwire*cap_scale}
Cw_nstack4 nstack4 VSS {cwire*cap_scale}

* Ring stage 5
Npstack5 pstack5 VSS VDD VDD pmos_lvt l=20n nfin=48 delvtrand=0 $ rail-gated header, starves the stage lightly
Npin5 ring5 ring4 pstack5 VDD pmos_lvt l=60n nfin=48 delvtrand=0 $ as stage 1
Nnin5 ring5 ring4 nstack5 VSS nmos_lvt l=60n nfin=48 delvtrand=0 $ as stage 1
Nnstack5 nstack5 VDD VSS VSS nmos_lvt l=20n nfin=48 delvtrand=0 $ rail-gated foot, matches the enable foot of stage 1
Cw_ring5 ring5 VSS {cwire*cap_scale}
Cw_pstack5 pstack5 VSS {cwire*cap_scale}
Cw_nstack5 nstack5 VSS {cwire*cap_scale}

* Band bank, bit k on every ring node
* Each capacitor is sized so that its step from off to on is 2^k units of 0.46 fF. The off state
* leaves it in series with the wire and drain load of its plate, which the sizing takes in.
* Switches on ring1, ring3 and ring5, which park high, are pmos to VDD. Those on ring2 and ring4 are
* nmos to VSS. An off plate then parks where it runs. With nmos on every node, the plates on the
* high nodes started a full swing low and took over 40 cycles to recover, moving the frequency 2.7 %.
* A bit switched off while the ring runs is caught in the same way on a smaller scale. Bit 6
* switched off at tt moved the period by 0.1 to 0.3 % over the next 50 cycles.

* Band code inverted for the pmos switches
Nband_p0 band0_n BAND0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Nband_n0 band0_n BAND0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Cw_band0_n band0_n VSS {cwire*cap_scale}
Nband_p1 band1_n BAND1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Nband_n1 band1_n BAND1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Cw_band1_n band1_n VSS {cwire*cap_scale}
Nband_p2 band2_n BAND2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Nband_n2 band2_n BAND2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Cw_band2_n band2_n VSS {cwire*cap_scale}
Nband_p3 band3_n BAND3 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Nband_n3 band3_n BAND3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Cw_band3_n band3_n VSS {cwire*cap_scale}
Nband_p4 band4_n BAND4 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Nband_n4 band4_n BAND4 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Cw_band4_n band4_n VSS {cwire*cap_scale}
Nband_p5 band5_n BAND5 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Nband_n5 band5_n BAND5 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Cw_band5_n band5_n VSS {cwire*cap_scale}
Nband_p6 band6_n BAND6 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Nband_n6 band6_n BAND6 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ static, only holds the switch gates
Cw_band6_n band6_n VSS {cwire*cap_scale}

* Band bit 0
Cband0_1 ring1 bandcap0_1 {0.6008f*cap_scale} $ step of 1 units
Nband0_1 bandcap0_1 band0_n VDD VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap0_1 bandcap0_1 VSS {cwire*cap_scale}
Cband0_2 ring2 bandcap0_2 {0.5937f*cap_scale} $ step of 1 units
Nband0_2 bandcap0_2 BAND0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap0_2 bandcap0_2 VSS {cwire*cap_scale}
Cband0_3 ring3 bandcap0_3 {0.6008f*cap_scale} $ step of 1 units
Nband0_3 bandcap0_3 band0_n VDD VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap0_3 bandcap0_3 VSS {cwire*cap_scale}
Cband0_4 ring4 bandcap0_4 {0.5937f*cap_scale} $ step of 1 units
Nband0_4 bandcap0_4 BAND0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap0_4 bandcap0_4 VSS {cwire*cap_scale}
Cband0_5 ring5 bandcap0_5 {0.6008f*cap_scale} $ step of 1 units
Nband0_5 bandcap0_5 band0_n VDD VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap0_5 bandcap0_5 VSS {cwire*cap_scale}

* Band bit 1
Cband1_1 ring1 bandcap1_1 {1.094f*cap_scale} $ step of 2 units
Nband1_1 bandcap1_1 band1_n VDD VDD pmos_lvt l=20n nfin=5 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap1_1 bandcap1_1 VSS {cwire*cap_scale}
Cband1_2 ring2 bandcap1_2 {1.077f*cap_scale} $ step of 2 units
Nband1_2 bandcap1_2 BAND1 VSS VSS nmos_lvt l=20n nfin=3 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap1_2 bandcap1_2 VSS {cwire*cap_scale}
Cband1_3 ring3 bandcap1_3 {1.094f*cap_scale} $ step of 2 units
Nband1_3 bandcap1_3 band1_n VDD VDD pmos_lvt l=20n nfin=5 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap1_3 bandcap1_3 VSS {cwire*cap_scale}
Cband1_4 ring4 bandcap1_4 {1.077f*cap_scale} $ step of 2 units
Nband1_4 bandcap1_4 BAND1 VSS VSS nmos_lvt l=20n nfin=3 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap1_4 bandcap1_4 VSS {cwire*cap_scale}
Cband1_5 ring5 bandcap1_5 {1.094f*cap_scale} $ step of 2 units
Nband1_5 bandcap1_5 band1_n VDD VDD pmos_lvt l=20n nfin=5 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap1_5 bandcap1_5 VSS {cwire*cap_scale}

* Band bit 2
Cband2_1 ring1 bandcap2_1 {2.055f*cap_scale} $ step of 4 units
Nband2_1 bandcap2_1 band2_n VDD VDD pmos_lvt l=20n nfin=8 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap2_1 bandcap2_1 VSS {cwire*cap_scale}
Cband2_2 ring2 bandcap2_2 {2.037f*cap_scale} $ step of 4 units
Nband2_2 bandcap2_2 BAND2 VSS VSS nmos_lvt l=20n nfin=6 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap2_2 bandcap2_2 VSS {cwire*cap_scale}
Cband2_3 ring3 bandcap2_3 {2.055f*cap_scale} $ step of 4 units
Nband2_3 bandcap2_3 band2_n VDD VDD pmos_lvt l=20n nfin=8 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap2_3 bandcap2_3 VSS {cwire*cap_scale}
Cband2_4 ring4 bandcap2_4 {2.037f*cap_scale} $ step of 4 units
Nband2_4 bandcap2_4 BAND2 VSS VSS nmos_lvt l=20n nfin=6 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap2_4 bandcap2_4 VSS {cwire*cap_scale}
Cband2_5 ring5 bandcap2_5 {2.055f*cap_scale} $ step of 4 units
Nband2_5 bandcap2_5 band2_n VDD VDD pmos_lvt l=20n nfin=8 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap2_5 bandcap2_5 VSS {cwire*cap_scale}

* Band bit 3
Cband3_1 ring1 bandcap3_1 {3.976f*cap_scale} $ step of 8 units
Nband3_1 bandcap3_1 band3_n VDD VDD pmos_lvt l=20n nfin=15 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap3_1 bandcap3_1 VSS {cwire*cap_scale}
Cband3_2 ring2 bandcap3_2 {3.936f*cap_scale} $ step of 8 units
Nband3_2 bandcap3_2 BAND3 VSS VSS nmos_lvt l=20n nfin=11 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap3_2 bandcap3_2 VSS {cwire*cap_scale}
Cband3_3 ring3 bandcap3_3 {3.976f*cap_scale} $ step of 8 units
Nband3_3 bandcap3_3 band3_n VDD VDD pmos_lvt l=20n nfin=15 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap3_3 bandcap3_3 VSS {cwire*cap_scale}
Cband3_4 ring4 bandcap3_4 {3.936f*cap_scale} $ step of 8 units
Nband3_4 bandcap3_4 BAND3 VSS VSS nmos_lvt l=20n nfin=11 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap3_4 bandcap3_4 VSS {cwire*cap_scale}
Cband3_5 ring5 bandcap3_5 {3.976f*cap_scale} $ step of 8 units
Nband3_5 bandcap3_5 band3_n VDD VDD pmos_lvt l=20n nfin=15 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap3_5 bandcap3_5 VSS {cwire*cap_scale}

* Band bit 4
Cband4_1 ring1 bandcap4_1 {7.81f*cap_scale} $ step of 16 units
Nband4_1 bandcap4_1 band4_n VDD VDD pmos_lvt l=20n nfin=29 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap4_1 bandcap4_1 VSS {cwire*cap_scale}
Cband4_2 ring2 bandcap4_2 {7.729f*cap_scale} $ step of 16 units
Nband4_2 bandcap4_2 BAND4 VSS VSS nmos_lvt l=20n nfin=21 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap4_2 bandcap4_2 VSS {cwire*cap_scale}
Cband4_3 ring3 bandcap4_3 {7.81f*cap_scale} $ step of 16 units
Nband4_3 bandcap4_3 band4_n VDD VDD pmos_lvt l=20n nfin=29 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap4_3 bandcap4_3 VSS {cwire*cap_scale}
Cband4_4 ring4 bandcap4_4 {7.729f*cap_scale} $ step of 16 units
Nband4_4 bandcap4_4 BAND4 VSS VSS nmos_lvt l=20n nfin=21 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap4_4 bandcap4_4 VSS {cwire*cap_scale}
Cband4_5 ring5 bandcap4_5 {7.81f*cap_scale} $ step of 16 units
Nband4_5 bandcap4_5 band4_n VDD VDD pmos_lvt l=20n nfin=29 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap4_5 bandcap4_5 VSS {cwire*cap_scale}

* Band bit 5
Cband5_1 ring1 bandcap5_1 {15.49f*cap_scale} $ step of 32 units
Nband5_1 bandcap5_1 band5_n VDD VDD pmos_lvt l=20n nfin=58 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap5_1 bandcap5_1 VSS {cwire*cap_scale}
Cband5_2 ring2 bandcap5_2 {15.32f*cap_scale} $ step of 32 units
Nband5_2 bandcap5_2 BAND5 VSS VSS nmos_lvt l=20n nfin=42 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap5_2 bandcap5_2 VSS {cwire*cap_scale}
Cband5_3 ring3 bandcap5_3 {15.49f*cap_scale} $ step of 32 units
Nband5_3 bandcap5_3 band5_n VDD VDD pmos_lvt l=20n nfin=58 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap5_3 bandcap5_3 VSS {cwire*cap_scale}
Cband5_4 ring4 bandcap5_4 {15.32f*cap_scale} $ step of 32 units
Nband5_4 bandcap5_4 BAND5 VSS VSS nmos_lvt l=20n nfin=42 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap5_4 bandcap5_4 VSS {cwire*cap_scale}
Cband5_5 ring5 bandcap5_5 {15.49f*cap_scale} $ step of 32 units
Nband5_5 bandcap5_5 band5_n VDD VDD pmos_lvt l=20n nfin=58 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap5_5 bandcap5_5 VSS {cwire*cap_scale}

* Band bit 6
Cband6_1 ring1 bandcap6_1 {30.82f*cap_scale} $ step of 64 units
Nband6_1 bandcap6_1 band6_n VDD VDD pmos_lvt l=20n nfin=115 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap6_1 bandcap6_1 VSS {cwire*cap_scale}
Cband6_2 ring2 bandcap6_2 {30.49f*cap_scale} $ step of 64 units
Nband6_2 bandcap6_2 BAND6 VSS VSS nmos_lvt l=20n nfin=83 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap6_2 bandcap6_2 VSS {cwire*cap_scale}
Cband6_3 ring3 bandcap6_3 {30.82f*cap_scale} $ step of 64 units
Nband6_3 bandcap6_3 band6_n VDD VDD pmos_lvt l=20n nfin=115 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap6_3 bandcap6_3 VSS {cwire*cap_scale}
Cband6_4 ring4 bandcap6_4 {30.49f*cap_scale} $ step of 64 units
Nband6_4 bandcap6_4 BAND6 VSS VSS nmos_lvt l=20n nfin=83 delvtrand=0 $ Ron*C near 2 ps
Cw_bandcap6_4 bandcap6_4 VSS {cwire*cap_scale}
Cband6_5 ring5 bandcap6_5 {30.82f*cap_scale} $ step of 64 units
Nband6_5 bandcap6_5 band6_n VDD VDD pmos_lvt l=20n nfin=115 delvtrand=0 $ Ron*C near 2 ps, 1.4 times the nmos fins
Cw_bandcap6_5 bandcap6_5 VSS {cwire*cap_scale}

* Fine bank, thermometer units 13, 13, 13, 12 and 12 on ring1 to ring5
* Every fine switch is nmos. The small plates swing little, and all 63 together drift by
* less than 0.01 % after a start from the parked state.

* Fine units on ring1
Cfine0 ring1 finecap0 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine0 finecap0 FINE0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap0 finecap0 VSS {cwire*cap_scale}
Cfine1 ring1 finecap1 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine1 finecap1 FINE1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap1 finecap1 VSS {cwire*cap_scale}
Cfine2 ring1 finecap2 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine2 finecap2 FINE2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap2 finecap2 VSS {cwire*cap_scale}
Cfine3 ring1 finecap3 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine3 finecap3 FINE3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap3 finecap3 VSS {cwire*cap_scale}
Cfine4 ring1 finecap4 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine4 finecap4 FINE4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap4 finecap4 VSS {cwire*cap_scale}
Cfine5 ring1 finecap5 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine5 finecap5 FINE5 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap5 finecap5 VSS {cwire*cap_scale}
Cfine6 ring1 finecap6 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine6 finecap6 FINE6 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap6 finecap6 VSS {cwire*cap_scale}
Cfine7 ring1 finecap7 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine7 finecap7 FINE7 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap7 finecap7 VSS {cwire*cap_scale}
Cfine8 ring1 finecap8 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine8 finecap8 FINE8 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap8 finecap8 VSS {cwire*cap_scale}
Cfine9 ring1 finecap9 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine9 finecap9 FINE9 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap9 finecap9 VSS {cwire*cap_scale}
Cfine10 ring1 finecap10 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine10 finecap10 FINE10 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap10 finecap10 VSS {cwire*cap_scale}
Cfine11 ring1 finecap11 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine11 finecap11 FINE11 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap11 finecap11 VSS {cwire*cap_scale}
Cfine12 ring1 finecap12 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine12 finecap12 FINE12 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap12 finecap12 VSS {cwire*cap_scale}

* Fine units on ring2
Cfine13 ring2 finecap13 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine13 finecap13 FINE13 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap13 finecap13 VSS {cwire*cap_scale}
Cfine14 ring2 finecap14 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine14 finecap14 FINE14 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap14 finecap14 VSS {cwire*cap_scale}
Cfine15 ring2 finecap15 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine15 finecap15 FINE15 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap15 finecap15 VSS {cwire*cap_scale}
Cfine16 ring2 finecap16 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine16 finecap16 FINE16 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap16 finecap16 VSS {cwire*cap_scale}
Cfine17 ring2 finecap17 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine17 finecap17 FINE17 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap17 finecap17 VSS {cwire*cap_scale}
Cfine18 ring2 finecap18 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine18 finecap18 FINE18 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap18 finecap18 VSS {cwire*cap_scale}
Cfine19 ring2 finecap19 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine19 finecap19 FINE19 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap19 finecap19 VSS {cwire*cap_scale}
Cfine20 ring2 finecap20 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine20 finecap20 FINE20 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap20 finecap20 VSS {cwire*cap_scale}
Cfine21 ring2 finecap21 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine21 finecap21 FINE21 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap21 finecap21 VSS {cwire*cap_scale}
Cfine22 ring2 finecap22 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine22 finecap22 FINE22 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap22 finecap22 VSS {cwire*cap_scale}
Cfine23 ring2 finecap23 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine23 finecap23 FINE23 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap23 finecap23 VSS {cwire*cap_scale}
Cfine24 ring2 finecap24 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine24 finecap24 FINE24 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap24 finecap24 VSS {cwire*cap_scale}
Cfine25 ring2 finecap25 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine25 finecap25 FINE25 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap25 finecap25 VSS {cwire*cap_scale}

* Fine units on ring3
Cfine26 ring3 finecap26 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine26 finecap26 FINE26 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap26 finecap26 VSS {cwire*cap_scale}
Cfine27 ring3 finecap27 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine27 finecap27 FINE27 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap27 finecap27 VSS {cwire*cap_scale}
Cfine28 ring3 finecap28 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine28 finecap28 FINE28 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap28 finecap28 VSS {cwire*cap_scale}
Cfine29 ring3 finecap29 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine29 finecap29 FINE29 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap29 finecap29 VSS {cwire*cap_scale}
Cfine30 ring3 finecap30 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine30 finecap30 FINE30 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap30 finecap30 VSS {cwire*cap_scale}
Cfine31 ring3 finecap31 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine31 finecap31 FINE31 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap31 finecap31 VSS {cwire*cap_scale}
Cfine32 ring3 finecap32 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine32 finecap32 FINE32 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap32 finecap32 VSS {cwire*cap_scale}
Cfine33 ring3 finecap33 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine33 finecap33 FINE33 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap33 finecap33 VSS {cwire*cap_scale}
Cfine34 ring3 finecap34 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine34 finecap34 FINE34 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap34 finecap34 VSS {cwire*cap_scale}
Cfine35 ring3 finecap35 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine35 finecap35 FINE35 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap35 finecap35 VSS {cwire*cap_scale}
Cfine36 ring3 finecap36 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine36 finecap36 FINE36 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap36 finecap36 VSS {cwire*cap_scale}
Cfine37 ring3 finecap37 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine37 finecap37 FINE37 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap37 finecap37 VSS {cwire*cap_scale}
Cfine38 ring3 finecap38 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine38 finecap38 FINE38 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap38 finecap38 VSS {cwire*cap_scale}

* Fine units on ring4
Cfine39 ring4 finecap39 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine39 finecap39 FINE39 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap39 finecap39 VSS {cwire*cap_scale}
Cfine40 ring4 finecap40 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine40 finecap40 FINE40 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap40 finecap40 VSS {cwire*cap_scale}
Cfine41 ring4 finecap41 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine41 finecap41 FINE41 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap41 finecap41 VSS {cwire*cap_scale}
Cfine42 ring4 finecap42 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine42 finecap42 FINE42 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap42 finecap42 VSS {cwire*cap_scale}
Cfine43 ring4 finecap43 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine43 finecap43 FINE43 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap43 finecap43 VSS {cwire*cap_scale}
Cfine44 ring4 finecap44 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine44 finecap44 FINE44 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap44 finecap44 VSS {cwire*cap_scale}
Cfine45 ring4 finecap45 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine45 finecap45 FINE45 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap45 finecap45 VSS {cwire*cap_scale}
Cfine46 ring4 finecap46 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine46 finecap46 FINE46 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap46 finecap46 VSS {cwire*cap_scale}
Cfine47 ring4 finecap47 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine47 finecap47 FINE47 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap47 finecap47 VSS {cwire*cap_scale}
Cfine48 ring4 finecap48 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine48 finecap48 FINE48 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap48 finecap48 VSS {cwire*cap_scale}
Cfine49 ring4 finecap49 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine49 finecap49 FINE49 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap49 finecap49 VSS {cwire*cap_scale}
Cfine50 ring4 finecap50 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine50 finecap50 FINE50 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap50 finecap50 VSS {cwire*cap_scale}

* Fine units on ring5
Cfine51 ring5 finecap51 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine51 finecap51 FINE51 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap51 finecap51 VSS {cwire*cap_scale}
Cfine52 ring5 finecap52 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine52 finecap52 FINE52 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap52 finecap52 VSS {cwire*cap_scale}
Cfine53 ring5 finecap53 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine53 finecap53 FINE53 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap53 finecap53 VSS {cwire*cap_scale}
Cfine54 ring5 finecap54 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine54 finecap54 FINE54 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap54 finecap54 VSS {cwire*cap_scale}
Cfine55 ring5 finecap55 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine55 finecap55 FINE55 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap55 finecap55 VSS {cwire*cap_scale}
Cfine56 ring5 finecap56 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine56 finecap56 FINE56 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap56 finecap56 VSS {cwire*cap_scale}
Cfine57 ring5 finecap57 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine57 finecap57 FINE57 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap57 finecap57 VSS {cwire*cap_scale}
Cfine58 ring5 finecap58 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine58 finecap58 FINE58 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap58 finecap58 VSS {cwire*cap_scale}
Cfine59 ring5 finecap59 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine59 finecap59 FINE59 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap59 finecap59 VSS {cwire*cap_scale}
Cfine60 ring5 finecap60 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine60 finecap60 FINE60 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap60 finecap60 VSS {cwire*cap_scale}
Cfine61 ring5 finecap61 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine61 finecap61 FINE61 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap61 finecap61 VSS {cwire*cap_scale}
Cfine62 ring5 finecap62 {0.1357f*cap_scale} $ 2.1 MHz at 4.5 GHz, tt
Nfine62 finecap62 FINE62 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ one fin, Ron*C under 1 ps
Cw_finecap62 finecap62 VSS {cwire*cap_scale}

* Output buffers, one chain for each load
* All four start at ring3 and have the same depth, so DCO_C, DCO_T and DCO_R stay in phase.

* DCO_O buffer
Nbuf_o_p1 tap_o ring3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ small load on the ring node
Nbuf_o_n1 tap_o ring3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ small load on the ring node
Nbuf_o_p2 DCO_O tap_o VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ twice the 2 fins of its load
Nbuf_o_n2 DCO_O tap_o VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ twice the 2 fins of its load
Cw_tap_o tap_o VSS {cwire*cap_scale}

* DCO_C buffer
Nbuf_c_p1 tap_c ring3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ small load on the ring node
Nbuf_c_n1 tap_c ring3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ small load on the ring node
Nbuf_c_p2 DCO_C tap_c VDD VDD pmos_lvt l=20n nfin=8 delvtrand=0 $ twice the 4 fins of its load
Nbuf_c_n2 DCO_C tap_c VSS VSS nmos_lvt l=20n nfin=8 delvtrand=0 $ twice the 4 fins of its load
Cw_tap_c tap_c VSS {cwire*cap_scale}

* DCO_T buffer
Nbuf_t_p1 tap_t ring3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ small load on the ring node
Nbuf_t_n1 tap_t ring3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ small load on the ring node
Nbuf_t_p2 DCO_T tap_t VDD VDD pmos_lvt l=20n nfin=8 delvtrand=0 $ twice the 4 fins of its load
Nbuf_t_n2 DCO_T tap_t VSS VSS nmos_lvt l=20n nfin=8 delvtrand=0 $ twice the 4 fins of its load
Cw_tap_t tap_t VSS {cwire*cap_scale}

* DCO_R buffer
Nbuf_r_p1 tap_r ring3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ small load on the ring node
Nbuf_r_n1 tap_r ring3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ small load on the ring node
Nbuf_r_p2 DCO_R tap_r VDD VDD pmos_lvt l=20n nfin=8 delvtrand=0 $ twice the 4 fins of its load
Nbuf_r_n2 DCO_R tap_r VSS VSS nmos_lvt l=20n nfin=8 delvtrand=0 $ twice the 4 fins of its load
Cw_tap_r tap_r VSS {cwire*cap_scale}

.ends dco
