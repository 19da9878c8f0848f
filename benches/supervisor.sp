sawlm supervisor: trip points of the supply supervisor on a slow supply ramp
.include ../spice/sawlm_supervisor.spice
.param vdd=1.2
* 125 V/s reads both trips within 0.5 mV of 62.5 V/s; at 500 V/s the falling trip read 1 mV low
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
let below = 0.9 / rate
meas tran ok_below_trip_v max v(ok) from=0 to=$&below
let settled = top + hold / 2
let top_end = top + hold
meas tran supply_a avg i(vdd) from=$&settled to=$&top_end
let settled = low + hold / 2
meas tran ok_at_min_v find v(ok) at=$&settled
let hysteresis = (trip_rise_v - trip_fall_v) * 1e3
let supply = -supply_a * 1e6
echo hysteresis_mv = $&hysteresis
echo supply_ua = $&supply
.endc
.end
