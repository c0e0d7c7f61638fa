dco behavioural view test
.include ../../spice/behavioural/defaults.sp
.include ../../spice/behavioural/dco.sp
.param vdd=0.7

* BAND TABLE
* Periods in ns. Bands step by 6.1 ps, and every carry into bit 4 or 5 adds 1.3 ps more, which
* a binary band code would miss.
.param dco_top_0=0.1111 dco_bottom_0=0.1203
.param dco_top_1=0.1172 dco_bottom_1=0.1264
.param dco_top_2=0.1233 dco_bottom_2=0.1325
.param dco_top_3=0.1294 dco_bottom_3=0.1386
.param dco_top_4=0.1355 dco_bottom_4=0.1447
.param dco_top_5=0.1416 dco_bottom_5=0.1508
.param dco_top_6=0.1477 dco_bottom_6=0.1569
.param dco_top_7=0.1538 dco_bottom_7=0.1630
.param dco_top_8=0.1599 dco_bottom_8=0.1691
.param dco_top_9=0.1660 dco_bottom_9=0.1752
.param dco_top_10=0.1721 dco_bottom_10=0.1813
.param dco_top_11=0.1782 dco_bottom_11=0.1874
.param dco_top_12=0.1843 dco_bottom_12=0.1935
.param dco_top_13=0.1904 dco_bottom_13=0.1996
.param dco_top_14=0.1965 dco_bottom_14=0.2057
.param dco_top_15=0.2026 dco_bottom_15=0.2118
.param dco_top_16=0.2100 dco_bottom_16=0.2192
.param dco_top_17=0.2161 dco_bottom_17=0.2253
.param dco_top_18=0.2222 dco_bottom_18=0.2314
.param dco_top_19=0.2283 dco_bottom_19=0.2375
.param dco_top_20=0.2344 dco_bottom_20=0.2436
.param dco_top_21=0.2405 dco_bottom_21=0.2497
.param dco_top_22=0.2466 dco_bottom_22=0.2558
.param dco_top_23=0.2527 dco_bottom_23=0.2619
.param dco_top_24=0.2588 dco_bottom_24=0.2680
.param dco_top_25=0.2649 dco_bottom_25=0.2741
.param dco_top_26=0.2710 dco_bottom_26=0.2802
.param dco_top_27=0.2771 dco_bottom_27=0.2863
.param dco_top_28=0.2832 dco_bottom_28=0.2924
.param dco_top_29=0.2893 dco_bottom_29=0.2985
.param dco_top_30=0.2954 dco_bottom_30=0.3046
.param dco_top_31=0.3015 dco_bottom_31=0.3107
.param dco_top_32=0.3089 dco_bottom_32=0.3181
.param dco_top_33=0.3150 dco_bottom_33=0.3242
.param dco_top_34=0.3211 dco_bottom_34=0.3303
.param dco_top_35=0.3272 dco_bottom_35=0.3364
.param dco_top_36=0.3333 dco_bottom_36=0.3425
.param dco_top_37=0.3394 dco_bottom_37=0.3486
.param dco_top_38=0.3455 dco_bottom_38=0.3547
.param dco_top_39=0.3516 dco_bottom_39=0.3608
.param dco_top_40=0.3577 dco_bottom_40=0.3669
.param dco_top_41=0.3638 dco_bottom_41=0.3730
.param dco_top_42=0.3699 dco_bottom_42=0.3791
.param dco_top_43=0.3760 dco_bottom_43=0.3852
.param dco_top_44=0.3821 dco_bottom_44=0.3913
.param dco_top_45=0.3882 dco_bottom_45=0.3974
.param dco_top_46=0.3943 dco_bottom_46=0.4035
.param dco_top_47=0.4004 dco_bottom_47=0.4096
.param dco_top_48=0.4078 dco_bottom_48=0.4170
.param dco_top_49=0.4139 dco_bottom_49=0.4231
.param dco_top_50=0.4200 dco_bottom_50=0.4292
.param dco_top_51=0.4261 dco_bottom_51=0.4353
.param dco_top_52=0.4322 dco_bottom_52=0.4414
.param dco_top_53=0.4383 dco_bottom_53=0.4475
.param dco_top_54=0.4444 dco_bottom_54=0.4536
.param dco_top_55=0.4505 dco_bottom_55=0.4597
.param dco_top_56=0.4566 dco_bottom_56=0.4658
.param dco_top_57=0.4627 dco_bottom_57=0.4719
.param dco_top_58=0.4688 dco_bottom_58=0.4780
.param dco_top_59=0.4749 dco_bottom_59=0.4841
.param dco_top_60=0.4810 dco_bottom_60=0.4902
.param dco_top_61=0.4871 dco_bottom_61=0.4963
.param dco_top_62=0.4932 dco_bottom_62=0.5024
.param dco_top_63=0.4993 dco_bottom_63=0.5085

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CODES
* (b, n) is (0, 0) from 0, (20, 96) from 20 ns and (63, 192) from 40 ns. Fine lines 0 to 95
* share one source and 96 to 191 another.
vband0 band0 0 pwl(0 0 40n 0 40.015n {vdd})
vband1 band1 0 pwl(0 0 40n 0 40.015n {vdd})
vband2 band2 0 pwl(0 0 20n 0 20.015n {vdd})
vband3 band3 0 pwl(0 0 40n 0 40.015n {vdd})
vband4 band4 0 pwl(0 0 20n 0 20.015n {vdd})
vband5 band5 0 pwl(0 0 40n 0 40.015n {vdd})
vfine_low fine_low 0 pwl(0 0 20n 0 20.015n {vdd})
vfine_high fine_high 0 pwl(0 0 40n 0 40.015n {vdd})

* ENABLE
* The ring starts at 1 ns, stops at 62 ns and starts again at 64 ns.
ven en 0 pwl(0 0 1n 0 1.015n {vdd} 62n {vdd} 62.015n 0 64n 0 64.015n {vdd})

xdco band0 band1 band2 band3 band4 band5 fine_low fine_low fine_low fine_low fine_low fine_low
+ fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low
+ fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low
+ fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low
+ fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low
+ fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low
+ fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low
+ fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low
+ fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low
+ fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low fine_low
+ fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high
+ fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high
+ fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high
+ fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high
+ fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high
+ fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high
+ fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high
+ fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high
+ fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high
+ fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high fine_high
+ fine_high fine_high fine_high fine_high fine_high fine_high en ck vdd vss dco
cload ck 0 1f

* CHECKS
.control
set num_threads=1
set numdgt=10
tran 1p 70n

let f_top = 1/0.1111n
let f_mid = 1/(0.1111n + 20*6.1p + 1.3p + 4.6p)
let f_bottom = 1/(0.1111n + 63*6.1p + 3*1.3p + 9.2p)
let passed = 0
let failed = 0

* frequency at the three codes, over 40, 40 and 20 cycles
let t0 = -1
let t1 = -1
meas tran t0 when v(ck)=0.35 rise=1 td=5n
meas tran t1 when v(ck)=0.35 rise=41 td=5n
let error = abs(40/(t1 - t0)/f_top - 1)
if error < 1e-5
  let passed = passed + 1
  echo "pass: frequency at (0, 0), relative error $&error"
else
  let failed = failed + 1
  echo "FAIL: frequency at (0, 0), relative error $&error"
end

let t0 = -1
let t1 = -1
meas tran t0 when v(ck)=0.35 rise=1 td=25n
meas tran t1 when v(ck)=0.35 rise=41 td=25n
let error = abs(40/(t1 - t0)/f_mid - 1)
if error < 1e-5
  let passed = passed + 1
  echo "pass: frequency at (20, 96), relative error $&error"
else
  let failed = failed + 1
  echo "FAIL: frequency at (20, 96), relative error $&error"
end

let t0 = -1
let t1 = -1
meas tran t0 when v(ck)=0.35 rise=1 td=45n
meas tran t1 when v(ck)=0.35 rise=21 td=45n
let error = abs(20/(t1 - t0)/f_bottom - 1)
if error < 1e-5
  let passed = passed + 1
  echo "pass: frequency at (63, 192), relative error $&error"
else
  let failed = failed + 1
  echo "FAIL: frequency at (63, 192), relative error $&error"
end

* the first whole cycle after a code change has the new period
* A single period carries a few fs of edge rounding, so it is held to 1e-4.
let t0 = -1
let t1 = -1
meas tran t0 when v(ck)=0.35 rise=1 td=20.015n
meas tran t1 when v(ck)=0.35 rise=2 td=20.015n
let error = abs(1/(t1 - t0)/f_mid - 1)
if error < 1e-4
  let passed = passed + 1
  echo "pass: period after a code change, relative error $&error"
else
  let failed = failed + 1
  echo "FAIL: period after a code change, relative error $&error"
end

* en low holds ck low
let high = 1
meas tran high max v(ck) from=62.05n to=64n
if high < 0.07
  let passed = passed + 1
  echo "pass: ck held low, highest $&high V"
else
  let failed = failed + 1
  echo "FAIL: ck held low, highest $&high V"
end

* both starts give a rising edge half an edge and at most 6 ps after en crosses vdd/2
let start = -1
meas tran start when v(ck)=0.35 rise=1
let error = start - 1.0075n - 7.5p
if (error > 0) & (error < 6p)
  let passed = passed + 1
  echo "pass: start at 1 ns, error $&error s"
else
  let failed = failed + 1
  echo "FAIL: start at 1 ns, error $&error s"
end

let start = -1
meas tran start when v(ck)=0.35 rise=1 td=64n
let error = start - 64.0075n - 7.5p
if (error > 0) & (error < 6p)
  let passed = passed + 1
  echo "pass: restart at 64 ns, error $&error s"
else
  let failed = failed + 1
  echo "FAIL: restart at 64 ns, error $&error s"
end

echo "$&passed passed, $&failed failed"
.endc
.end
