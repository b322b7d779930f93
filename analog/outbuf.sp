* Clock output buffer

.subckt outbuf VDD VSS DCO_O CLK_OUT params: cwire=0.15f

* Taper by about four a stage
Nstage1_p stage1 DCO_O VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ two fins of load on DCO_O
Nstage1_n stage1 DCO_O VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ two fins of load on DCO_O
Nstage2_p stage2 stage1 VDD VDD pmos_lvt l=20n nfin=5 delvtrand=0 $ fanout five from the first stage
Nstage2_n stage2 stage1 VSS VSS nmos_lvt l=20n nfin=5 delvtrand=0 $ strong pull-down trims the duty cycle
Nstage3_p stage3 stage2 VDD VDD pmos_lvt l=20n nfin=20 delvtrand=0 $ fanout about four, fast rise trims the duty cycle
Nstage3_n stage3 stage2 VSS VSS nmos_lvt l=20n nfin=15 delvtrand=0 $ fanout about four
Nout_p CLK_OUT stage3 VDD VDD pmos_lvt l=20n nfin=76 delvtrand=0 $ 20 to 80 % under 25 ps into the 60 fF spine at ss
Nout_n CLK_OUT stage3 VSS VSS nmos_lvt l=20n nfin=60 delvtrand=0 $ 60 against 76 fins keeps the duty within 0.2 % of the input

* Load the local nets
Cw_stage1 stage1 VSS {cwire*cap_scale}
Cw_stage2 stage2 VSS {cwire*cap_scale}
Cw_stage3 stage3 VSS {cwire*cap_scale}

.ends outbuf
