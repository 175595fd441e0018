juris_comparator decision time for a 0.5 LSB input about its own trip point

vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clocksrc 0 pwl(0 0 0.3n 0 0.4n {vdd})
rclock clocksrc clkc 50

* INPUTS
vinp inpsrc 0 {vcm}
vinn innsrc 0 {vcm}
rinp inpsrc inp 100
rinn innsrc inn 100
xarrayp inp 0 cap_cmim w=49.7u l=49.7u
xarrayn inn 0 cap_cmim w=49.7u l=49.7u

* TRIM AT MID CODE
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn rdy vdd 0 juris_comparator

* LOGIC LOAD
cloadp outp 0 5f
cloadn outn 0 5f
cloadr rdy 0 5f

.option method=gear reltol=1e-4
.csparam supply_v={vdd}
.csparam common_v={vcm}

.control
set num_threads=1
save v(clkc) v(outp) v(outn) v(rdy)
let halfvdd = supply_v/2
set vhalf = "$&halfvdd"

* TRIP POINT
* The drawn cell has a systematic offset of a few millivolts, which the trim removes in
* use, so the input is applied about the trip point found here in 12 halvings.
let low = -20e-3
let high = 20e-3
let n = 0
while n < 12
  let middle = (low + high)/2
  let level = common_v + middle/2
  alter vinp = level
  let level = common_v - middle/2
  alter vinn = level
  tran 0.1n 8n
  let last = length(v(outp)) - 1
  let decided = v(outp)[last] - v(outn)[last]
  set decided = "$&decided"
  destroy
  setplot const
  if $decided gt 0
    let high = middle
  else
    let low = middle
  end
  let n = n + 1
end
let trip = (low + high)/2

* DECISION TIME
let worst = 0
let right = 1
let sign = 1
while sign > -2
  let level = common_v + (trip + sign*0.88e-3)/2
  alter vinp = level
  let level = common_v - (trip + sign*0.88e-3)/2
  alter vinn = level
  tran 20p 10n
  meas tran tready trig v(clkc) val=$vhalf rise=1 targ v(rdy) val=$vhalf rise=1
  let last = length(v(outp)) - 1
  let decided = v(outp)[last] - v(outn)[last]
  set decided = "$&decided"
  set ready = "$&tready"
  destroy
  setplot const
  let right = right and (sign*$decided gt halfvdd)
  let worst = max(worst, $ready)
  let sign = sign - 2
end
let trip_mv = 1e3*trip
let tdec_ns = 1e9*worst
echo "trip_mv = $&trip_mv"
if right
  echo "tdec_ns = $&tdec_ns"
else
  echo "a decision went the wrong way"
end
.endc

.end
