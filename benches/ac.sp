sawlm ac: small-signal bandwidth, 50 ohm source to VCSEL junction current, pga 15
.include ../spice/sawlm.spice
.param vdd=1.2
vdd vdd 0 dc {vdd}
vsource src 0 dc 0 ac 1
.include board.inc
.include dut.inc
.include trim.inc

.control
ac dec 50 100meg 30g
let gain = mag(v(ij))
wrdata ac_response.dat gain
meas ac gain_ref find gain at=100meg
let corner_gain = gain_ref / sqrt(2)
meas ac bw when gain=corner_gain fall=1
let bw_ghz = bw / 1e9
let peak_db = 20 * log10(vecmax(gain) / gain_ref)
echo bw_ghz = $&bw_ghz
echo gain_ma_per_v = $&gain_ref
echo peaking_db = $&peak_db
.endc
.end
