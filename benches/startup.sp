sawlm startup: output and bias settling after power-up at the start-up codes
.include ../spice/sawlm.spice
.param vdd=1.2
* op and trim at full supply, transients from 0 V with the board capacitor discharged
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vsource src 0 dc 0 ac 1
.include board.inc
.include dut.inc
.include trim.inc

.control
save v(out) v(in) v(xdut.xcore.n1) v(xdut.xcore.n2) v(ij)
set out_worst = 0
set bias_worst = 0
set ivcsel_worst = 0
set floor_worst = 1

* cases at beta 7: the 100 ns ramp at pga 0 and 15 with alpha 0 and 7, then the 10 us ramp
* The 10 us case is read over 1 us from 1 us after vdd is up, the others from 1 to 2 us.
set pga_codes = ( 0 0 15 15 15 )
set alpha_codes = ( 0 7 0 7 7 )
set ramps = ( 100n 100n 100n 100n 10u )
set starts = ( 1u 1u 1u 1u 11u )
set stops = ( 2u 2u 2u 2u 12u )
set steps = ( 1n 1n 1n 1n 5n )
* largest internal steps: 5 ns and 25 ns read out_error_mv within 0.3 mV of 1 ns and 5 ns at tt
set tmaxes = ( 5n 5n 5n 5n 25n )

foreach case 1 2 3 4 5
  set pga = $pga_codes[$case]
  set alpha = $alpha_codes[$case]
  set ramp = $ramps[$case]
  set start = $starts[$case]
  set stop = $stops[$case]

  * code pins follow the ramp, as pins tied to vdd or vss do
  let level = vsupply * $pga / 15
  set high = "$&level"
  alter @vpga3[pwl] = [ 0 0 $ramp $high ]
  alter @vpga2[pwl] = [ 0 0 $ramp $high ]
  alter @vpga1[pwl] = [ 0 0 $ramp $high ]
  alter @vpga0[pwl] = [ 0 0 $ramp $high ]
  let level = vsupply * $alpha / 7
  set high = "$&level"
  alter @valpha2[pwl] = [ 0 0 $ramp $high ]
  alter @valpha1[pwl] = [ 0 0 $ramp $high ]
  alter @valpha0[pwl] = [ 0 0 $ramp $high ]
  set high = "$&vsupply"
  alter @vbeta2[pwl] = [ 0 0 $ramp $high ]
  alter @vbeta1[pwl] = [ 0 0 $ramp $high ]
  alter @vbeta0[pwl] = [ 0 0 $ramp $high ]
  alter @vdd[pwl] = [ 0 0 $ramp $high ]

  tran $steps[$case] $stop 0 $tmaxes[$case]
  meas tran out_high max v(out) from=$start to=$stop
  meas tran out_low min v(out) from=$start to=$stop
  meas tran in_pp pp v(in) from=$start to=$stop
  meas tran n1_pp pp v(xdut.xcore.n1) from=$start to=$stop
  meas tran n2_pp pp v(xdut.xcore.n2) from=$start to=$stop
  meas tran ivcsel_peak max v(ij) from=0 to=$stop
  meas tran out_min min v(out) from=0 to=$stop
  let out_error = 1e3 * max(abs(out_high - vsupply / 2), abs(out_low - vsupply / 2))
  let bias_error = 1e3 * max(max(in_pp, n1_pp), n2_pp)
  echo case $case ramp $ramp pga $pga alpha $alpha: out_error_mv $&out_error bias_error_mv $&bias_error ivcsel_peak_ma $&ivcsel_peak out_v $&out_high out_min_v $&out_min
  let worst = max($out_worst, out_error)
  set out_worst = "$&worst"
  let worst = max($bias_worst, bias_error)
  set bias_worst = "$&worst"
  let worst = max($ivcsel_worst, ivcsel_peak)
  set ivcsel_worst = "$&worst"
  let worst = min($floor_worst, out_min)
  set floor_worst = "$&worst"
  destroy all
end

echo out_error_mv = $out_worst
echo bias_error_mv = $bias_worst
echo ivcsel_peak_ma = $ivcsel_worst
echo out_min_v = $floor_worst
.endc
.end
