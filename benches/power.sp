sawlm power: supply power over 127 PRBS7 symbols, pga 15, beta 7
.include ../spice/sawlm.spice
.param vdd=1.2
vdd vdd 0 dc {vdd}
.include prbs7.inc
.include board.inc
.include dut.inc
.include trim.inc

.control
alter vbeta1 dc = $&vsupply
alter vbeta0 dc = $&vsupply
* 10 ps steps: the mean supply power needs no edge detail
save v(vdd) i(vdd)
tran 10p 39.75n
* the 127 measured symbols start after 24 lead-in symbols at 2 ns
let supply_power = -v(vdd) * i(vdd)
meas tran power_w avg supply_power from=8n to=39.75n
let power_mw = power_w * 1e3
echo power_mw = $&power_mw
.endc
.end
