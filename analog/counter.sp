* Five-bit ripple counter

.subckt counter VDD VSS DCO_C CKR CNT_Q0 CNT_Q1 CNT_Q2 CNT_Q3 CNT_Q4 params: cwire=0.15f

* Odd bits use the complementary TSPC stage, so every carry leaves on the one-gate output edge.
* The ripple nodes therefore alternate in sense: CNT_Q1 and CNT_Q3 follow the complement of bit1 and bit3.
* Every stage is dynamic and loses its state within tens of nanoseconds once DCO_C stops.

* Toggle bit 0 on DCO_C rising
Np0_1 bit0_stack1 bit0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, feedback of its own output
Np0_2 bit0_stage1 DCO_C bit0_stack1 VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum clock load
Nn0_1 bit0_stage1 bit0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, feedback of its own output
Np0_3 bit0_stage2 DCO_C VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ precharge has half a period
Nn0_2 bit0_stage2 bit0_stage1 bit0_stack2 VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, slow toggle only
Nn0_3 bit0_stack2 DCO_C VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum clock load
Np0_4 bit0 bit0_stage2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ two-gate toggle, never passes a carry
Nn0_4 bit0 DCO_C bit0_stack3 VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ carry in one gate to the next bit
Nn0_5 bit0_stack3 bit0_stage2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ carry in one gate to the next bit

* Toggle bit 1 on bit0 falling
Nn1_1 bit1_stack1 bit1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, feedback of its own output
Nn1_2 bit1_stage1 bit0 bit1_stack1 VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum clock load
Np1_1 bit1_stage1 bit1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, feedback of its own output
Nn1_3 bit1_stage2 bit0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ predischarge has half a period
Np1_2 bit1_stage2 bit1_stage1 bit1_stack2 VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ two-gate toggle only, two fins for the weaker pmos
Np1_3 bit1_stack2 bit0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ two-gate toggle only, two fins for the weaker pmos
Nn1_4 bit1 bit1_stage2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ two-gate toggle, never passes a carry
Np1_4 bit1 bit0 bit1_stack3 VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ carry in one gate, three fins for the weaker pmos stack
Np1_5 bit1_stack3 bit1_stage2 VDD VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ carry in one gate, three fins for the weaker pmos stack

* Toggle bit 2 on bit1 rising
Np2_1 bit2_stack1 bit2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, feedback of its own output
Np2_2 bit2_stage1 bit1 bit2_stack1 VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum clock load
Nn2_1 bit2_stage1 bit2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, feedback of its own output
Np2_3 bit2_stage2 bit1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ precharge has half a period
Nn2_2 bit2_stage2 bit2_stage1 bit2_stack2 VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, slow toggle only
Nn2_3 bit2_stack2 bit1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum clock load
Np2_4 bit2 bit2_stage2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ two-gate toggle, never passes a carry
Nn2_4 bit2 bit1 bit2_stack3 VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ carry in one gate to the next bit
Nn2_5 bit2_stack3 bit2_stage2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ carry in one gate to the next bit

* Toggle bit 3 on bit2 falling
Nn3_1 bit3_stack1 bit3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, feedback of its own output
Nn3_2 bit3_stage1 bit2 bit3_stack1 VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum clock load
Np3_1 bit3_stage1 bit3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, feedback of its own output
Nn3_3 bit3_stage2 bit2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ predischarge has half a period
Np3_2 bit3_stage2 bit3_stage1 bit3_stack2 VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ two-gate toggle only, two fins for the weaker pmos
Np3_3 bit3_stack2 bit2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ two-gate toggle only, two fins for the weaker pmos
Nn3_4 bit3 bit3_stage2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ two-gate toggle, never passes a carry
Np3_4 bit3 bit2 bit3_stack3 VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ carry in one gate, three fins for the weaker pmos stack
Np3_5 bit3_stack3 bit3_stage2 VDD VDD pmos_lvt l=20n nfin=3 delvtrand=0 $ carry in one gate, three fins for the weaker pmos stack

* Toggle bit 4 on bit3 rising
Np4_1 bit4_stack1 bit4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, feedback of its own output
Np4_2 bit4_stage1 bit3 bit4_stack1 VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum clock load
Nn4_1 bit4_stage1 bit4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, feedback of its own output
Np4_3 bit4_stage2 bit3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ precharge has half a period
Nn4_2 bit4_stage2 bit4_stage1 bit4_stack2 VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum, slow toggle only
Nn4_3 bit4_stack2 bit3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum clock load
Np4_4 bit4 bit4_stage2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ two-gate toggle, never passes a carry
Nn4_4 bit4 bit3 bit4_stack3 VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ carry in one gate to the next bit
Nn4_5 bit4_stack3 bit4_stage2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ carry in one gate to the next bit

* Buffer the sample clock
Np_ckr_1 ckr_inv CKR VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ four fins of load on CKR
Nn_ckr_1 ckr_inv CKR VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ four fins of load on CKR
Np_ckr_2 ckr_buf ckr_inv VDD VDD pmos_lvt l=20n nfin=4 delvtrand=0 $ drives 20 fins of transfer gates
Nn_ckr_2 ckr_buf ckr_inv VSS VSS nmos_lvt l=20n nfin=4 delvtrand=0 $ drives 20 fins of transfer gates

* Sample bit 0
Np0_in sample0_in bit0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ isolates the ripple node from the latch
Nn0_in sample0_in bit0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ isolates the ripple node from the latch
Nn0_master sample0_in ckr_inv sample0_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np0_master sample0_in ckr_buf sample0_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np0_master_inv sample0_master_inv sample0_master VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn0_master_inv sample0_master_inv sample0_master VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np0_master_loop sample0_master_loop sample0_master_inv VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn0_master_loop sample0_master_loop sample0_master_inv VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn0_master_hold sample0_master_loop ckr_buf sample0_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np0_master_hold sample0_master_loop ckr_inv sample0_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn0_slave sample0_master_inv ckr_buf sample0_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np0_slave sample0_master_inv ckr_inv sample0_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np0_slave_inv sample0_slave_inv sample0_slave VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn0_slave_inv sample0_slave_inv sample0_slave VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np0_slave_loop sample0_slave_loop sample0_slave_inv VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn0_slave_loop sample0_slave_loop sample0_slave_inv VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn0_slave_hold sample0_slave_loop ckr_inv sample0_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np0_slave_hold sample0_slave_loop ckr_buf sample0_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np0_out CNT_Q0 sample0_slave_inv VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ drives the logic input and its wire
Nn0_out CNT_Q0 sample0_slave_inv VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ drives the logic input and its wire

* Sample bit 1
Np1_in sample1_in bit1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ isolates the ripple node from the latch
Nn1_in sample1_in bit1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ isolates the ripple node from the latch
Nn1_master sample1_in ckr_inv sample1_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np1_master sample1_in ckr_buf sample1_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np1_master_inv sample1_master_inv sample1_master VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn1_master_inv sample1_master_inv sample1_master VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np1_master_loop sample1_master_loop sample1_master_inv VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn1_master_loop sample1_master_loop sample1_master_inv VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn1_master_hold sample1_master_loop ckr_buf sample1_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np1_master_hold sample1_master_loop ckr_inv sample1_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn1_slave sample1_master_inv ckr_buf sample1_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np1_slave sample1_master_inv ckr_inv sample1_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np1_slave_inv sample1_slave_inv sample1_slave VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn1_slave_inv sample1_slave_inv sample1_slave VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np1_slave_loop sample1_slave_loop sample1_slave_inv VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn1_slave_loop sample1_slave_loop sample1_slave_inv VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn1_slave_hold sample1_slave_loop ckr_inv sample1_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np1_slave_hold sample1_slave_loop ckr_buf sample1_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np1_out CNT_Q1 sample1_slave VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ drives the logic input and its wire
Nn1_out CNT_Q1 sample1_slave VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ drives the logic input and its wire

* Sample bit 2
Np2_in sample2_in bit2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ isolates the ripple node from the latch
Nn2_in sample2_in bit2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ isolates the ripple node from the latch
Nn2_master sample2_in ckr_inv sample2_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np2_master sample2_in ckr_buf sample2_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np2_master_inv sample2_master_inv sample2_master VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn2_master_inv sample2_master_inv sample2_master VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np2_master_loop sample2_master_loop sample2_master_inv VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn2_master_loop sample2_master_loop sample2_master_inv VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn2_master_hold sample2_master_loop ckr_buf sample2_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np2_master_hold sample2_master_loop ckr_inv sample2_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn2_slave sample2_master_inv ckr_buf sample2_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np2_slave sample2_master_inv ckr_inv sample2_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np2_slave_inv sample2_slave_inv sample2_slave VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn2_slave_inv sample2_slave_inv sample2_slave VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np2_slave_loop sample2_slave_loop sample2_slave_inv VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn2_slave_loop sample2_slave_loop sample2_slave_inv VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn2_slave_hold sample2_slave_loop ckr_inv sample2_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np2_slave_hold sample2_slave_loop ckr_buf sample2_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np2_out CNT_Q2 sample2_slave_inv VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ drives the logic input and its wire
Nn2_out CNT_Q2 sample2_slave_inv VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ drives the logic input and its wire

* Sample bit 3
Np3_in sample3_in bit3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ isolates the ripple node from the latch
Nn3_in sample3_in bit3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ isolates the ripple node from the latch
Nn3_master sample3_in ckr_inv sample3_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np3_master sample3_in ckr_buf sample3_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np3_master_inv sample3_master_inv sample3_master VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn3_master_inv sample3_master_inv sample3_master VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np3_master_loop sample3_master_loop sample3_master_inv VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn3_master_loop sample3_master_loop sample3_master_inv VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn3_master_hold sample3_master_loop ckr_buf sample3_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np3_master_hold sample3_master_loop ckr_inv sample3_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn3_slave sample3_master_inv ckr_buf sample3_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np3_slave sample3_master_inv ckr_inv sample3_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np3_slave_inv sample3_slave_inv sample3_slave VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn3_slave_inv sample3_slave_inv sample3_slave VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np3_slave_loop sample3_slave_loop sample3_slave_inv VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn3_slave_loop sample3_slave_loop sample3_slave_inv VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn3_slave_hold sample3_slave_loop ckr_inv sample3_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np3_slave_hold sample3_slave_loop ckr_buf sample3_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np3_out CNT_Q3 sample3_slave VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ drives the logic input and its wire
Nn3_out CNT_Q3 sample3_slave VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ drives the logic input and its wire

* Sample bit 4
Np4_in sample4_in bit4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ isolates the ripple node from the latch
Nn4_in sample4_in bit4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ isolates the ripple node from the latch
Nn4_master sample4_in ckr_inv sample4_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np4_master sample4_in ckr_buf sample4_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np4_master_inv sample4_master_inv sample4_master VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn4_master_inv sample4_master_inv sample4_master VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np4_master_loop sample4_master_loop sample4_master_inv VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn4_master_loop sample4_master_loop sample4_master_inv VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn4_master_hold sample4_master_loop ckr_buf sample4_master VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np4_master_hold sample4_master_loop ckr_inv sample4_master VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn4_slave sample4_master_inv ckr_buf sample4_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np4_slave sample4_master_inv ckr_inv sample4_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np4_slave_inv sample4_slave_inv sample4_slave VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Nn4_slave_inv sample4_slave_inv sample4_slave VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np4_slave_loop sample4_slave_loop sample4_slave_inv VDD VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn4_slave_loop sample4_slave_loop sample4_slave_inv VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum keeper
Nn4_slave_hold sample4_slave_loop ckr_inv sample4_slave VSS nmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np4_slave_hold sample4_slave_loop ckr_buf sample4_slave VDD pmos_lvt l=20n nfin=1 delvtrand=0 $ minimum
Np4_out CNT_Q4 sample4_slave_inv VDD VDD pmos_lvt l=20n nfin=2 delvtrand=0 $ drives the logic input and its wire
Nn4_out CNT_Q4 sample4_slave_inv VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0 $ drives the logic input and its wire

* Load the local nets
Cw_bit0_stack1 bit0_stack1 VSS {cwire*cap_scale}
Cw_bit0_stage1 bit0_stage1 VSS {cwire*cap_scale}
Cw_bit0_stack2 bit0_stack2 VSS {cwire*cap_scale}
Cw_bit0_stage2 bit0_stage2 VSS {cwire*cap_scale}
Cw_bit0_stack3 bit0_stack3 VSS {cwire*cap_scale}
Cw_bit0 bit0 VSS {cwire*cap_scale}
Cw_bit1_stack1 bit1_stack1 VSS {cwire*cap_scale}
Cw_bit1_stage1 bit1_stage1 VSS {cwire*cap_scale}
Cw_bit1_stack2 bit1_stack2 VSS {cwire*cap_scale}
Cw_bit1_stage2 bit1_stage2 VSS {cwire*cap_scale}
Cw_bit1_stack3 bit1_stack3 VSS {cwire*cap_scale}
Cw_bit1 bit1 VSS {cwire*cap_scale}
Cw_bit2_stack1 bit2_stack1 VSS {cwire*cap_scale}
Cw_bit2_stage1 bit2_stage1 VSS {cwire*cap_scale}
Cw_bit2_stack2 bit2_stack2 VSS {cwire*cap_scale}
Cw_bit2_stage2 bit2_stage2 VSS {cwire*cap_scale}
Cw_bit2_stack3 bit2_stack3 VSS {cwire*cap_scale}
Cw_bit2 bit2 VSS {cwire*cap_scale}
Cw_bit3_stack1 bit3_stack1 VSS {cwire*cap_scale}
Cw_bit3_stage1 bit3_stage1 VSS {cwire*cap_scale}
Cw_bit3_stack2 bit3_stack2 VSS {cwire*cap_scale}
Cw_bit3_stage2 bit3_stage2 VSS {cwire*cap_scale}
Cw_bit3_stack3 bit3_stack3 VSS {cwire*cap_scale}
Cw_bit3 bit3 VSS {cwire*cap_scale}
Cw_bit4_stack1 bit4_stack1 VSS {cwire*cap_scale}
Cw_bit4_stage1 bit4_stage1 VSS {cwire*cap_scale}
Cw_bit4_stack2 bit4_stack2 VSS {cwire*cap_scale}
Cw_bit4_stage2 bit4_stage2 VSS {cwire*cap_scale}
Cw_bit4_stack3 bit4_stack3 VSS {cwire*cap_scale}
Cw_bit4 bit4 VSS {cwire*cap_scale}
Cw_ckr_inv ckr_inv VSS {cwire*cap_scale}
Cw_ckr_buf ckr_buf VSS {cwire*cap_scale}
Cw_sample0_in sample0_in VSS {cwire*cap_scale}
Cw_sample0_master sample0_master VSS {cwire*cap_scale}
Cw_sample0_master_inv sample0_master_inv VSS {cwire*cap_scale}
Cw_sample0_master_loop sample0_master_loop VSS {cwire*cap_scale}
Cw_sample0_slave sample0_slave VSS {cwire*cap_scale}
Cw_sample0_slave_inv sample0_slave_inv VSS {cwire*cap_scale}
Cw_sample0_slave_loop sample0_slave_loop VSS {cwire*cap_scale}
Cw_sample1_in sample1_in VSS {cwire*cap_scale}
Cw_sample1_master sample1_master VSS {cwire*cap_scale}
Cw_sample1_master_inv sample1_master_inv VSS {cwire*cap_scale}
Cw_sample1_master_loop sample1_master_loop VSS {cwire*cap_scale}
Cw_sample1_slave sample1_slave VSS {cwire*cap_scale}
Cw_sample1_slave_inv sample1_slave_inv VSS {cwire*cap_scale}
Cw_sample1_slave_loop sample1_slave_loop VSS {cwire*cap_scale}
Cw_sample2_in sample2_in VSS {cwire*cap_scale}
Cw_sample2_master sample2_master VSS {cwire*cap_scale}
Cw_sample2_master_inv sample2_master_inv VSS {cwire*cap_scale}
Cw_sample2_master_loop sample2_master_loop VSS {cwire*cap_scale}
Cw_sample2_slave sample2_slave VSS {cwire*cap_scale}
Cw_sample2_slave_inv sample2_slave_inv VSS {cwire*cap_scale}
Cw_sample2_slave_loop sample2_slave_loop VSS {cwire*cap_scale}
Cw_sample3_in sample3_in VSS {cwire*cap_scale}
Cw_sample3_master sample3_master VSS {cwire*cap_scale}
Cw_sample3_master_inv sample3_master_inv VSS {cwire*cap_scale}
Cw_sample3_master_loop sample3_master_loop VSS {cwire*cap_scale}
Cw_sample3_slave sample3_slave VSS {cwire*cap_scale}
Cw_sample3_slave_inv sample3_slave_inv VSS {cwire*cap_scale}
Cw_sample3_slave_loop sample3_slave_loop VSS {cwire*cap_scale}
Cw_sample4_in sample4_in VSS {cwire*cap_scale}
Cw_sample4_master sample4_master VSS {cwire*cap_scale}
Cw_sample4_master_inv sample4_master_inv VSS {cwire*cap_scale}
Cw_sample4_master_loop sample4_master_loop VSS {cwire*cap_scale}
Cw_sample4_slave sample4_slave VSS {cwire*cap_scale}
Cw_sample4_slave_inv sample4_slave_inv VSS {cwire*cap_scale}
Cw_sample4_slave_loop sample4_slave_loop VSS {cwire*cap_scale}

.ends counter
