divider behavioural view test
.include ../../spice/behavioural/defaults.sp
.include ../../spice/behavioural/divider.sp
.param vdd=0.7

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* 4 GHz, rising through vdd/2 at 0.5075 ns + k 250 ps
vck ck 0 pulse(0 {vdd} 0.5n 15p 15p 110p 250p)

* MODULUS
* N = 8 from the start, 12 from 9 ns and 16 from 14 ns. Both changes fall inside a count.
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 pwl(0 0 9n 0 9.015n {vdd} 14n {vdd} 14.015n 0)
vp3 p3 0 0
vext ext 0 pwl(0 0 14n 0 14.015n {vdd})

* RESTART
* Held from the start to 2.1 ns and again from 33 ns to 35.1 ns, away from ck edges.
vrestart restart 0 pwl(0 {vdd} 2.1n {vdd} 2.115n 0 33n 0 33.015n {vdd} 35.1n {vdd} 35.115n 0)

xdivider ck p0 p1 p2 p3 ext restart div vdd vss divider
cload div 0 1f

* CHECKS
.control
set num_threads=1
tran 1p 45n

let passed = 0
let failed = 0
let period = 250p

* div rises at 4.05, 6.05, 8.05, 10.05, 13.05, 16.05, 20.05, 24.05, 28.05 and 32.05 ns
let rises = vector(10)
let found = 0
let index = 0
while index < length(rises)
  let edge = -1
  let number = index + 1
  meas tran edge when v(div)=0.35 rise=$&number
  let rises[index] = edge
  if edge > 0
    let found = found + 1
  end
  let index = index + 1
end

* counts 2 to 3 at N = 8, 3 to 4 still 8 after p2 rose, 4 to 5 at 12, 5 to 6 still 12
* after the hop to 16, then 16
let expected = vector(9)
let expected[0] = 8
let expected[1] = 8
let expected[2] = 8
let expected[3] = 12
let expected[4] = 12
let expected[5] = 16
let expected[6] = 16
let expected[7] = 16
let expected[8] = 16

* A missing edge would leave -1 in the table, so the counts are judged only on a full one.
if found = length(rises)
  let counts = (rises[1,9] - rises[0,8])/period
  if length(counts) = length(expected)
    let index = 1
    while index < length(counts)
      let count = counts[index]
      let wanted = expected[index]
      if abs(count - wanted) < 0.02
        let passed = passed + 1
        echo "pass: count $&index is $&count ck periods, N = $&wanted"
      else
        let failed = failed + 1
        echo "FAIL: count $&index is $&count ck periods, N = $&wanted"
      end
      let index = index + 1
    end
  else
    let failed = failed + 1
    echo "FAIL: $&length(counts) counts against $&length(expected) expected"
  end
else
  let failed = failed + 1
  echo "FAIL: $&found of 10 div rising edges found"
end

* first div after a release comes on ck edge N, with the output delay plus the few ps
* that the bridges lose to the simulator's time points
let edge = -1
meas tran edge when v(div)=0.35 rise=1
let error = edge - (0.5075n + 14*period) - 40p
if (error > 0) & (error < 5p)
  let passed = passed + 1
  echo "pass: first div at the 8th ck edge, delay error $&error s"
else
  let failed = failed + 1
  echo "FAIL: first div at the 8th ck edge, delay error $&error s"
end

let edge = -1
meas tran edge when v(div)=0.35 rise=1 td=35.1n
let error = edge - (0.5075n + 154*period) - 40p
if (error > 0) & (error < 5p)
  let passed = passed + 1
  echo "pass: first div at the 16th ck edge after a second restart, delay error $&error s"
else
  let failed = failed + 1
  echo "FAIL: first div at the 16th ck edge after a second restart, delay error $&error s"
end

* restart holds div low
let high = 1
meas tran high max v(div) from=33.1n to=35.1n
if high < 0.07
  let passed = passed + 1
  echo "pass: div held low, highest $&high V"
else
  let failed = failed + 1
  echo "FAIL: div held low, highest $&high V"
end

* high for 6 of the 12 periods of the count from 13.30 ns
let fall = -1
meas tran fall when v(div)=0.35 fall=1 td=13.35n
let high_time = (fall - rises[4])/period
if (fall > 0) & (rises[4] > 0) & (abs(high_time - 6) < 0.02)
  let passed = passed + 1
  echo "pass: div high for $&high_time periods at N = 12"
else
  let failed = failed + 1
  echo "FAIL: div high for $&high_time periods at N = 12"
end

echo "$&passed passed, $&failed failed"
.endc
.end
