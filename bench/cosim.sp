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
vramp inps 0 dc 0 pwl(0 0 92u 0 93u -1m 100u -1m 500u 1m 900u -1m 905u -1m 907u 1m 909u -1m 912u -1m)
rinp inps inp 2k
vinn inns 0 dc 0
rinn inns inn 2k

xtie_en en vdigital 0 sg13g2_tiehi
xdut vdd 0 inp inn ibias en centre trim5 trim4 trim3 trim2 trim1 trim0 out ready rintrim
xready_load ready_load ready vdigital 0 sg13g2_buf_1

* next stage and wire
xload load out vdigital 0 sg13g2_buf_1
cwire out 0 10f

* tester drivers with 2 ns edges through 1 kOhm into the controller's pins
* the clock stops after 90 cycles, 8 after done is due at 82.5 us (the search waits 10 cycles after reset
* for the wake time), as a fixed-length tester pattern would
* start stays high, as a tester holds it until it reads done
vclock clocksource 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u 90)
rclock clocksource clk 1k
cclock clk 0 5f
vreset resetsource 0 pwl(0 0 2u 0 2.002u {vdd})
rreset resetsource rst_n 1k
creset rst_n 0 5f
vstart startsource 0 pwl(0 0 4.2u 0 4.202u {vdd})
rstart startsource start 1k
cstart start 0 5f

* the controller, with cmp taken from the next stage's output
* d_cosim warns once at the first step, because code5 is high until reset reaches the controller
* the fuses read 0 with even parity and check stays low; ready comes from the macro's own load
afuses [0 0 0 0 0 0 0 0] [dcheck dfuse5 dfuse4 dfuse3 dfuse2 dfuse1 dfuse0 dparity] todigital
aclock [clk rst_n start ready_load load] [dclk drst_n dstart dready dcmp] todigital
acontroller [dclk drst_n dstart dcheck dready dfuse5 dfuse4 dfuse3 dfuse2 dfuse1 dfuse0 dparity dcmp]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dcentre dbusy ddone dsaturated dcheck_fail dfuse_error] trimctl
acode [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dcentre ddone dsaturated] [code5 code4 code3 code2 code1 code0 centre_code done saturated] toanalog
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
save v(inp) v(inn) v(out) v(half) v(done) v(saturated) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 10n 912u 0 200n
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

  * slow ramp, out rising and then falling
  meas tran slow_rise_at when v(out)=$half rise=1 from=100u to=900u
  meas tran slow_fall_at when v(out)=$half fall=1 from=$&slow_rise_at to=900u
  meas tran slow_rising find differential at=$&slow_rise_at
  meas tran slow_falling find differential at=$&slow_fall_at

  * fast ramp
  meas tran fast_rise_at when v(out)=$half rise=1 from=905u to=909u
  meas tran fast_fall_at when v(out)=$half fall=1 from=$&fast_rise_at to=909u
  meas tran fast_rising find differential at=$&fast_rise_at
  meas tran fast_falling find differential at=$&fast_fall_at

  let trip = (slow_rising + slow_falling) / 2 * 1e3
  let lag = (slow_rising - slow_falling) / 2 * 1e3
  let fast_lag = (fast_rising - fast_falling) / 2 * 1e3
  echo "code = $&code"
  echo "saturated = $&saturated"
  echo "trip_mv = $&trip"
  echo "lag_mv = $&lag"
  echo "fast_lag_mv = $&fast_lag"
else
  echo "rt_trimctl never raised done"
end
.endc
.end
