.subckt dco band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21
+ fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34
+ fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60
+ fine61 fine62 fine63 fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73
+ fine74 fine75 fine76 fine77 fine78 fine79 fine80 fine81 fine82 fine83 fine84 fine85 fine86
+ fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95 fine96 fine97 fine98 fine99
+ fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111
+ fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123
+ fine124 fine125 fine126 fine127 fine128 fine129 fine130 fine131 fine132 fine133 fine134 fine135
+ fine136 fine137 fine138 fine139 fine140 fine141 fine142 fine143 fine144 fine145 fine146 fine147
+ fine148 fine149 fine150 fine151 fine152 fine153 fine154 fine155 fine156 fine157 fine158 fine159
+ fine160 fine161 fine162 fine163 fine164 fine165 fine166 fine167 fine168 fine169 fine170 fine171
+ fine172 fine173 fine174 fine175 fine176 fine177 fine178 fine179 fine180 fine181 fine182 fine183
+ fine184 fine185 fine186 fine187 fine188 fine189 fine190 fine191 en ck vdd vss

* CODE TO FREQUENCY
* The line sums are kept out of the division. One expression over all 198 lines gave every
* line a derivative carrying the whole denominator and nearly doubled the run time.
bband band_code 0 v = u(v(band0,vss)-{vdd/2}) +2*u(v(band1,vss)-{vdd/2})
+ +4*u(v(band2,vss)-{vdd/2}) +8*u(v(band3,vss)-{vdd/2}) +16*u(v(band4,vss)-{vdd/2})
+ +32*u(v(band5,vss)-{vdd/2})
bfine fine_code 0 v = u(v(fine0,vss)-{vdd/2}) +u(v(fine1,vss)-{vdd/2}) +u(v(fine2,vss)-{vdd/2})
+ +u(v(fine3,vss)-{vdd/2}) +u(v(fine4,vss)-{vdd/2}) +u(v(fine5,vss)-{vdd/2})
+ +u(v(fine6,vss)-{vdd/2}) +u(v(fine7,vss)-{vdd/2}) +u(v(fine8,vss)-{vdd/2})
+ +u(v(fine9,vss)-{vdd/2}) +u(v(fine10,vss)-{vdd/2}) +u(v(fine11,vss)-{vdd/2})
+ +u(v(fine12,vss)-{vdd/2}) +u(v(fine13,vss)-{vdd/2}) +u(v(fine14,vss)-{vdd/2})
+ +u(v(fine15,vss)-{vdd/2}) +u(v(fine16,vss)-{vdd/2}) +u(v(fine17,vss)-{vdd/2})
+ +u(v(fine18,vss)-{vdd/2}) +u(v(fine19,vss)-{vdd/2}) +u(v(fine20,vss)-{vdd/2})
+ +u(v(fine21,vss)-{vdd/2}) +u(v(fine22,vss)-{vdd/2}) +u(v(fine23,vss)-{vdd/2})
+ +u(v(fine24,vss)-{vdd/2}) +u(v(fine25,vss)-{vdd/2}) +u(v(fine26,vss)-{vdd/2})
+ +u(v(fine27,vss)-{vdd/2}) +u(v(fine28,vss)-{vdd/2}) +u(v(fine29,vss)-{vdd/2})
+ +u(v(fine30,vss)-{vdd/2}) +u(v(fine31,vss)-{vdd/2}) +u(v(fine32,vss)-{vdd/2})
+ +u(v(fine33,vss)-{vdd/2}) +u(v(fine34,vss)-{vdd/2}) +u(v(fine35,vss)-{vdd/2})
+ +u(v(fine36,vss)-{vdd/2}) +u(v(fine37,vss)-{vdd/2}) +u(v(fine38,vss)-{vdd/2})
+ +u(v(fine39,vss)-{vdd/2}) +u(v(fine40,vss)-{vdd/2}) +u(v(fine41,vss)-{vdd/2})
+ +u(v(fine42,vss)-{vdd/2}) +u(v(fine43,vss)-{vdd/2}) +u(v(fine44,vss)-{vdd/2})
+ +u(v(fine45,vss)-{vdd/2}) +u(v(fine46,vss)-{vdd/2}) +u(v(fine47,vss)-{vdd/2})
+ +u(v(fine48,vss)-{vdd/2}) +u(v(fine49,vss)-{vdd/2}) +u(v(fine50,vss)-{vdd/2})
+ +u(v(fine51,vss)-{vdd/2}) +u(v(fine52,vss)-{vdd/2}) +u(v(fine53,vss)-{vdd/2})
+ +u(v(fine54,vss)-{vdd/2}) +u(v(fine55,vss)-{vdd/2}) +u(v(fine56,vss)-{vdd/2})
+ +u(v(fine57,vss)-{vdd/2}) +u(v(fine58,vss)-{vdd/2}) +u(v(fine59,vss)-{vdd/2})
+ +u(v(fine60,vss)-{vdd/2}) +u(v(fine61,vss)-{vdd/2}) +u(v(fine62,vss)-{vdd/2})
+ +u(v(fine63,vss)-{vdd/2}) +u(v(fine64,vss)-{vdd/2}) +u(v(fine65,vss)-{vdd/2})
+ +u(v(fine66,vss)-{vdd/2}) +u(v(fine67,vss)-{vdd/2}) +u(v(fine68,vss)-{vdd/2})
+ +u(v(fine69,vss)-{vdd/2}) +u(v(fine70,vss)-{vdd/2}) +u(v(fine71,vss)-{vdd/2})
+ +u(v(fine72,vss)-{vdd/2}) +u(v(fine73,vss)-{vdd/2}) +u(v(fine74,vss)-{vdd/2})
+ +u(v(fine75,vss)-{vdd/2}) +u(v(fine76,vss)-{vdd/2}) +u(v(fine77,vss)-{vdd/2})
+ +u(v(fine78,vss)-{vdd/2}) +u(v(fine79,vss)-{vdd/2}) +u(v(fine80,vss)-{vdd/2})
+ +u(v(fine81,vss)-{vdd/2}) +u(v(fine82,vss)-{vdd/2}) +u(v(fine83,vss)-{vdd/2})
+ +u(v(fine84,vss)-{vdd/2}) +u(v(fine85,vss)-{vdd/2}) +u(v(fine86,vss)-{vdd/2})
+ +u(v(fine87,vss)-{vdd/2}) +u(v(fine88,vss)-{vdd/2}) +u(v(fine89,vss)-{vdd/2})
+ +u(v(fine90,vss)-{vdd/2}) +u(v(fine91,vss)-{vdd/2}) +u(v(fine92,vss)-{vdd/2})
+ +u(v(fine93,vss)-{vdd/2}) +u(v(fine94,vss)-{vdd/2}) +u(v(fine95,vss)-{vdd/2})
+ +u(v(fine96,vss)-{vdd/2}) +u(v(fine97,vss)-{vdd/2}) +u(v(fine98,vss)-{vdd/2})
+ +u(v(fine99,vss)-{vdd/2}) +u(v(fine100,vss)-{vdd/2}) +u(v(fine101,vss)-{vdd/2})
+ +u(v(fine102,vss)-{vdd/2}) +u(v(fine103,vss)-{vdd/2}) +u(v(fine104,vss)-{vdd/2})
+ +u(v(fine105,vss)-{vdd/2}) +u(v(fine106,vss)-{vdd/2}) +u(v(fine107,vss)-{vdd/2})
+ +u(v(fine108,vss)-{vdd/2}) +u(v(fine109,vss)-{vdd/2}) +u(v(fine110,vss)-{vdd/2})
+ +u(v(fine111,vss)-{vdd/2}) +u(v(fine112,vss)-{vdd/2}) +u(v(fine113,vss)-{vdd/2})
+ +u(v(fine114,vss)-{vdd/2}) +u(v(fine115,vss)-{vdd/2}) +u(v(fine116,vss)-{vdd/2})
+ +u(v(fine117,vss)-{vdd/2}) +u(v(fine118,vss)-{vdd/2}) +u(v(fine119,vss)-{vdd/2})
+ +u(v(fine120,vss)-{vdd/2}) +u(v(fine121,vss)-{vdd/2}) +u(v(fine122,vss)-{vdd/2})
+ +u(v(fine123,vss)-{vdd/2}) +u(v(fine124,vss)-{vdd/2}) +u(v(fine125,vss)-{vdd/2})
+ +u(v(fine126,vss)-{vdd/2}) +u(v(fine127,vss)-{vdd/2}) +u(v(fine128,vss)-{vdd/2})
+ +u(v(fine129,vss)-{vdd/2}) +u(v(fine130,vss)-{vdd/2}) +u(v(fine131,vss)-{vdd/2})
+ +u(v(fine132,vss)-{vdd/2}) +u(v(fine133,vss)-{vdd/2}) +u(v(fine134,vss)-{vdd/2})
+ +u(v(fine135,vss)-{vdd/2}) +u(v(fine136,vss)-{vdd/2}) +u(v(fine137,vss)-{vdd/2})
+ +u(v(fine138,vss)-{vdd/2}) +u(v(fine139,vss)-{vdd/2}) +u(v(fine140,vss)-{vdd/2})
+ +u(v(fine141,vss)-{vdd/2}) +u(v(fine142,vss)-{vdd/2}) +u(v(fine143,vss)-{vdd/2})
+ +u(v(fine144,vss)-{vdd/2}) +u(v(fine145,vss)-{vdd/2}) +u(v(fine146,vss)-{vdd/2})
+ +u(v(fine147,vss)-{vdd/2}) +u(v(fine148,vss)-{vdd/2}) +u(v(fine149,vss)-{vdd/2})
+ +u(v(fine150,vss)-{vdd/2}) +u(v(fine151,vss)-{vdd/2}) +u(v(fine152,vss)-{vdd/2})
+ +u(v(fine153,vss)-{vdd/2}) +u(v(fine154,vss)-{vdd/2}) +u(v(fine155,vss)-{vdd/2})
+ +u(v(fine156,vss)-{vdd/2}) +u(v(fine157,vss)-{vdd/2}) +u(v(fine158,vss)-{vdd/2})
+ +u(v(fine159,vss)-{vdd/2}) +u(v(fine160,vss)-{vdd/2}) +u(v(fine161,vss)-{vdd/2})
+ +u(v(fine162,vss)-{vdd/2}) +u(v(fine163,vss)-{vdd/2}) +u(v(fine164,vss)-{vdd/2})
+ +u(v(fine165,vss)-{vdd/2}) +u(v(fine166,vss)-{vdd/2}) +u(v(fine167,vss)-{vdd/2})
+ +u(v(fine168,vss)-{vdd/2}) +u(v(fine169,vss)-{vdd/2}) +u(v(fine170,vss)-{vdd/2})
+ +u(v(fine171,vss)-{vdd/2}) +u(v(fine172,vss)-{vdd/2}) +u(v(fine173,vss)-{vdd/2})
+ +u(v(fine174,vss)-{vdd/2}) +u(v(fine175,vss)-{vdd/2}) +u(v(fine176,vss)-{vdd/2})
+ +u(v(fine177,vss)-{vdd/2}) +u(v(fine178,vss)-{vdd/2}) +u(v(fine179,vss)-{vdd/2})
+ +u(v(fine180,vss)-{vdd/2}) +u(v(fine181,vss)-{vdd/2}) +u(v(fine182,vss)-{vdd/2})
+ +u(v(fine183,vss)-{vdd/2}) +u(v(fine184,vss)-{vdd/2}) +u(v(fine185,vss)-{vdd/2})
+ +u(v(fine186,vss)-{vdd/2}) +u(v(fine187,vss)-{vdd/2}) +u(v(fine188,vss)-{vdd/2})
+ +u(v(fine189,vss)-{vdd/2}) +u(v(fine190,vss)-{vdd/2}) +u(v(fine191,vss)-{vdd/2})

* BAND TABLE
* Every band's period at fine code 0 and 192, from the dco bench at the deck's corner. The deck
* includes one table written by tools/gen_dco_table.sh ahead of this view, because carries differ
* from ordinary band steps. Within a band the period is linear in the fine code.
btop top 0 v = pwl(v(band_code), 0, {dco_top_0}, 1, {dco_top_1}, 2, {dco_top_2}, 3, {dco_top_3},
+ 4, {dco_top_4}, 5, {dco_top_5}, 6, {dco_top_6}, 7, {dco_top_7}, 8, {dco_top_8}, 9, {dco_top_9},
+ 10, {dco_top_10}, 11, {dco_top_11}, 12, {dco_top_12}, 13, {dco_top_13}, 14, {dco_top_14},
+ 15, {dco_top_15}, 16, {dco_top_16}, 17, {dco_top_17}, 18, {dco_top_18}, 19, {dco_top_19},
+ 20, {dco_top_20}, 21, {dco_top_21}, 22, {dco_top_22}, 23, {dco_top_23}, 24, {dco_top_24},
+ 25, {dco_top_25}, 26, {dco_top_26}, 27, {dco_top_27}, 28, {dco_top_28}, 29, {dco_top_29},
+ 30, {dco_top_30}, 31, {dco_top_31}, 32, {dco_top_32}, 33, {dco_top_33}, 34, {dco_top_34},
+ 35, {dco_top_35}, 36, {dco_top_36}, 37, {dco_top_37}, 38, {dco_top_38}, 39, {dco_top_39},
+ 40, {dco_top_40}, 41, {dco_top_41}, 42, {dco_top_42}, 43, {dco_top_43}, 44, {dco_top_44},
+ 45, {dco_top_45}, 46, {dco_top_46}, 47, {dco_top_47}, 48, {dco_top_48}, 49, {dco_top_49},
+ 50, {dco_top_50}, 51, {dco_top_51}, 52, {dco_top_52}, 53, {dco_top_53}, 54, {dco_top_54},
+ 55, {dco_top_55}, 56, {dco_top_56}, 57, {dco_top_57}, 58, {dco_top_58}, 59, {dco_top_59},
+ 60, {dco_top_60}, 61, {dco_top_61}, 62, {dco_top_62}, 63, {dco_top_63})
bbottom bottom 0 v = pwl(v(band_code), 0, {dco_bottom_0}, 1, {dco_bottom_1}, 2, {dco_bottom_2},
+ 3, {dco_bottom_3}, 4, {dco_bottom_4}, 5, {dco_bottom_5}, 6, {dco_bottom_6}, 7, {dco_bottom_7},
+ 8, {dco_bottom_8}, 9, {dco_bottom_9}, 10, {dco_bottom_10}, 11, {dco_bottom_11},
+ 12, {dco_bottom_12}, 13, {dco_bottom_13}, 14, {dco_bottom_14}, 15, {dco_bottom_15},
+ 16, {dco_bottom_16}, 17, {dco_bottom_17}, 18, {dco_bottom_18}, 19, {dco_bottom_19},
+ 20, {dco_bottom_20}, 21, {dco_bottom_21}, 22, {dco_bottom_22}, 23, {dco_bottom_23},
+ 24, {dco_bottom_24}, 25, {dco_bottom_25}, 26, {dco_bottom_26}, 27, {dco_bottom_27},
+ 28, {dco_bottom_28}, 29, {dco_bottom_29}, 30, {dco_bottom_30}, 31, {dco_bottom_31},
+ 32, {dco_bottom_32}, 33, {dco_bottom_33}, 34, {dco_bottom_34}, 35, {dco_bottom_35},
+ 36, {dco_bottom_36}, 37, {dco_bottom_37}, 38, {dco_bottom_38}, 39, {dco_bottom_39},
+ 40, {dco_bottom_40}, 41, {dco_bottom_41}, 42, {dco_bottom_42}, 43, {dco_bottom_43},
+ 44, {dco_bottom_44}, 45, {dco_bottom_45}, 46, {dco_bottom_46}, 47, {dco_bottom_47},
+ 48, {dco_bottom_48}, 49, {dco_bottom_49}, 50, {dco_bottom_50}, 51, {dco_bottom_51},
+ 52, {dco_bottom_52}, 53, {dco_bottom_53}, 54, {dco_bottom_54}, 55, {dco_bottom_55},
+ 56, {dco_bottom_56}, 57, {dco_bottom_57}, 58, {dco_bottom_58}, 59, {dco_bottom_59},
+ 60, {dco_bottom_60}, 61, {dco_bottom_61}, 62, {dco_bottom_62}, 63, {dco_bottom_63})

* The control node carries the frequency in GHz. It drops to 1e-12 rather than 0 while the
* ring is stopped, because d_osc needs a positive frequency.
bcontrol control 0 v = 1e-12 + v(running)/(v(top) + (v(bottom) - v(top))*v(fine_code)/192)

* OSCILLATOR
* d_osc reads the control three quarters of the way into each half period and sets the next
* edge from it. A code change therefore shows within one cycle and the phase never drifts.
aoscillator control ring dco_oscillator

* START AND STOP
* The ring restarts with a rising edge at the first time step that sees the control back up,
* so ck rises half an edge and a few ps after en crosses vdd/2. A stop takes effect at the
* next falling edge of the ring, and en must stay low at least one period for the next start
* to be clean. ck itself follows en at once.
aslice [%vd(en vss)] [enable] dco_slicer
aring_bar ring ring_bar dco_gate_inverter
ahold enable ring_bar null null enable_held null dco_flop
arun [enable enable_held] run dco_or
arun_bridge [run] [running] dco_run_bridge
agate [ring enable] ck_digital dco_and
adrive [ck_digital] [%vd(ck vss)] dco_driver

.model dco_oscillator d_osc(cntl_array=[0 100] freq_array=[1e-3 100e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-15 fall_delay=1e-15)
.model dco_slicer adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model dco_gate_inverter d_inverter(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model dco_flop d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15
+ fall_delay=1e-15 ic=0)
.model dco_or d_or(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model dco_and d_and(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model dco_run_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0
+ t_rise=1e-15 t_fall=1e-15)
.model dco_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=15p t_fall=15p)

.ends dco
