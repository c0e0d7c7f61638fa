dco behavioural view test
.include ../../spice/behavioural/defaults.sp
.include ../../spice/behavioural/dco.sp
.param vdd=0.7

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

let f_top = 9e9
let f_mid = 9e9/(1 + 0.0545*20 + 2.75e-4*96)
let f_bottom = 9e9/(1 + 0.0545*63 + 2.75e-4*192)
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
