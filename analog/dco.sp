* DCO ring with band and fine banks

.subckt dco VDD VSS DCO_EN
+ BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31
+ FINE32 FINE33 FINE34 FINE35 FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47
+ FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60 FINE61 FINE62 FINE63
+ FINE64 FINE65 FINE66 FINE67 FINE68 FINE69 FINE70 FINE71 FINE72 FINE73 FINE74 FINE75 FINE76 FINE77 FINE78 FINE79
+ FINE80 FINE81 FINE82 FINE83 FINE84 FINE85 FINE86 FINE87 FINE88 FINE89 FINE90 FINE91 FINE92 FINE93 FINE94 FINE95
+ FINE96 FINE97 FINE98 FINE99 FINE100 FINE101 FINE102 FINE103 FINE104 FINE105 FINE106 FINE107 FINE108 FINE109 FINE110 FINE111
+ FINE112 FINE113 FINE114 FINE115 FINE116 FINE117 FINE118 FINE119 FINE120 FINE121 FINE122 FINE123 FINE124 FINE125 FINE126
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
Npin1 ring1 ring5 pstack1 VDD pmos_lvt l=60n nfin=48 delvtrand=0 $ 60n against flicker, 48 fins for 5.0 GHz all off at ss, 100 C and doubled wire loads
Npen1 ring1 enable pstack1 VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ only holds ring1 high while parked
Nnin1 ring1 ring5 nstack1 VSS nmos_lvt l=60n nfin=48 delvtrand=0 $ 60n against flicker, 48 fins for 5.0 GHz all off at ss, 100 C and doubled wire loads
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

* Band bank
* A switched-off plate loses about one wire load of step whatever its size, so a bit's weight
* holds under any wire load only if it has about as many plates as all lower bits together.
* Bits 4 to 6 are 1, 2 and 4 cells of 16 units on every node, bit 3 one plate of 8 units on every
* node, and bits 0 to 2 one plate each on a single node. The single plates load their node
* unevenly and read about 3 % light against the cells, so they are drawn 3 to 6 % larger.
* Each capacitor is sized for its step against 0.225 fF of wire, between the normal and
* doubled wire loads, and the drain of its switch.
* Switches on ring1, ring3 and ring5, which park high, are pmos to VDD. Those on ring2 and ring4 are
* nmos to VSS. An off plate then parks where it runs. With nmos on every node, the plates on the
* high nodes started a full swing low and took over 40 cycles to recover, moving the frequency 2.7 %.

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
Cband0_0 ring3 bandcap0_0 {2.644f*cap_scale} $ step of 5.15 node units of 0.46 fF
Nband0_0 bandcap0_0 band0_n VDD VDD pmos_lvt l=20n nfin=7 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap0_0 bandcap0_0 VSS {cwire*cap_scale}

* Band bit 1
Cband1_0 ring1 bandcap1_0 {5.089f*cap_scale} $ step of 10.3 node units of 0.46 fF
Nband1_0 bandcap1_0 band1_n VDD VDD pmos_lvt l=20n nfin=13 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap1_0 bandcap1_0 VSS {cwire*cap_scale}

* Band bit 2
Cband2_0 ring5 bandcap2_0 {10.2f*cap_scale} $ step of 21.1 node units of 0.46 fF
Nband2_0 bandcap2_0 band2_n VDD VDD pmos_lvt l=20n nfin=25 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap2_0 bandcap2_0 VSS {cwire*cap_scale}

* Band bit 3
Cband3_0 ring1 bandcap3_0 {3.992f*cap_scale} $ step of 8 node units of 0.46 fF
Nband3_0 bandcap3_0 band3_n VDD VDD pmos_lvt l=20n nfin=10 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap3_0 bandcap3_0 VSS {cwire*cap_scale}
Cband3_1 ring2 bandcap3_1 {3.962f*cap_scale} $ step of 8 node units of 0.46 fF
Nband3_1 bandcap3_1 BAND3 VSS VSS nmos_lvt l=20n nfin=7 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap3_1 bandcap3_1 VSS {cwire*cap_scale}
Cband3_2 ring3 bandcap3_2 {3.992f*cap_scale} $ step of 8 node units of 0.46 fF
Nband3_2 bandcap3_2 band3_n VDD VDD pmos_lvt l=20n nfin=10 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap3_2 bandcap3_2 VSS {cwire*cap_scale}
Cband3_3 ring4 bandcap3_3 {3.962f*cap_scale} $ step of 8 node units of 0.46 fF
Nband3_3 bandcap3_3 BAND3 VSS VSS nmos_lvt l=20n nfin=7 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap3_3 bandcap3_3 VSS {cwire*cap_scale}
Cband3_4 ring5 bandcap3_4 {3.992f*cap_scale} $ step of 8 node units of 0.46 fF
Nband3_4 bandcap3_4 band3_n VDD VDD pmos_lvt l=20n nfin=10 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap3_4 bandcap3_4 VSS {cwire*cap_scale}

* Band bit 4
Cband4_0 ring1 bandcap4_0 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband4_0 bandcap4_0 band4_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap4_0 bandcap4_0 VSS {cwire*cap_scale}
Cband4_1 ring2 bandcap4_1 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband4_1 bandcap4_1 BAND4 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap4_1 bandcap4_1 VSS {cwire*cap_scale}
Cband4_2 ring3 bandcap4_2 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband4_2 bandcap4_2 band4_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap4_2 bandcap4_2 VSS {cwire*cap_scale}
Cband4_3 ring4 bandcap4_3 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband4_3 bandcap4_3 BAND4 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap4_3 bandcap4_3 VSS {cwire*cap_scale}
Cband4_4 ring5 bandcap4_4 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband4_4 bandcap4_4 band4_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap4_4 bandcap4_4 VSS {cwire*cap_scale}

* Band bit 5
Cband5_0 ring1 bandcap5_0 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband5_0 bandcap5_0 band5_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap5_0 bandcap5_0 VSS {cwire*cap_scale}
Cband5_1 ring2 bandcap5_1 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband5_1 bandcap5_1 BAND5 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap5_1 bandcap5_1 VSS {cwire*cap_scale}
Cband5_2 ring3 bandcap5_2 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband5_2 bandcap5_2 band5_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap5_2 bandcap5_2 VSS {cwire*cap_scale}
Cband5_3 ring4 bandcap5_3 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband5_3 bandcap5_3 BAND5 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap5_3 bandcap5_3 VSS {cwire*cap_scale}
Cband5_4 ring5 bandcap5_4 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband5_4 bandcap5_4 band5_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap5_4 bandcap5_4 VSS {cwire*cap_scale}
Cband5_5 ring1 bandcap5_5 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband5_5 bandcap5_5 band5_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap5_5 bandcap5_5 VSS {cwire*cap_scale}
Cband5_6 ring2 bandcap5_6 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband5_6 bandcap5_6 BAND5 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap5_6 bandcap5_6 VSS {cwire*cap_scale}
Cband5_7 ring3 bandcap5_7 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband5_7 bandcap5_7 band5_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap5_7 bandcap5_7 VSS {cwire*cap_scale}
Cband5_8 ring4 bandcap5_8 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband5_8 bandcap5_8 BAND5 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap5_8 bandcap5_8 VSS {cwire*cap_scale}
Cband5_9 ring5 bandcap5_9 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband5_9 bandcap5_9 band5_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap5_9 bandcap5_9 VSS {cwire*cap_scale}

* Band bit 6
Cband6_0 ring1 bandcap6_0 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_0 bandcap6_0 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_0 bandcap6_0 VSS {cwire*cap_scale}
Cband6_1 ring2 bandcap6_1 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_1 bandcap6_1 BAND6 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap6_1 bandcap6_1 VSS {cwire*cap_scale}
Cband6_2 ring3 bandcap6_2 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_2 bandcap6_2 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_2 bandcap6_2 VSS {cwire*cap_scale}
Cband6_3 ring4 bandcap6_3 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_3 bandcap6_3 BAND6 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap6_3 bandcap6_3 VSS {cwire*cap_scale}
Cband6_4 ring5 bandcap6_4 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_4 bandcap6_4 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_4 bandcap6_4 VSS {cwire*cap_scale}
Cband6_5 ring1 bandcap6_5 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_5 bandcap6_5 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_5 bandcap6_5 VSS {cwire*cap_scale}
Cband6_6 ring2 bandcap6_6 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_6 bandcap6_6 BAND6 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap6_6 bandcap6_6 VSS {cwire*cap_scale}
Cband6_7 ring3 bandcap6_7 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_7 bandcap6_7 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_7 bandcap6_7 VSS {cwire*cap_scale}
Cband6_8 ring4 bandcap6_8 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_8 bandcap6_8 BAND6 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap6_8 bandcap6_8 VSS {cwire*cap_scale}
Cband6_9 ring5 bandcap6_9 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_9 bandcap6_9 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_9 bandcap6_9 VSS {cwire*cap_scale}
Cband6_10 ring1 bandcap6_10 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_10 bandcap6_10 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_10 bandcap6_10 VSS {cwire*cap_scale}
Cband6_11 ring2 bandcap6_11 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_11 bandcap6_11 BAND6 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap6_11 bandcap6_11 VSS {cwire*cap_scale}
Cband6_12 ring3 bandcap6_12 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_12 bandcap6_12 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_12 bandcap6_12 VSS {cwire*cap_scale}
Cband6_13 ring4 bandcap6_13 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_13 bandcap6_13 BAND6 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap6_13 bandcap6_13 VSS {cwire*cap_scale}
Cband6_14 ring5 bandcap6_14 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_14 bandcap6_14 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_14 bandcap6_14 VSS {cwire*cap_scale}
Cband6_15 ring1 bandcap6_15 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_15 bandcap6_15 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_15 bandcap6_15 VSS {cwire*cap_scale}
Cband6_16 ring2 bandcap6_16 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_16 bandcap6_16 BAND6 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap6_16 bandcap6_16 VSS {cwire*cap_scale}
Cband6_17 ring3 bandcap6_17 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_17 bandcap6_17 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_17 bandcap6_17 VSS {cwire*cap_scale}
Cband6_18 ring4 bandcap6_18 {7.725f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_18 bandcap6_18 BAND6 VSS VSS nmos_lvt l=20n nfin=14 delvtrand=0 $ Ron*C near 3 ps, so the drains load the ring less
Cw_bandcap6_18 bandcap6_18 VSS {cwire*cap_scale}
Cband6_19 ring5 bandcap6_19 {7.776f*cap_scale} $ step of 16 node units of 0.46 fF
Nband6_19 bandcap6_19 band6_n VDD VDD pmos_lvt l=20n nfin=19 delvtrand=0 $ Ron*C near 3 ps, 1.4 times the nmos fins, so the drains load the ring less
Cw_bandcap6_19 bandcap6_19 VSS {cwire*cap_scale}

* Fine bank, 127 thermometer varactors dealt out over the five ring nodes in turn
* Each unit is a pmos with its gate on the ring node and source and drain on its FINE line, so
* no plate floats. FINE high inverts the channel while the node is low, which adds capacitance
* and lowers the frequency. Unit k sits on ring node k mod 5 + 1, so a partly filled bank loads
* the five nodes within one unit of each other.

Nfine0 FINE0 ring1 FINE0 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine1 FINE1 ring2 FINE1 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine2 FINE2 ring3 FINE2 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine3 FINE3 ring4 FINE3 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine4 FINE4 ring5 FINE4 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine5 FINE5 ring1 FINE5 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine6 FINE6 ring2 FINE6 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine7 FINE7 ring3 FINE7 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine8 FINE8 ring4 FINE8 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine9 FINE9 ring5 FINE9 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine10 FINE10 ring1 FINE10 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine11 FINE11 ring2 FINE11 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine12 FINE12 ring3 FINE12 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine13 FINE13 ring4 FINE13 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine14 FINE14 ring5 FINE14 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine15 FINE15 ring1 FINE15 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine16 FINE16 ring2 FINE16 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine17 FINE17 ring3 FINE17 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine18 FINE18 ring4 FINE18 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine19 FINE19 ring5 FINE19 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine20 FINE20 ring1 FINE20 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine21 FINE21 ring2 FINE21 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine22 FINE22 ring3 FINE22 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine23 FINE23 ring4 FINE23 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine24 FINE24 ring5 FINE24 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine25 FINE25 ring1 FINE25 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine26 FINE26 ring2 FINE26 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine27 FINE27 ring3 FINE27 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine28 FINE28 ring4 FINE28 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine29 FINE29 ring5 FINE29 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine30 FINE30 ring1 FINE30 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine31 FINE31 ring2 FINE31 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine32 FINE32 ring3 FINE32 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine33 FINE33 ring4 FINE33 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine34 FINE34 ring5 FINE34 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine35 FINE35 ring1 FINE35 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine36 FINE36 ring2 FINE36 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine37 FINE37 ring3 FINE37 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine38 FINE38 ring4 FINE38 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine39 FINE39 ring5 FINE39 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine40 FINE40 ring1 FINE40 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine41 FINE41 ring2 FINE41 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine42 FINE42 ring3 FINE42 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine43 FINE43 ring4 FINE43 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine44 FINE44 ring5 FINE44 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine45 FINE45 ring1 FINE45 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine46 FINE46 ring2 FINE46 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine47 FINE47 ring3 FINE47 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine48 FINE48 ring4 FINE48 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine49 FINE49 ring5 FINE49 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine50 FINE50 ring1 FINE50 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine51 FINE51 ring2 FINE51 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine52 FINE52 ring3 FINE52 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine53 FINE53 ring4 FINE53 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine54 FINE54 ring5 FINE54 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine55 FINE55 ring1 FINE55 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine56 FINE56 ring2 FINE56 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine57 FINE57 ring3 FINE57 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine58 FINE58 ring4 FINE58 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine59 FINE59 ring5 FINE59 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine60 FINE60 ring1 FINE60 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine61 FINE61 ring2 FINE61 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine62 FINE62 ring3 FINE62 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine63 FINE63 ring4 FINE63 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine64 FINE64 ring5 FINE64 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine65 FINE65 ring1 FINE65 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine66 FINE66 ring2 FINE66 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine67 FINE67 ring3 FINE67 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine68 FINE68 ring4 FINE68 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine69 FINE69 ring5 FINE69 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine70 FINE70 ring1 FINE70 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine71 FINE71 ring2 FINE71 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine72 FINE72 ring3 FINE72 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine73 FINE73 ring4 FINE73 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine74 FINE74 ring5 FINE74 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine75 FINE75 ring1 FINE75 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine76 FINE76 ring2 FINE76 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine77 FINE77 ring3 FINE77 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine78 FINE78 ring4 FINE78 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine79 FINE79 ring5 FINE79 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine80 FINE80 ring1 FINE80 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine81 FINE81 ring2 FINE81 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine82 FINE82 ring3 FINE82 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine83 FINE83 ring4 FINE83 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine84 FINE84 ring5 FINE84 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine85 FINE85 ring1 FINE85 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine86 FINE86 ring2 FINE86 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine87 FINE87 ring3 FINE87 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine88 FINE88 ring4 FINE88 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine89 FINE89 ring5 FINE89 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine90 FINE90 ring1 FINE90 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine91 FINE91 ring2 FINE91 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine92 FINE92 ring3 FINE92 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine93 FINE93 ring4 FINE93 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine94 FINE94 ring5 FINE94 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine95 FINE95 ring1 FINE95 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine96 FINE96 ring2 FINE96 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine97 FINE97 ring3 FINE97 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine98 FINE98 ring4 FINE98 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine99 FINE99 ring5 FINE99 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine100 FINE100 ring1 FINE100 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine101 FINE101 ring2 FINE101 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine102 FINE102 ring3 FINE102 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine103 FINE103 ring4 FINE103 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine104 FINE104 ring5 FINE104 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine105 FINE105 ring1 FINE105 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine106 FINE106 ring2 FINE106 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine107 FINE107 ring3 FINE107 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine108 FINE108 ring4 FINE108 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine109 FINE109 ring5 FINE109 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine110 FINE110 ring1 FINE110 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine111 FINE111 ring2 FINE111 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine112 FINE112 ring3 FINE112 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine113 FINE113 ring4 FINE113 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine114 FINE114 ring5 FINE114 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine115 FINE115 ring1 FINE115 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine116 FINE116 ring2 FINE116 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine117 FINE117 ring3 FINE117 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine118 FINE118 ring4 FINE118 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine119 FINE119 ring5 FINE119 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine120 FINE120 ring1 FINE120 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine121 FINE121 ring2 FINE121 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine122 FINE122 ring3 FINE122 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine123 FINE123 ring4 FINE123 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine124 FINE124 ring5 FINE124 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine125 FINE125 ring1 FINE125 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss
Nfine126 FINE126 ring2 FINE126 VDD pmos_lvt l=30n nfin=1 delvtrand=0 $ one fin, so off it loads the node little; 30n for a step near 1.8 MHz at ss

* Output buffers, one chain for each load
* All four start at ring3 and have the same depth, so DCO_C, DCO_T and DCO_R stay in phase.

* DCO_O buffer
Nbuf_o_p1 tap_o ring3 VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ small load on the ring node
Nbuf_o_n1 tap_o ring3 VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ small load on the ring node
Nbuf_o_p2 DCO_O tap_o VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ twice the 2 fins of its load
Nbuf_o_n2 DCO_O tap_o VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ twice the 2 fins of its load
Cw_tap_o tap_o VSS {cwire*cap_scale}

* DCO_C buffer
Nbuf_c_p1 tap_c ring3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ fan-out near 3 into the second stage and its wire
Nbuf_c_n1 tap_c ring3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ fan-out near 3 into the second stage and its wire
Nbuf_c_p2 DCO_C tap_c VDD VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ a fin more than the nmos, which centres the 48.9 % duty cycle of ring3
Nbuf_c_n2 DCO_C tap_c VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ fan-out near 3 into the 4 fins of its load and the wire
Cw_tap_c tap_c VSS {cwire*cap_scale}

* DCO_T buffer
Nbuf_t_p1 tap_t ring3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ fan-out near 3 into the second stage and its wire
Nbuf_t_n1 tap_t ring3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ fan-out near 3 into the second stage and its wire
Nbuf_t_p2 DCO_T tap_t VDD VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ a fin more than the nmos, which centres the 48.9 % duty cycle of ring3
Nbuf_t_n2 DCO_T tap_t VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ fan-out near 3 into the 4 fins of its load and the wire
Cw_tap_t tap_t VSS {cwire*cap_scale}

* DCO_R buffer
Nbuf_r_p1 tap_r ring3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ fan-out near 3 into the second stage and its wire
Nbuf_r_n1 tap_r ring3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ fan-out near 3 into the second stage and its wire
Nbuf_r_p2 DCO_R tap_r VDD VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ a fin more than the nmos, which centres the 48.9 % duty cycle of ring3
Nbuf_r_n2 DCO_R tap_r VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ fan-out near 3 into the 4 fins of its load and the wire
Cw_tap_r tap_r VSS {cwire*cap_scale}

.ends dco
