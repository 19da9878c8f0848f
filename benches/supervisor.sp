sawlm supervisor: trip points and power-up of the supply supervisor
.include ../spice/sawlm_supervisor.spice
.param vdd=1.2
* 125 V/s reads both trips within 0.5 mV of 62.5 V/s; at 500 V/s the falling trip read 0.8 mV low
.param rate=125
.param hold=100u
.param top={vdd/rate}
.param low={top + hold + (vdd - 1.08)/rate}
.param stop={low + hold + 1.08/rate}
.csparam top={top}
.csparam low={low}
.csparam stop={stop}
.csparam hold={hold}
.csparam rate={rate}
.csparam vsupply={vdd}

* up to the corner's supply, down to 1.08 V and hold, then down to 0 V
vdd vdd 0 dc 0 pwl(0 0 {top} {vdd} {top + hold} {vdd} {low} 1.08 {low + hold} 1.08 {stop} 0)
xsup ok vdd 0 sawlm_supervisor
ehalf half 0 vdd 0 0.5

.control
save v(vdd) v(ok) v(half) i(vdd)
* steps of 0.25 mV in vdd
let step = 0.25e-3 / rate
tran $&step $&stop 0 $&step

* Below about 0.1 V no inverter has gain and ok sits near half, so the rising trip is read
* from 0.3 V on. A glitch of ok at any higher supply reads as the rising trip.
let start = 0.3 / rate
meas tran trip_rise_v find v(vdd) when v(ok)=v(half) rise=1 td=$&start
meas tran trip_fall_v find v(vdd) when v(ok)=v(half) fall=1 td=$&top
let hysteresis = (trip_rise_v - trip_fall_v) * 1e3
echo hysteresis_mv = $&hysteresis

* supply current at the corner's supply, ok at 1.08 V
let settled = top + hold / 2
let top_end = top + hold
meas tran supply_a avg i(vdd) from=$&settled to=$&top_end
let supply = -supply_a * 1e6
echo supply_ua = $&supply
let settled = low + hold / 2
meas tran ok_at_min_v find v(ok) at=$&settled

* ok below 0.9 V
let below = 0.9 / rate
meas tran ok_below_trip_v max v(ok) from=0 to=$&below
set ok_low_worst = "$&ok_below_trip_v"
set ok_up_worst = "$&vsupply"

* power-up ramps from 0 V in 100 ns and 100 us, read 20 us after the ramp
foreach ramp 100n 100u
  alter @vdd[pwl] = [ 0 0 $ramp $&vsupply ]
  let stop = $ramp + 20u
  * 5 ns at the most on the fast ramp, which keeps 20 steps on it and 4000 after it
  let step = $ramp / 200
  let limit = max(step, 5n)
  tran $&step $&stop 0 $&limit
  meas tran ramp_time_0v9 when v(vdd)=0.9 rise=1
  meas tran ramp_ok_peak max v(ok) from=0 to=$&ramp_time_0v9
  meas tran ramp_ok_end find v(ok) at=$&stop
  echo ramp $ramp: ok_peak_v $&ramp_ok_peak ok_end_v $&ramp_ok_end
  let worst = max($ok_low_worst, ramp_ok_peak)
  set ok_low_worst = "$&worst"
  let worst = min($ok_up_worst, ramp_ok_end)
  set ok_up_worst = "$&worst"
end
echo ok_low_v = $ok_low_worst
echo ok_after_ramp_v = $ok_up_worst
.endc
.end
