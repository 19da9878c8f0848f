sawlm pdbuf_block: PDBUF alone into the PGA, small-signal bandwidth at mid codes
.include ../spice/sawlm_bias.spice
.include ../spice/sawlm_pdbuf.spice
.include ../spice/sawlm_pga.spice
.param vdd=1.2
vdd vdd 0 dc {vdd}

* mid codes, alpha 4 and beta 4
valpha2 alpha2 0 dc {vdd}
valpha1 alpha1 0 dc 0
valpha0 alpha0 0 dc 0
vbeta2 beta2 0 dc {vdd}
vbeta1 beta1 0 dc 0
vbeta0 beta0 0 dc 0

* source: SIGBUF's output, 65 ohm at VDD/2 (50 to 80 ohm over the corners)
vsource src 0 dc {vdd/2} ac 1
rsource src in 65

* the path's own reference for the stage bias
xbias vbn vbp vdd 0 sawlm_bias

xdut in n2 alpha2 alpha1 alpha0 beta2 beta1 beta0 vbn vbp vdd 0 sawlm_pdbuf

* load: the PGA at code 15 with the top level's 12 fF wire on n2
* The PGA drives about 50 ohm at out (the VCSEL's junction in parallel with the PGA and
* CMFB output resistance) and the 150 fF pad, which sets the Miller share of its input
* capacitance as in the chain.
xwire n2 0 cparasitic c=12f
xpga n2 out vdd vdd vdd vdd vbn vbp vdd 0 sawlm_pga
xpad out 0 cparasitic c=150f
rload out mid 50
vmid mid 0 dc {vdd/2}

.control
ac dec 100 100meg 40g
let gain = mag(v(n2) / v(in))
let gain_db = db(gain)
let reference = gain_db[0]
let relative = gain_db - reference
let path = db(mag(v(n2) / v(src))) - db(mag(v(n2)[0] / v(src)[0]))
let bw = 0
let path_bw = 0
meas ac bw when relative=-3 fall=1
meas ac path_bw when path=-3 fall=1
if bw = 0
  echo error: the stage response never falls 3 dB
  quit 1
end
if path_bw = 0
  echo error: the response from the source never falls 3 dB
  quit 1
end
let gain_vv = gain[0]
let peak_db = vecmax(relative)
let bw_ghz = bw / 1e9
let path_bw_ghz = path_bw / 1e9
echo bw_ghz = $&bw_ghz
echo path_bw_ghz = $&path_bw_ghz
echo gain_vv = $&gain_vv
echo peak_db = $&peak_db
.endc
.end
