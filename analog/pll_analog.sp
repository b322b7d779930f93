* PLL analog top
.subckt pll_analog
+ VDD VSS FREF_IN DCO_EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 FINE0
+ FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12
+ FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24
+ FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31 FINE32 FINE33 FINE34 FINE35 FINE36
+ FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47 FINE48
+ FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59 FINE60
+ FINE61 FINE62 FINE63 FINE64 FINE65 FINE66 FINE67 FINE68 FINE69 FINE70 FINE71 FINE72
+ FINE73 FINE74 FINE75 FINE76 FINE77 FINE78 FINE79 FINE80 FINE81 FINE82 FINE83 FINE84
+ FINE85 FINE86 FINE87 FINE88 FINE89 FINE90 FINE91 FINE92 FINE93 FINE94 FINE95 FINE96
+ FINE97 FINE98 FINE99 FINE100 FINE101 FINE102 FINE103 FINE104 FINE105 FINE106 FINE107 FINE108
+ FINE109 FINE110 FINE111 FINE112 FINE113 FINE114 FINE115 FINE116 FINE117 FINE118 FINE119 FINE120
+ FINE121 FINE122 FINE123 FINE124 FINE125 FINE126 CLK_OUT FREF_L TDC_Q0 TDC_Q1 TDC_Q2 TDC_Q3
+ TDC_Q4 TDC_Q5 TDC_Q6 TDC_Q7 TDC_Q8 TDC_Q9 TDC_Q10 TDC_Q11 TDC_Q12 TDC_Q13 TDC_Q14 TDC_Q15
+ TDC_Q16 TDC_Q17 TDC_Q18 TDC_Q19 TDC_Q20 TDC_Q21 TDC_Q22 TDC_Q23 TDC_Q24 TDC_Q25 TDC_Q26 TDC_Q27
+ TDC_Q28 TDC_Q29 TDC_Q30 TDC_Q31 TDC_Q32 TDC_Q33 TDC_Q34 TDC_Q35 TDC_Q36 TDC_Q37 TDC_Q38 TDC_Q39
+ TDC_Q40 TDC_Q41 TDC_Q42 TDC_Q43 TDC_Q44 TDC_Q45 TDC_Q46 TDC_Q47 CNT_Q0 CNT_Q1 CNT_Q2 CNT_Q3
+ CNT_Q4
+ params: cwire=0.15f

* reference branches
xrefbuf VDD VSS FREF_IN FREF_L FREF_T FREF_R refbuf cwire={cwire}

* oscillator and its four taps
xdco VDD VSS DCO_EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11
+ FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19 FINE20 FINE21 FINE22 FINE23
+ FINE24 FINE25 FINE26 FINE27 FINE28 FINE29 FINE30 FINE31 FINE32 FINE33 FINE34 FINE35
+ FINE36 FINE37 FINE38 FINE39 FINE40 FINE41 FINE42 FINE43 FINE44 FINE45 FINE46 FINE47
+ FINE48 FINE49 FINE50 FINE51 FINE52 FINE53 FINE54 FINE55 FINE56 FINE57 FINE58 FINE59
+ FINE60 FINE61 FINE62 FINE63 FINE64 FINE65 FINE66 FINE67 FINE68 FINE69 FINE70 FINE71
+ FINE72 FINE73 FINE74 FINE75 FINE76 FINE77 FINE78 FINE79 FINE80 FINE81 FINE82 FINE83
+ FINE84 FINE85 FINE86 FINE87 FINE88 FINE89 FINE90 FINE91 FINE92 FINE93 FINE94 FINE95
+ FINE96 FINE97 FINE98 FINE99 FINE100 FINE101 FINE102 FINE103 FINE104 FINE105 FINE106 FINE107
+ FINE108 FINE109 FINE110 FINE111 FINE112 FINE113 FINE114 FINE115 FINE116 FINE117 FINE118 FINE119
+ FINE120 FINE121 FINE122 FINE123 FINE124 FINE125 FINE126
+ DCO_O DCO_C DCO_T DCO_R dco cwire={cwire}

* phase detection
xtdc VDD VSS DCO_T FREF_T
+ TDC_Q0 TDC_Q1 TDC_Q2 TDC_Q3 TDC_Q4 TDC_Q5 TDC_Q6 TDC_Q7 TDC_Q8 TDC_Q9 TDC_Q10 TDC_Q11
+ TDC_Q12 TDC_Q13 TDC_Q14 TDC_Q15 TDC_Q16 TDC_Q17 TDC_Q18 TDC_Q19 TDC_Q20 TDC_Q21 TDC_Q22 TDC_Q23
+ TDC_Q24 TDC_Q25 TDC_Q26 TDC_Q27 TDC_Q28 TDC_Q29 TDC_Q30 TDC_Q31 TDC_Q32 TDC_Q33 TDC_Q34 TDC_Q35
+ TDC_Q36 TDC_Q37 TDC_Q38 TDC_Q39 TDC_Q40 TDC_Q41 TDC_Q42 TDC_Q43 TDC_Q44 TDC_Q45 TDC_Q46 TDC_Q47
+ tdc cwire={cwire}
xretimer VDD VSS FREF_R DCO_R CKR retimer cwire={cwire}
xcounter VDD VSS DCO_C CKR CNT_Q0 CNT_Q1 CNT_Q2 CNT_Q3 CNT_Q4 counter cwire={cwire}

* clock spine driver
xoutbuf VDD VSS DCO_O CLK_OUT outbuf cwire={cwire}

* joining wires
Cw_fref_t FREF_T VSS {cwire*cap_scale}
Cw_fref_r FREF_R VSS {cwire*cap_scale}
Cw_ckr CKR VSS {cwire*cap_scale}
Cw_dco_o DCO_O VSS {cwire*cap_scale}
Cw_dco_c DCO_C VSS {cwire*cap_scale}
Cw_dco_t DCO_T VSS {cwire*cap_scale}
Cw_dco_r DCO_R VSS {cwire*cap_scale}
.ends pll_analog
