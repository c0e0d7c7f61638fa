nosgear logic co-simulation smoke test

.param vdd=0.7

* LOGIC
abridge_in [ref div early reset] [d_ref d_div d_early d_reset] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

acore [d_ref d_div d_early d_reset] [d_band5 d_band4 d_band3 d_band2 d_band1 d_band0 d_en d_p3
+ d_p2 d_p1 d_p0 d_ext d_restart d_lock d_gear d_rail d_code7 d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 d_level11 d_level10 d_level9 d_level8 d_level7 d_level6 d_level5
+ d_level4 d_level3 d_level2 d_level1 d_level0 d_fine191 d_fine190 d_fine189 d_fine188 d_fine187
+ d_fine186 d_fine185 d_fine184 d_fine183 d_fine182 d_fine181 d_fine180 d_fine179 d_fine178
+ d_fine177 d_fine176 d_fine175 d_fine174 d_fine173 d_fine172 d_fine171 d_fine170 d_fine169
+ d_fine168 d_fine167 d_fine166 d_fine165 d_fine164 d_fine163 d_fine162 d_fine161 d_fine160
+ d_fine159 d_fine158 d_fine157 d_fine156 d_fine155 d_fine154 d_fine153 d_fine152 d_fine151
+ d_fine150 d_fine149 d_fine148 d_fine147 d_fine146 d_fine145 d_fine144 d_fine143 d_fine142
+ d_fine141 d_fine140 d_fine139 d_fine138 d_fine137 d_fine136 d_fine135 d_fine134 d_fine133
+ d_fine132 d_fine131 d_fine130 d_fine129 d_fine128 d_fine127 d_fine126 d_fine125 d_fine124
+ d_fine123 d_fine122 d_fine121 d_fine120 d_fine119 d_fine118 d_fine117 d_fine116 d_fine115
+ d_fine114 d_fine113 d_fine112 d_fine111 d_fine110 d_fine109 d_fine108 d_fine107 d_fine106
+ d_fine105 d_fine104 d_fine103 d_fine102 d_fine101 d_fine100 d_fine99 d_fine98 d_fine97
+ d_fine96 d_fine95 d_fine94 d_fine93 d_fine92 d_fine91 d_fine90 d_fine89 d_fine88 d_fine87
+ d_fine86 d_fine85 d_fine84 d_fine83 d_fine82 d_fine81 d_fine80 d_fine79 d_fine78 d_fine77
+ d_fine76 d_fine75 d_fine74 d_fine73 d_fine72 d_fine71 d_fine70 d_fine69 d_fine68 d_fine67
+ d_fine66 d_fine65 d_fine64 d_fine63 d_fine62 d_fine61 d_fine60 d_fine59 d_fine58 d_fine57
+ d_fine56 d_fine55 d_fine54 d_fine53 d_fine52 d_fine51 d_fine50 d_fine49 d_fine48 d_fine47
+ d_fine46 d_fine45 d_fine44 d_fine43 d_fine42 d_fine41 d_fine40 d_fine39 d_fine38 d_fine37
+ d_fine36 d_fine35 d_fine34 d_fine33 d_fine32 d_fine31 d_fine30 d_fine29 d_fine28 d_fine27
+ d_fine26 d_fine25 d_fine24 d_fine23 d_fine22 d_fine21 d_fine20 d_fine19 d_fine18 d_fine17
+ d_fine16 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6
+ d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0] nosgear_logic
* The early run of 24 cycles is sized for wide gains of 12/16 LSB and 128/4096 LSB a cycle,
* which move the fine code past the sigma-delta's dither. At the reset values (4 and 64) the
* level rises by 0.6 LSB only and a single sample can still read the preset code.
.model nosgear_logic d_cosim simulation="ivlng" delay=50p
+ sim_args=["nosgear_cosim" "+divide_ratio=16" "+lock_window=16" "+shift_disable=0"
+ "+kp_wide=12" "+ki_wide=128" "+preset_band=20" "+preset_fine=1536"]

abridge_control [d_band5 d_band4 d_band3 d_band2 d_band1 d_band0 d_en d_p3 d_p2 d_p1 d_p0 d_ext
+ d_restart]
+ [band5 band4 band3 band2 band1 band0 en p3 p2 p1 p0 ext restart] bridge_out
abridge_status [d_lock d_gear d_rail d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_level11 d_level10 d_level9 d_level8 d_level7 d_level6 d_level5 d_level4 d_level3
+ d_level2 d_level1 d_level0]
+ [lock gear rail code7 code6 code5 code4 code3 code2 code1 code0 level11 level10 level9 level8
+ level7 level6 level5 level4 level3 level2 level1 level0] bridge_out
abridge_fine5 [d_fine191 d_fine190 d_fine189 d_fine188 d_fine187 d_fine186 d_fine185 d_fine184
+ d_fine183 d_fine182 d_fine181 d_fine180 d_fine179 d_fine178 d_fine177 d_fine176 d_fine175
+ d_fine174 d_fine173 d_fine172 d_fine171 d_fine170 d_fine169 d_fine168 d_fine167 d_fine166
+ d_fine165 d_fine164 d_fine163 d_fine162 d_fine161 d_fine160]
+ [fine191 fine190 fine189 fine188 fine187 fine186 fine185 fine184 fine183 fine182 fine181
+ fine180 fine179 fine178 fine177 fine176 fine175 fine174 fine173 fine172 fine171 fine170
+ fine169 fine168 fine167 fine166 fine165 fine164 fine163 fine162 fine161 fine160] bridge_out
abridge_fine4 [d_fine159 d_fine158 d_fine157 d_fine156 d_fine155 d_fine154 d_fine153 d_fine152
+ d_fine151 d_fine150 d_fine149 d_fine148 d_fine147 d_fine146 d_fine145 d_fine144 d_fine143
+ d_fine142 d_fine141 d_fine140 d_fine139 d_fine138 d_fine137 d_fine136 d_fine135 d_fine134
+ d_fine133 d_fine132 d_fine131 d_fine130 d_fine129 d_fine128]
+ [fine159 fine158 fine157 fine156 fine155 fine154 fine153 fine152 fine151 fine150 fine149
+ fine148 fine147 fine146 fine145 fine144 fine143 fine142 fine141 fine140 fine139 fine138
+ fine137 fine136 fine135 fine134 fine133 fine132 fine131 fine130 fine129 fine128] bridge_out
abridge_fine3 [d_fine127 d_fine126 d_fine125 d_fine124 d_fine123 d_fine122 d_fine121 d_fine120
+ d_fine119 d_fine118 d_fine117 d_fine116 d_fine115 d_fine114 d_fine113 d_fine112 d_fine111
+ d_fine110 d_fine109 d_fine108 d_fine107 d_fine106 d_fine105 d_fine104 d_fine103 d_fine102
+ d_fine101 d_fine100 d_fine99 d_fine98 d_fine97 d_fine96]
+ [fine127 fine126 fine125 fine124 fine123 fine122 fine121 fine120 fine119 fine118 fine117
+ fine116 fine115 fine114 fine113 fine112 fine111 fine110 fine109 fine108 fine107 fine106
+ fine105 fine104 fine103 fine102 fine101 fine100 fine99 fine98 fine97 fine96] bridge_out
abridge_fine2 [d_fine95 d_fine94 d_fine93 d_fine92 d_fine91 d_fine90 d_fine89 d_fine88 d_fine87
+ d_fine86 d_fine85 d_fine84 d_fine83 d_fine82 d_fine81 d_fine80 d_fine79 d_fine78 d_fine77
+ d_fine76 d_fine75 d_fine74 d_fine73 d_fine72 d_fine71 d_fine70 d_fine69 d_fine68 d_fine67
+ d_fine66 d_fine65 d_fine64]
+ [fine95 fine94 fine93 fine92 fine91 fine90 fine89 fine88 fine87 fine86 fine85 fine84 fine83
+ fine82 fine81 fine80 fine79 fine78 fine77 fine76 fine75 fine74 fine73 fine72 fine71 fine70
+ fine69 fine68 fine67 fine66 fine65 fine64] bridge_out
abridge_fine1 [d_fine63 d_fine62 d_fine61 d_fine60 d_fine59 d_fine58 d_fine57 d_fine56 d_fine55
+ d_fine54 d_fine53 d_fine52 d_fine51 d_fine50 d_fine49 d_fine48 d_fine47 d_fine46 d_fine45
+ d_fine44 d_fine43 d_fine42 d_fine41 d_fine40 d_fine39 d_fine38 d_fine37 d_fine36 d_fine35
+ d_fine34 d_fine33 d_fine32]
+ [fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51
+ fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38
+ fine37 fine36 fine35 fine34 fine33 fine32] bridge_out
abridge_fine0 [d_fine31 d_fine30 d_fine29 d_fine28 d_fine27 d_fine26 d_fine25 d_fine24 d_fine23
+ d_fine22 d_fine21 d_fine20 d_fine19 d_fine18 d_fine17 d_fine16 d_fine15 d_fine14 d_fine13
+ d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2
+ d_fine1 d_fine0]
+ [fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19
+ fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5
+ fine4 fine3 fine2 fine1 fine0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* STIMULUS
* The reference rises at 1 ns and every 4 ns after, and the divided clock follows it by 10 ps.
* The detector says early for 24 cycles, then alternates three late and three early,
* changing on the falling reference edge. A reset pulse at 310.5 ns must restore the preset.
vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vdiv div 0 pulse(0 {vdd} 1.01n 20p 20p 1.98n 4n)
vearly early 0 pulse({vdd} 0 99n 20p 20p 11.98n 24n)
vreset reset 0 pwl(0 0 310.5n 0 310.52n {vdd} 311.5n {vdd} 311.52n 0)

.control
set num_threads=1
tran 10p 320n

let vdd = 0.7
let code = (v(code7)*128 + v(code6)*64 + v(code5)*32 + v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0))/vdd
let thermometer = 0*time
let index = 0
while index < 192
  let thermometer = thermometer + v(fine{$&index})/vdd
  let index = index + 1
end

* A failed meas keeps the value it had, so each starts from one that fails its check.
let code_start = -1
let code_ramp = -1
let code_late = 999
let thermometer_ramp = -1
let lock_early = 1
let lock_time = 0
let gear_time = 0
let en_run = 0
let restart_run = 1
let ext_run = 0
let band_run = 0
let lock_reset = 1
let gear_reset = 1
let code_reset = -1

* Codes are sampled 2 ns after a rising reference edge, where they are settled.
meas tran code_start find code at=3n
meas tran code_ramp find code at=99n
meas tran code_late find code at=111n
meas tran thermometer_ramp find thermometer at=99n
meas tran lock_early find v(lock) at=99n
meas tran lock_time when v(lock)=0.35 rise=1
meas tran gear_time when v(gear)=0.35 rise=1
meas tran en_run find v(en) at=3n
meas tran restart_run find v(restart) at=3n
meas tran ext_run find v(ext) at=3n
meas tran band_run find v(band4) at=3n
meas tran lock_reset find v(lock) at=312.9n
meas tran gear_reset find v(gear) at=312.9n
meas tran code_reset find code at=315n

let shift_cycles = (gear_time - lock_time)/4n
print code_start code_ramp code_late thermometer_ramp shift_cycles

let failures = 0
if code_start <> 96
  echo "smoke: preset code is not 96"
  let failures = failures + 1
end
if code_ramp <= code_start
  echo "smoke: fine code did not rise while early"
  let failures = failures + 1
end
if code_late >= code_ramp
  echo "smoke: fine code did not fall while late"
  let failures = failures + 1
end
if abs(thermometer_ramp - code_ramp) > 0.01
  echo "smoke: thermometer count differs from the binary code"
  let failures = failures + 1
end
if lock_early > 0.35
  echo "smoke: lock during the early run"
  let failures = failures + 1
end
* The first block of W = 16 starts on the third reference edge (9 ns), so the first block
* wholly inside the pattern runs from 137 ns and lock rises on its last edge at 201 ns.
if lock_time < 200n | lock_time > 202n
  echo "smoke: lock not at the end of the first clean block (201 ns)"
  let failures = failures + 1
end
if abs(shift_cycles - 16) > 0.1
  echo "smoke: gear shift not 16 cycles after lock"
  let failures = failures + 1
end
if en_run < 0.35 | restart_run > 0.35 | ext_run < 0.35 | band_run < 0.35
  echo "smoke: en, restart, ext or band wrong"
  let failures = failures + 1
end
if lock_reset > 0.35 | gear_reset > 0.35 | code_reset <> 96
  echo "smoke: reset did not restore the preset"
  let failures = failures + 1
end
if failures > 0
  echo "smoke: failed"
  quit 1
end
echo "smoke: passed"
quit 0
.endc
.end
