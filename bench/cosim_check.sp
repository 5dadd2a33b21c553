rintrim searched by rt_trimctl in Verilator through d_cosim, then checked at its own code and W + 2 counts either side
.include cells/rintrim.spice

* supplies, the digital one shared by the controller's bridges and the buffers
vdd vdd 0 {vdd}
vdigital vdigital 0 {vdd}

* ptat bench current into ibias
bptat 0 ibias i = iptat*(temper+273.15)/300.15
rptat ibias 0 100meg

* inputs at 0 V through 2 kOhm while the controller runs; the checks then ramp them across the trip
vramp inps 0 dc 0 pwl(0 0 52u 0 53u 0 54u 0 66u 0 78u 0)
rinp inps inp 2k
vinn inns 0 dc 0
rinn inns inn 2k

xtie_en en vdigital 0 sg13g2_tiehi
xdut vdd 0 inp inn ibias en centre trim5 trim4 trim3 trim2 trim1 trim0 out ready rintrim
xready_load ready_load ready vdigital 0 sg13g2_buf_1

* next stage and wire
xload load out vdigital 0 sg13g2_buf_1
cwire out 0 10f

* The search's tester pattern is set here and each check's by alter. Every transient ends with reset
* low, the fuses at 0 and the parity fuse at 1, which brings all twelve outputs of the controller to 0.
* d_cosim sends an output only when it changes, and the bridges start each transient at 0, so an output
* left high would be lost in the next transient.

* The 1 MHz clock is a digital oscillator gated by an enable, because a pulse source's edges cost the
* analog solver about twenty time points each. It reaches only the controller. The enable falls while
* the clock is low, after 100 rising edges.
vclock_enable enablesource 0 pwl(0 {vdd} 100.2u {vdd} 100.202u 0)
voscillator oscillator_control 0 0
aoscillator oscillator_control dfree oscillator
aclock_gate [dclock_enable dfree] dclk gate
.model oscillator d_osc(cntl_array=[-1 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=0 rise_delay=20p fall_delay=20p)
.model gate d_and(rise_delay=20p fall_delay=20p)

* tester drivers with 2 ns edges through 1 kOhm into the controller's pins
vreset resetsource 0 pwl(0 0 2u 0 2.002u {vdd} 102u {vdd} 102.002u 0)
rreset resetsource rst_n 1k
creset rst_n 0 5f
vstart startsource 0 pulse(0 {vdd} 4.2u 2n 2n 1 2)
rstart startsource start 1k
cstart start 0 5f
vcheck checksource 0 pulse(0 0 4.2u 2n 2n 1 2)
rcheck checksource check 1k
ccheck check 0 5f

* fuse levels, every fuse intact for the search
vfuse5 fuse5 0 pwl(0 0 102u 0 102.002u 0)
vfuse4 fuse4 0 pwl(0 0 102u 0 102.002u 0)
vfuse3 fuse3 0 pwl(0 0 102u 0 102.002u 0)
vfuse2 fuse2 0 pwl(0 0 102u 0 102.002u 0)
vfuse1 fuse1 0 pwl(0 0 102u 0 102.002u 0)
vfuse0 fuse0 0 pwl(0 0 102u 0 102.002u 0)
vparity parity 0 pwl(0 0 102u 0 102.002u {vdd})

* the controller, with cmp taken from the next stage's output and ready from the macro's own load
afuses [fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 parity] [dfuse5 dfuse4 dfuse3 dfuse2 dfuse1 dfuse0 dparity] todigital
adrivers [enablesource rst_n start check ready_load load] [dclock_enable drst_n dstart dcheck dready dcmp] todigital
acontroller [dclk drst_n dstart dcheck dready dfuse5 dfuse4 dfuse3 dfuse2 dfuse1 dfuse0 dparity dcmp]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dcentre dbusy ddone dsaturated dcheck_fail dfuse_error] trimctl
acode [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dcentre ddone dsaturated dcheck_fail dfuse_error]
+ [code5 code4 code3 code2 code1 code0 centre_code done saturated check_fail fuse_error] toanalog
.model todigital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model trimctl d_cosim simulation="$ROOT/build/cosim/rt_trimctl_cosim.so" delay=200p

* trim pins from buffers
xdrive5 trim5 code5 vdigital 0 sg13g2_buf_1
xdrive4 trim4 code4 vdigital 0 sg13g2_buf_1
xdrive3 trim3 code3 vdigital 0 sg13g2_buf_1
xdrive2 trim2 code2 vdigital 0 sg13g2_buf_1
xdrive1 trim1 code1 vdigital 0 sg13g2_buf_1
xdrive0 trim0 code0 vdigital 0 sg13g2_buf_1
xdrive_centre centre centre_code vdigital 0 sg13g2_buf_1

* half-supply reference for measures
rhalfhigh vdigital half 1meg
rhalflow half 0 1meg

.control
save v(inp) v(inn) v(out) v(half) v(done) v(saturated) v(check_fail) v(fuse_error)
save v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* search
tran 10n 103u 0 200n
let midpoint = v(half)[0]
let level = 2 * midpoint
set half = "$&midpoint"
set level = "$&level"

* A failed measure keeps the value set before it, so done_at stays 0 when done never rises. A transient
* that aborts ends early and is never a pass.
let done_at = 0
meas tran done_at when v(done)=$half rise=1
let finished = time[length(time) - 1] ge 102.9u
let found = -1
if done_at > 0 and finished
  meas tran bit5 find v(trim5) at=101u
  meas tran bit4 find v(trim4) at=101u
  meas tran bit3 find v(trim3) at=101u
  meas tran bit2 find v(trim2) at=101u
  meas tran bit1 find v(trim1) at=101u
  meas tran bit0 find v(trim0) at=101u
  let found = 32 - 32 * (bit5 gt midpoint) + 16 * (bit4 gt midpoint) + 8 * (bit3 gt midpoint)
  let found = found + 4 * (bit2 gt midpoint) + 2 * (bit1 gt midpoint) + (bit0 gt midpoint)
end
set found = "$&found"

if $found lt 0
  echo "rt_trimctl never raised done in the search"
  echo "passes = 0"
  echo "above_fails = 0"
  echo "below_fails = 0"
else
  * the controller's window at a fuse count, and the nearest counts at least W + 2 away on either side
  let window = 3 + floor(3 * abs(found - 32) / 8)
  let above = 1
  while above lt 5 + floor(3 * abs(found + above - 32) / 8)
    let above = above + 1
  end
  let below = 1
  while below lt 5 + floor(3 * abs(found - below - 32) / 8)
    let below = below + 1
  end
  let code = found - 32
  echo "code = $&code"
  echo "window = $&window"
  set above = "$&above"
  set below = "$&below"

  * checks with a clock of 50 cycles, then a ramp of the inputs from -6 mV to 6 mV and back at 1 mV per us
  alter @vclock_enable[pwl] = [ 0 $level 50.2u $level 50.202u 0 ]
  alter @vreset[pwl] = [ 0 0 2u 0 2.002u $level 78.5u $level 78.502u 0 ]
  alter @vstart[pulse] = [ 0 0 4.2u 2n 2n 1 2 ]
  alter @vcheck[pulse] = [ 0 $level 4.2u 2n 2n 1 2 ]
  alter @vramp[pwl] = [ 0 0 52u 0 53u -6m 54u -6m 66u 6m 78u -6m ]

  foreach case 0 1 2
    let fuse = $found + $above * ($case eq 1) - $below * ($case eq 2)
    let inside = fuse ge 0 and fuse le 63
    let fuse = fuse * inside + 32 * not inside

    * the code's bits, with the count offset by 32, and the parity fuse that makes the seven odd
    let rest = fuse - 32 * floor(fuse / 32)
    let fuse5 = fuse lt 32
    let fuse4 = floor(rest / 16)
    let fuse3 = floor(rest / 8) - 2 * floor(rest / 16)
    let fuse2 = floor(rest / 4) - 2 * floor(rest / 8)
    let fuse1 = floor(rest / 2) - 2 * floor(rest / 4)
    let fuse0 = rest - 2 * floor(rest / 2)
    let ones = fuse5 + fuse4 + fuse3 + fuse2 + fuse1 + fuse0
    let parity = 1 - (ones - 2 * floor(ones / 2))
    let fuse_window = 3 + floor(3 * abs(fuse - 32) / 8)
    let moved = fuse - 32
    set inside = "$&inside"
    set moved = "$&moved"
    set fuse_window = "$&fuse_window"
    set fuse5 = "$&fuse5"
    set fuse4 = "$&fuse4"
    set fuse3 = "$&fuse3"
    set fuse2 = "$&fuse2"
    set fuse1 = "$&fuse1"
    set fuse0 = "$&fuse0"
    let volts = fuse5 * $level
    alter @vfuse5[pwl] = [ 0 $&volts 78.5u $&volts 78.502u 0 ]
    let volts = fuse4 * $level
    alter @vfuse4[pwl] = [ 0 $&volts 78.5u $&volts 78.502u 0 ]
    let volts = fuse3 * $level
    alter @vfuse3[pwl] = [ 0 $&volts 78.5u $&volts 78.502u 0 ]
    let volts = fuse2 * $level
    alter @vfuse2[pwl] = [ 0 $&volts 78.5u $&volts 78.502u 0 ]
    let volts = fuse1 * $level
    alter @vfuse1[pwl] = [ 0 $&volts 78.5u $&volts 78.502u 0 ]
    let volts = fuse0 * $level
    alter @vfuse0[pwl] = [ 0 $&volts 78.5u $&volts 78.502u 0 ]
    let volts = parity * $level
    alter @vparity[pwl] = [ 0 $&volts 78.5u $&volts 78.502u $level ]

    tran 10n 79u 0 200n
    let differential = v(inp) - v(inn)

    * the flags and the trim pins once the clock has stopped, preset to fail where a measure fails
    let finished = time[length(time) - 1] ge 78.9u
    let done_at = 0
    let check_fail_v = -1
    let fuse_error_v = 2 * $level
    let pin5 = -1
    let pin4 = -1
    let pin3 = -1
    let pin2 = -1
    let pin1 = -1
    let pin0 = -1
    meas tran done_at when v(done)=$half rise=1
    meas tran check_fail_v find v(check_fail) at=51u
    meas tran fuse_error_v find v(fuse_error) at=51u
    meas tran pin5 find v(trim5) at=51u
    meas tran pin4 find v(trim4) at=51u
    meas tran pin3 find v(trim3) at=51u
    meas tran pin2 find v(trim2) at=51u
    meas tran pin1 find v(trim1) at=51u
    meas tran pin0 find v(trim0) at=51u
    let back = ((pin5 gt $half) eq $fuse5) and ((pin4 gt $half) eq $fuse4) and ((pin3 gt $half) eq $fuse3)
    let back = back and ((pin2 gt $half) eq $fuse2) and ((pin1 gt $half) eq $fuse1) and ((pin0 gt $half) eq $fuse0)

    * trip at the fuse code, the mean of the crossings up and down
    let rise_at = 0
    let fall_at = 0
    meas tran rise_at when v(out)=$half rise=1 from=54u to=66u
    meas tran fall_at when v(out)=$half fall=1 from=66u to=78u
    let measured = rise_at gt 0 and fall_at gt 0
    let trip = 0
    if measured
      meas tran rising find differential at=$&rise_at
      meas tran falling find differential at=$&fall_at
      let trip = (rising + falling) / 2 * 1e3
    end

    * no done, a flag out of place, a code not back at the fuses or no trip is never a pass
    let ended = finished and done_at gt 0 and fuse_error_v lt $half and back and measured and $inside
    let flagged = check_fail_v gt $half and done_at gt 0
    if $case eq 0
      let outcome = ended and not flagged
      echo "passes = $&outcome"
      echo "trip_mv = $&trip"
    else
      let outcome = ended and flagged
      if $case eq 1
        echo "above_code = $moved"
        echo "above_window = $fuse_window"
        echo "above_fails = $&outcome"
        echo "above_trip_mv = $&trip"
      else
        echo "below_code = $moved"
        echo "below_window = $fuse_window"
        echo "below_fails = $&outcome"
        echo "below_trip_mv = $&trip"
      end
    end
  end
end
.endc
.end
