* Reference retimer

.subckt retimer VDD VSS FREF_R DCO_R CKR params: cwire=0.15f

* Split DCO_R into two phases
* The slaves open on clock_bar, one inverter before the masters close on clock. The second master
* still holds, because first_out moves only after the first slave and its inverter (6 ps after
* clock at ff).
Nclock_p1 clock_bar DCO_R VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ rising clock_bar opens both slaves, five fins on DCO_R
Nclock_n1 clock_bar DCO_R VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ falling clock_bar is not timed
Nclock_p2 clock clock_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ drives eight transfer gates, light load on clock_bar
Nclock_n2 clock clock_bar VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ drives eight transfer gates, light load on clock_bar

* Follow FREF_R while DCO_R is high
Nfirst_master_n FREF_R clock first_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ about two fins of load on FREF_R
Nfirst_master_p FREF_R clock_bar first_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ about two fins of load on FREF_R
Nfirst_master_bar_p first_master_bar first_master VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ small loop capacitance resolves fast
Nfirst_master_bar_n first_master_bar first_master VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ small loop capacitance resolves fast
Nfirst_master_loop_p first_master_loop first_master_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ keeper, half of the regenerating pair
Nfirst_master_loop_n first_master_loop first_master_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ keeper, half of the regenerating pair
Nfirst_master_hold_n first_master_loop clock_bar first_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nfirst_master_hold_p first_master_loop clock first_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum

* Hold it from the DCO_R fall
Nfirst_slave_n first_master_bar clock_bar first_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nfirst_slave_p first_master_bar clock first_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nfirst_out_p first_out first_slave VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ drives the second master only
Nfirst_out_n first_out first_slave VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ drives the second master only
Nfirst_slave_loop_p first_slave_loop first_out VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nfirst_slave_loop_n first_slave_loop first_out VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nfirst_slave_hold_n first_slave_loop clock first_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nfirst_slave_hold_p first_slave_loop clock_bar first_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum

* Follow the first flop while DCO_R is high
Nsecond_master_n first_out clock second_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nsecond_master_p first_out clock_bar second_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nsecond_master_bar_p second_master_bar second_master VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, CKR falling is not timed
Nsecond_master_bar_n second_master_bar second_master VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ discharges the slave for a rising CKR
Nsecond_master_loop_p second_master_loop second_master_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nsecond_master_loop_n second_master_loop second_master_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nsecond_master_hold_n second_master_loop clock_bar second_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nsecond_master_hold_p second_master_loop clock second_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum

* Drive CKR from the DCO_R fall
Nsecond_slave_n second_master_bar clock_bar second_slave VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ discharges the slave for a rising CKR
Nsecond_slave_p second_master_bar clock second_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nckr_p CKR second_slave VDD VDD pmos_lvt l=20n nfin=6 delvtrand=0 $ rising CKR into the counter clock buffer and wire
Nckr_n CKR second_slave VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ falling CKR, not timed
Nsecond_slave_loop_p second_slave_loop CKR VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nsecond_slave_loop_n second_slave_loop CKR VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nsecond_slave_hold_n second_slave_loop clock second_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nsecond_slave_hold_p second_slave_loop clock_bar second_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum

* Load the local nets
Cw_clock_bar clock_bar VSS {cwire*cap_scale}
Cw_clock clock VSS {cwire*cap_scale}
Cw_first_master first_master VSS {cwire*cap_scale}
Cw_first_master_bar first_master_bar VSS {cwire*cap_scale}
Cw_first_master_loop first_master_loop VSS {cwire*cap_scale}
Cw_first_slave first_slave VSS {cwire*cap_scale}
Cw_first_out first_out VSS {cwire*cap_scale}
Cw_first_slave_loop first_slave_loop VSS {cwire*cap_scale}
Cw_second_master second_master VSS {cwire*cap_scale}
Cw_second_master_bar second_master_bar VSS {cwire*cap_scale}
Cw_second_master_loop second_master_loop VSS {cwire*cap_scale}
Cw_second_slave second_slave VSS {cwire*cap_scale}
Cw_second_slave_loop second_slave_loop VSS {cwire*cap_scale}

.ends retimer
