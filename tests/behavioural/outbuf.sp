outbuf behavioural view test
.include ../../spice/behavioural/defaults.sp
.include ../../spice/behavioural/outbuf.sp
.param vdd=0.7

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* INPUT
* 250 MHz behind 50 ohm with 50 ps edges, crossing vdd/2 at 1.025 ns and 3.025 ns
vsource source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rsource source in 50
xdut in out vdd vss outbuf
cload out 0 20f

* CHECKS
.control
set num_threads=1
tran 1p 10n

let passed = 0
let failed = 0

* delay on both edges, plus the few ps that the bridges lose to the simulator's time points
let edge = -1
meas tran edge when v(out)=0.35 rise=1
let error = edge - 1.025n - 25p
if (error > 0) & (error < 5p)
  let passed = passed + 1
  echo "pass: rising delay error $&error s"
else
  let failed = failed + 1
  echo "FAIL: rising delay error $&error s"
end

let edge = -1
meas tran edge when v(out)=0.35 fall=1
let error = edge - 3.025n - 25p
if (error > 0) & (error < 5p)
  let passed = passed + 1
  echo "pass: falling delay error $&error s"
else
  let failed = failed + 1
  echo "FAIL: falling delay error $&error s"
end

* rail to rail
let low = 1
let high = -1
meas tran low min v(out) from=4.5n to=5n
meas tran high max v(out) from=2.5n to=3n
if (low < 1m) & (high > 0.699)
  let passed = passed + 1
  echo "pass: output from $&low V to $&high V"
else
  let failed = failed + 1
  echo "FAIL: output from $&low V to $&high V"
end

* 10 to 90 % edge of about 12 ps
let start = -1
let stop = -1
meas tran start when v(out)=0.07 rise=1
meas tran stop when v(out)=0.63 rise=1
let edge_time = stop - start
if abs(edge_time - 12p) < 1p
  let passed = passed + 1
  echo "pass: rising edge $&edge_time s"
else
  let failed = failed + 1
  echo "FAIL: rising edge $&edge_time s"
end

echo "$&passed passed, $&failed failed"
.endc
.end
