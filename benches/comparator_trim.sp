juris_comparator offset at every trim code by bisection

* SUPPLY AND CLOCK
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clocksrc 0 pulse(0 {vdd} 1n 0.1n 0.1n 7.7125n 15.625n)
rclock clocksrc clkc 50

* INPUT SAMPLING
* Every decision takes one cycle of the converter's clock in one transient: the top plates
* track while the comparator is in reset, and stop 0.2 ns before it fires.
vsample sample 0 pulse({vdd} 0 0.8n 0.1n 0.1n 7.9125n 15.625n)
vsampleb sampleb 0 pulse(0 {vdd} 0.8n 0.1n 0.1n 7.9125n 15.625n)
vinp inpsrc 0 {vcm}
vinn innsrc 0 {vcm}
rinp inpsrc inpsw 100
rinn innsrc innsw 100
* The switches settle the top plates to 12 time constants in the 7.8 ns of tracking, since
* the last input would otherwise stay on them into the next decision.
xsnp inpsw sample inp 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=4.4p ad=3.4p ps=28.4u pd=22.72u
xspp inpsw sampleb inp supply sg13_lv_pmos w=40u l=0.13u ng=8 as=7.4p ad=6.8p ps=51.8u pd=45.44u
xsnn innsw sample inn 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=4.4p ad=3.4p ps=28.4u pd=22.72u
xspn innsw sampleb inn supply sg13_lv_pmos w=40u l=0.13u ng=8 as=7.4p ad=6.8p ps=51.8u pd=45.44u

* ARRAY LOAD
xarrayp inp 0 cap_cmim w=49.7u l=49.7u
xarrayn inn 0 cap_cmim w=49.7u l=49.7u
cw_inp inp 0 60f ; wire
cw_inn inn 0 60f ; wire

* TRIM CODE
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* DEVICE UNDER TEST
xdut inp inn clkc trim4 trim3 trim2 trim1 trim0 outp outn rdy vdd 0 juris_comparator
cloadp outp 0 15f
cloadn outn 0 15f
cloadr rdy 0 15f

.option method=gear reltol=3e-5
.csparam supply_v={vdd}
.csparam common_v={vcm}

.control
save v(outp) v(outn) v(rdy)
let period = 15.625e-9
let cycle = 0
let offset = vector(32)
let found = vector(32)
let undecided = 0

* SEARCH ORDER
* Code 16 first, then 17 to 31 and 15 down to 0, each window centred one step past the last.
let order = vector(32)
let i = 0
while i < 32
  if i < 16
    let order[i] = 16 + i
  else
    let order[i] = 31 - i
  end
  let i = i + 1
end

* The latch is read 7.6 ns after the clock, because at slow the drawn cell takes over
* 4 ns to decide a fraction of a millivolt, and an early read shifts each code's trip point.
* RDY must be high at the read, since the SR latch would otherwise still hold the last cycle.
let i = 0
let stepguess = 2.6e-3
while i < 32
  let code = order[i]
  let rest = code
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
* The code changes in reset, with both integrators at ground, so that an opened trim switch
* leaves its plate floating at the level it has in a conversion.
  if cycle > 0
    let stoptime = 12e-9 + (cycle - 1)*period
    delete all
    stop when time > $&stoptime
    resume
    setplot const
  end
  let level = bit4*supply_v
  alter vtrim4 = level
  let level = bit3*supply_v
  alter vtrim3 = level
  let level = bit2*supply_v
  alter vtrim2 = level
  let level = bit1*supply_v
  alter vtrim1 = level
  let level = bit0*supply_v
  alter vtrim0 = level
  let settle = 1

* WINDOW
* Code 16 is searched over +-80 mV in 12 halvings, the others over 3.2 mV around the
* expected offset in 6 halvings; a result on a window edge is searched again in full.
  if i = 0
    let low = -80e-3
    let high = 80e-3
    let halvings = 12
  else
    if code > 16
      let previous = offset[code-1]
      let direction = 1
    else
      let previous = offset[code+1]
      let direction = -1
    end
    let centre = previous + direction*stepguess
    let low = centre - 1.6e-3
    let high = centre + 1.6e-3
    let halvings = 6
  end
  let edge_low = low
  let edge_high = high

  let pass = 0
  while pass < 2
    let n = 0
    while n < halvings
      let middle = (low + high)/2
      let level = common_v + middle/2
      alter vinp = level
      let level = common_v - middle/2
      alter vinn = level
* The first cycle at a new code is run and not read, so that every read cycle follows one
* at the same code.
      let repeat = 1 + settle
      while repeat > 0
        let stoptime = 8.6e-9 + cycle*period
        delete all
        stop when time > $&stoptime
        if cycle = 0
          tran 0.1n 100u
        else
          resume
        end
        setplot const
        let cycle = cycle + 1
        let repeat = repeat - 1
      end
      let settle = 0
      setplot tran1
      let last = length(v(outp)) - 1
      let decided = v(outp)[last] - v(outn)[last]
      let clean = (abs(decided) ge 0.5*supply_v) and (v(rdy)[last] ge 0.5*supply_v)
      set decided = "$&decided"
      set clean = "$&clean"
      setplot const
      if $clean = 0
        let undecided = undecided + 1
      end
      if $decided gt 0
        let high = middle
      else
        let low = middle
      end
      let n = n + 1
    end
    let result = (low + high)/2
    let clipped = (result lt edge_low + 0.1e-3) or (result gt edge_high - 0.1e-3)
    if clipped and (halvings lt 12)
      let low = -80e-3
      let high = 80e-3
      let edge_low = low
      let edge_high = high
      let halvings = 12
      let pass = pass + 1
    else
      let pass = 2
    end
  end
  let offset[code] = result
  let found[code] = 1 - clipped
  if i > 0
    if code > 16
      let stepguess = offset[code] - offset[code-1]
    else
      let stepguess = offset[code+1] - offset[code]
    end
  end
  let i = i + 1
end

* FIGURES
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = offset[k+1] - offset[k]
  let k = k + 1
end
let offset_mv = 1e3*offset[16]
let step_mean_mv = 1e3*(offset[31] - offset[0])/31
let step_carry_mv = 1e3*steps[15]
let step_min_mv = 1e3*vecmin(steps)
let step_max_mv = 1e3*vecmax(steps)
let monotonic = vecmin(steps) gt 0
let all_found = vecmin(found)
let k = 0
while k < 32
  let code_mv = 1e3*offset[k]
  echo "code $&k offset $&code_mv mV"
  let k = k + 1
end
if all_found
  echo "offset_mv = $&offset_mv"
  echo "step_mean_mv = $&step_mean_mv"
  echo "step_carry_mv = $&step_carry_mv"
  echo "step_min_mv = $&step_min_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "monotonic = $&monotonic"
  echo "undecided reads: $&undecided"
  echo "decisions: $&cycle in one transient"
else
  echo "an offset lies outside the +-80 mV search range"
end
.endc

.end
