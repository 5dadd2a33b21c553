rintrim trip advance across the major carry: counts 31 and 32 with skewed trim edges, input held beside both trips
.include cells/rintrim.spice
.include bench/macro_fixture.spice
.include bench/trim_buffers.spice

* count 31 puts every trim pin high and count 32 every pin low
vcode5 code5 0 dc {vdd}
vcode4 code4 0 dc {vdd}
vcode3 code3 0 dc {vdd}
vcode2 code2 0 dc {vdd}
vcode1 code1 0 dc {vdd}
vcode0 code0 0 dc {vdd}

* input distance from the nearer trip, and the time between successive pin edges. Through its adder the
* controller's code outputs arrive up to 1.4 ns apart at the slow Liberty corner, so 1 ns a pin spreads the
* six edges over 5 ns, enough to cover wiring too.
.param distance = 1m
.param skew = 1n
.csparam distance = {distance}
.csparam skew = {skew}

vsweep inps step dc 0
vstep step 0 dc 0

* trip at count 31
.include bench/trip.spice
.control
set trip31 = "$trip"
alter vcode5 dc = 0
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
.endc

* trip at count 32
.include bench/trip.spice

.control
set trip32 = "$trip"
let supply = v(vdd)[0]
set supply = "$&supply"

* constants go to the const plot, which every transient's plot can see
setplot const
let trip31 = $trip31
let trip32 = $trip32
let trip_mv = 1000 * trip31
echo "trip31_mv = $&trip_mv"
let trip_mv = 1000 * trip32
echo "trip32_mv = $&trip_mv"
let distance_mv = 1000 * distance
echo "distance_mv = $&distance_mv"
let skew_ns = 1e9 * skew
echo "skew_ns = $&skew_ns"

* the operating point takes the dc values, so every pin starts at count 31 again
alter vcode5 dc = $supply
alter vcode4 dc = $supply
alter vcode3 dc = $supply
alter vcode2 dc = $supply
alter vcode1 dc = $supply
alter vcode0 dc = $supply

* edge slots in pin order trim0 to trim5, in skews after the clock edge. A lower count raises the trip, so
* above both trips the worst order passes through count 0, and below them through count 63.
* 31 to 32 through 0: trim4 first, then trim3 to trim0, so the count falls 16 at once, then trim5 last
* 32 to 31 through 0: trim5 first, which gives count 0, then trim0 to trim4, so the count climbs slowest
* through 63 the orders swap: trim5 first from 31, and trim5 last from 32 after trim4 to trim0
compose through_zero_down values 4 3 2 1 0 5
compose through_zero_up values 1 2 3 4 5 0
compose through_top_down values 1 2 3 4 5 0
compose through_top_up values 4 3 2 1 0 5

* 31 to 32 at 0.5 us and back at 1 us, each edge 100 ps into its buffer. pre settles within 60 ns at every
* corner, so each window is eight times that.
let change = 0.5u
let back = 1u
let stop = 1.5u
let edge = 100p
compose starts values 0.5u 1u
compose ends values 1u 1.5u
save out xdut.pre

foreach side 0 1
  if $side eq 0
    let level = max(trip31, trip32) + distance
    let down = change + skew * through_zero_down
    let up = back + skew * through_zero_up
  else
    let level = min(trip31, trip32) - distance
    let down = change + skew * through_top_down
    let up = back + skew * through_top_up
  end
  alter vsweep dc = $&level
  foreach pin 0 1 2 3 4 5
    let fall = down[$pin]
    let fallen = fall + edge
    let rise = up[$pin]
    let risen = rise + edge
    alter vcode$pin pwl = [ 0 $supply $&fall $supply $&fallen 0 $&rise 0 $&risen $supply ]
  end

  tran 20p $&stop 0 0.5n
  let complete = time[length(time) - 1] ge (stop - 1n)

* a run that stops short gives negative figures, and so does a settling later than three quarters of its
* window, because the final value is taken at the window's end
  foreach step 0 1
    let window_start = starts[$step]
    let window_end = ends[$step]
    let extreme = -1
    if $side eq 0
      meas tran extreme min v(out) from=$&window_start to=$&window_end
    else
      meas tran extreme max v(out) from=$&window_start to=$&window_end
    end
    let final = 0
    meas tran final find v(xdut.pre) at=$&window_end
    let error = abs(v(xdut.pre) - final)
    let unsettled = window_end
    meas tran unsettled when error=1m cross=last from=$&window_start to=$&window_end
    let settle = unsettled - window_start
    let trusted = complete * (settle lt 0.75 * (window_end - window_start))
    let percent = complete * 100 * extreme / $supply - (1 - complete)
    let settle_ns = trusted * settle * 1e9 - (1 - trusted)
    if $step eq 0
      echo "from_count = 31"
    else
      echo "from_count = 32"
    end
    if $side eq 0
      echo "high_min_percent = $&percent"
    else
      echo "low_max_percent = $&percent"
    end
    echo "settle_ns = $&settle_ns"
  end
end
.endc
.end
