juris_comparator bias start-up from a supply ramp of 10 ns and of 100 us

* The reference current is V(vref) over the bias resistor, which is fixed within a run, so the
* 5% window is taken on V(vref). The clock is held low, so no decision is made during the ramps.

.param ramp=10n
.param start=0 ; share of the supply at t = 0

* SUPPLY AND BENCH SOURCES
vsupply supply 0 pwl(0 {start*vdd} {ramp} {vdd})
rsupply supply vdd 10
vcommon common 0 pwl(0 {start*vcm} {ramp} {vcm})
vtrim4 trim4 0 pwl(0 {start*vdd} {ramp} {vdd})
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* CLOCK HELD LOW
vclock clocksrc 0 0
rclock clocksrc clkc 50

* ARRAY LOAD
rinp common inp 100
rinn common inn 100
xarrayp inp 0 cap_cmim w=49.7u l=49.7u
xarrayn inn 0 cap_cmim w=49.7u l=49.7u

* DEVICE UNDER TEST
xdut inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn rdy vdd 0 juris_comparator

* LOGIC LOAD
cloadp outp 0 5f
cloadn outn 0 5f
cloadr rdy 0 5f

.control
save v(vdd) v(xdut.vref)

* LEVEL WITH THE LOOP CONDUCTING
* The supply is up from the start and the operating point holds the loop on.
alterparam start=1
reset
tran 10n 1u
let level = v(xdut.vref)[length(v(xdut.vref)) - 1]
* Vectors belong to one analysis, so the level and flags are carried on as variables.
set level_v = $&level
set settled = 1
if level le 0.2
  echo "the loop does not conduct with the supply up, vref = $&level V"
  set settled = 0
end

* 10 NS RAMP
alterparam start=0
alterparam ramp=10n
reset
tran 1n 2u uic
let deviation = abs(v(xdut.vref) / $level_v - 1)
let final_deviation = deviation[length(deviation) - 1]
meas tran fast_out when deviation=0.05 cross=last
set fast_ns = "$&fast_out"
if final_deviation gt 0.05
  echo "the bias has not settled 2 us after the 10 ns ramp"
  set settled = 0
end

* 100 US RAMP
alterparam ramp=100u
reset
tran 50n 102u uic
let deviation = abs(v(xdut.vref) / $level_v - 1)
let final_deviation = deviation[length(deviation) - 1]
meas tran slow_out when deviation=0.05 cross=last
if final_deviation gt 0.05
  echo "the bias has not settled 12 us after the 100 us ramp"
  set settled = 0
end

let fast_ns = 1e9 * $fast_ns - 9
let slow_ns = 1e9 * slow_out - 90000
* A bias that settles before the 90% point counts as 0 ns.
let settle_ns = fast_ns
if slow_ns gt fast_ns
  let settle_ns = slow_ns
end
let settle_ns = settle_ns * (settle_ns gt 0)
echo "vref_v = $level_v"
echo "fast_ramp_ns = $&fast_ns"
echo "slow_ramp_ns = $&slow_ns"
if $settled
  echo "settle_ns = $&settle_ns"
end
.endc

.end
