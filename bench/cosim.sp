rintrim trimmed by rt_trimctl in Verilator through d_cosim, then slow and fast ramps
.include cells/rintrim.spice

* supplies, the digital one shared by the controller's bridges and the buffers
vdd vdd 0 {vdd}
vdigital vdigital 0 {vdd}

* ptat bench current into ibias
bptat 0 ibias i = iptat*(temper+273.15)/300.15
rptat ibias 0 100meg

* inputs at 0 V through 2 kOhm while the controller runs, then -1 mV to +1 mV and back
* at 5 mV per ms, then at 1 mV per us
vramp inps 0 dc 0 pwl(0 0 102u 0 103u -1m 110u -1m 510u 1m 910u -1m 915u -1m 917u 1m 919u -1m 922u -1m)
rinp inps inp 2k
vinn inns 0 dc 0
rinn inns inn 2k

xtie_en en vdigital 0 sg13g2_tiehi
xdut vdd 0 inp inn ibias en centre trim5 trim4 trim3 trim2 trim1 trim0 out ready rintrim
xready_load ready_load ready vdigital 0 sg13g2_buf_1

* next stage and wire
xload load out vdigital 0 sg13g2_buf_1
cwire out 0 10f

* The 1 MHz clock is a digital oscillator gated by an enable, because a pulse source's edges cost the
* analog solver about twenty time points each. It reaches only the controller. The enable falls while
* the clock is low, after 100 rising edges, as a fixed-length tester pattern would stop. done is due at
* 82.5 us when ready is high from the start (the search waits 10 cycles after reset for the wake time),
* which leaves room for a ready that rises some microseconds late.
vclock_enable enablesource 0 pwl(0 {vdd} 100.2u {vdd} 100.202u 0)
voscillator oscillator_control 0 0
aoscillator oscillator_control dfree oscillator
aclock_gate [dclock_enable dfree] dclk gate
.model oscillator d_osc(cntl_array=[-1 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=0 rise_delay=20p fall_delay=20p)
.model gate d_and(rise_delay=20p fall_delay=20p)

* tester drivers with 2 ns edges through 1 kOhm into the controller's pins
* start stays high, as a tester holds it until it reads done
vreset resetsource 0 pwl(0 0 2u 0 2.002u {vdd})
rreset resetsource rst_n 1k
creset rst_n 0 5f
vstart startsource 0 pwl(0 0 4.2u 0 4.202u {vdd})
rstart startsource start 1k
cstart start 0 5f

* the controller, with cmp taken from the next stage's output
* d_cosim warns once at the first step, because code5 is high until reset reaches the controller
* Every fuse is intact, as on an untrimmed part at the tester, so fuse_error stays high and the pins carry
* code 0 until the search takes them. check stays low, and ready comes from the macro's own load.
afuses [0 0 0 0 0 0 0 0] [dcheck dfuse5 dfuse4 dfuse3 dfuse2 dfuse1 dfuse0 dparity] todigital
adrivers [enablesource rst_n start ready_load load] [dclock_enable drst_n dstart dready dcmp] todigital
acontroller [dclk drst_n dstart dcheck dready dfuse5 dfuse4 dfuse3 dfuse2 dfuse1 dfuse0 dparity dcmp]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dcentre dbusy ddone dsaturated dcheck_fail dfuse_error] trimctl
acode [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dcentre ddone dsaturated dfuse_error]
+ [code5 code4 code3 code2 code1 code0 centre_code done saturated fuse_error] toanalog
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
save v(inp) v(inn) v(out) v(half) v(done) v(saturated) v(fuse_error) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 10n 922u 0 200n
let midpoint = v(half)[0]
set half = "$&midpoint"
let differential = v(inp) - v(inn)

* a failed measure keeps the value set before it, so done_at stays 0 when done never rises
let done_at = 0
meas tran done_at when v(done)=$half rise=1

if done_at > 0
  * code on the trim pins at the end, two's complement with trim5 as the sign
  let last = length(time) - 1
  let code = -32 * (v(trim5)[last] gt midpoint) + 16 * (v(trim4)[last] gt midpoint) + 8 * (v(trim3)[last] gt midpoint)
  let code = code + 4 * (v(trim2)[last] gt midpoint) + 2 * (v(trim1)[last] gt midpoint) + (v(trim0)[last] gt midpoint)
  let saturated = v(saturated)[last] gt midpoint
  let intact = v(fuse_error)[last] gt midpoint

  * slow ramp, out rising and then falling
  meas tran slow_rise_at when v(out)=$half rise=1 from=110u to=910u
  meas tran slow_fall_at when v(out)=$half fall=1 from=$&slow_rise_at to=910u
  meas tran slow_rising find differential at=$&slow_rise_at
  meas tran slow_falling find differential at=$&slow_fall_at

  * fast ramp
  meas tran fast_rise_at when v(out)=$half rise=1 from=915u to=919u
  meas tran fast_fall_at when v(out)=$half fall=1 from=$&fast_rise_at to=919u
  meas tran fast_rising find differential at=$&fast_rise_at
  meas tran fast_falling find differential at=$&fast_fall_at

  let trip = (slow_rising + slow_falling) / 2 * 1e3
  let lag = (slow_rising - slow_falling) / 2 * 1e3
  let fast_lag = (fast_rising - fast_falling) / 2 * 1e3
  echo "code = $&code"
  echo "saturated = $&saturated"
  echo "fuse_error = $&intact"
  echo "trip_mv = $&trip"
  echo "lag_mv = $&lag"
  echo "fast_lag_mv = $&fast_lag"
else
  echo "rt_trimctl never raised done"
end
.endc
.end
