sawlm sparam: input reflection at the board side of the coupling capacitor
.include ../spice/sawlm.spice
.param vdd=1.2
vdd vdd 0 dc {vdd}
vsource src 0 dc 0 ac 1
.include board.inc
.include dut.inc
.include trim.inc

.control
ac lin 80 50meg 4g
* with a 1 V source behind 50 ohm, S11 is 2 v(board) - 1
let s11 = mag(2 * v(board) - 1)
let s11_worst = 20 * log10(vecmax(s11))
echo s11_db = $&s11_worst
.endc
.end
