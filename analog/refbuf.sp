* Reference input buffer

.subckt refbuf VDD VSS FREF_IN FREF_L FREF_T FREF_R params: cwire=0.15f

* Square the input
Ninput_p input_bar FREF_IN VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ steep gain on the slow input edge
Ninput_n input_bar FREF_IN VSS VSS nmos_lvt l=20n nfin=3 delvtrand=0 $ trip point near half supply with the pmos
Nsplit_p reference input_bar VDD VDD pmos_lvt l=20n nfin=6 delvtrand=0 $ drives the three branches, fanout about four
Nsplit_n reference input_bar VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ drives the three branches, fanout about four

* Drive the TDC clocks
Ntdc_pre_p tdc_drive reference VDD VDD pmos_lvt l=20n nfin=12 delvtrand=0 $ fanout four into the final stage
Ntdc_pre_n tdc_drive reference VSS VSS nmos_lvt l=20n nfin=8 delvtrand=0 $ fanout four into the final stage
Ntdc_p FREF_T tdc_drive VDD VDD pmos_lvt l=20n nfin=48 delvtrand=0 $ rising edge under 15 ps at ss into 48 comparators
Ntdc_n FREF_T tdc_drive VSS VSS nmos_lvt l=20n nfin=32 delvtrand=0 $ falling edge matched to the rising one

* Drive the logic clock
Nlocal_pre_p local_drive reference VDD VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ small, off the TDC path
Nlocal_pre_n local_drive reference VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ small, off the TDC path
Nlocal_p FREF_L local_drive VDD VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ clock tree input of four fins and its wire
Nlocal_n FREF_L local_drive VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ clock tree input of four fins and its wire

* Delay the retimer data
* The delay comes from gate capacitors that stay inverted through the timed edge, which do not scale
* with cap_scale. It starts one stage before the TDC branch, whose wire-loaded delay spreads more and
* is subtracted, so the skew of FREF_R behind FREF_T grows only 1.3 times from ff to ss.
Ndelay1_p delay_first input_bar VDD VDD pmos_slvt l=20n nfin=4 delvtrand=0 $ slvt, its delay spreads least over the corners
Ndelay1_n delay_first input_bar VSS VSS nmos_slvt l=20n nfin=4 delvtrand=0 $ slvt, its delay spreads least over the corners
Ndelay1_cap VDD delay_first VDD VDD pmos_slvt l=20n nfin=169 delvtrand=0 $ gate capacitor, inverted while delay_first rises, about 30 ps at tt
Ndelay2_p delay_second delay_first VDD VDD pmos_slvt l=20n nfin=4 delvtrand=0 $ slvt, its delay spreads least over the corners
Ndelay2_n delay_second delay_first VSS VSS nmos_slvt l=20n nfin=4 delvtrand=0 $ slvt, its delay spreads least over the corners
Ndelay2_cap VSS delay_second VSS VSS nmos_slvt l=20n nfin=169 delvtrand=0 $ gate capacitor, inverted while delay_second falls, about 30 ps at tt
Nretime_p FREF_R delay_second VDD VDD pmos_slvt l=20n nfin=6 delvtrand=0 $ slvt and strong, so the slow ramp adds little spread
Nretime_n FREF_R delay_second VSS VSS nmos_slvt l=20n nfin=6 delvtrand=0 $ slvt and strong, so the slow ramp adds little spread

* Load the local nets
Cw_input_bar input_bar VSS {cwire*cap_scale}
Cw_reference reference VSS {cwire*cap_scale}
Cw_tdc_drive tdc_drive VSS {cwire*cap_scale}
Cw_local_drive local_drive VSS {cwire*cap_scale}
Cw_delay_first delay_first VSS {cwire*cap_scale}
Cw_delay_second delay_second VSS {cwire*cap_scale}

.ends refbuf
