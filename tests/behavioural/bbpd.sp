bbpd behavioural view test
.include ../../spice/behavioural/defaults.sp
.include ../../spice/behavioural/bbpd.sp
.param vdd=0.7

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE AND DIVIDED CLOCK
* ref rises through vdd/2 at 1.0075 ns + k 4 ns and falls at 3.0075 ns + k 4 ns. div rises
* 30 ps before ref in cycles 0 to 2 and 30 ps after it in cycles 3 to 5.
vref ref 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
vdiv div 0 pwl(0 0 970p 0 985p {vdd} 1970p {vdd} 1985p 0 4970p 0 4985p {vdd} 5970p {vdd} 5985p 0
+ 8970p 0 8985p {vdd} 9970p {vdd} 9985p 0 13030p 0 13045p {vdd} 14030p {vdd} 14045p 0
+ 17030p 0 17045p {vdd} 18030p {vdd} 18045p 0 21030p 0 21045p {vdd} 22030p {vdd} 22045p 0)

xbbpd ref div early vdd vss bbpd
cload early 0 1f

* CHECKS
.control
set num_threads=1
tran 1p 25n

let passed = 0
let failed = 0

* early is sampled in the middle of every ref low phase
let cycle = 0
while cycle < 6
  let level = -1
  let at = 3.9n + cycle*4n
  meas tran level find v(early) at=$&at
  if cycle < 3
    let wanted = 0.7
  else
    let wanted = 0
  end
  if abs(level - wanted) < 0.01
    let passed = passed + 1
    echo "pass: cycle $&cycle, early at $&level V, expected $&wanted V"
  else
    let failed = failed + 1
    echo "FAIL: cycle $&cycle, early at $&level V, expected $&wanted V"
  end
  let cycle = cycle + 1
end

* early follows the ref falling edge by the clock-to-output delay, plus the few ps that the
* bridges lose to the simulator's time points
let edge = -1
meas tran edge when v(early)=0.35 rise=1
let error = edge - 3.0075n - 30p
if (error > 0) & (error < 5p)
  let passed = passed + 1
  echo "pass: clock to output, error $&error s"
else
  let failed = failed + 1
  echo "FAIL: clock to output, error $&error s"
end

* a 40 ps offset moves the sampling instant past the late div edges
* The tallies are kept in variables because a new run starts a new plot.
set passed_so_far = $&passed
set failed_so_far = $&failed
alterparam bbpd_offset=40p
reset
tran 1p 25n
let passed = $passed_so_far
let failed = $failed_so_far
let level = -1
meas tran level find v(early) at=19.9n
if abs(level - 0.7) < 0.01
  let passed = passed + 1
  echo "pass: div late by 30 ps reads early with a 40 ps offset, early at $&level V"
else
  let failed = failed + 1
  echo "FAIL: div late by 30 ps reads early with a 40 ps offset, early at $&level V"
end

echo "$&passed passed, $&failed failed"
.endc
.end
