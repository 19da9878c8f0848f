sawlm pga_block: PGA alone, modulation current at pga 15 with quasi-static levels
.include ../spice/sawlm_bias.spice
.include ../spice/sawlm_pga.spice
.param vdd=1.2
.param ivcsel_mean=6m
.csparam vsupply={vdd}
.csparam ivcsel_mean={ivcsel_mean}
vdd vdd 0 dc {vdd}
vpga3 pga3 0 dc {vdd}
vpga2 pga2 0 dc {vdd}
vpga1 pga1 0 dc {vdd}
vpga0 pga0 0 dc {vdd}

* reference, as in the core
xbias vbn vbp vdd 0 sawlm_bias

* input: PDBUF's swing around its output's DC
* PDBUF's load NMOS runs at the vbn density, so n2 sits at v(vbn) and the source follows it.
* 270 mVpp is the least swing that PDBUF gives the PGA at mid codes over the four corners
* (273 to 296 mVpp in the chain's imod testbench). 75 ohm is PDBUF's output resistance at
* ss_hot (36 ohm at tt), and the 60 ps edges follow its pole. Holds of optical levels
* 1 3 0 2 2 0 3 1 last 1 ns each. The PGA inverts, so level k is driven (1.5 - k) steps
* above the DC.
.param swing=0.27
.param step={swing/3}
ebias mid 0 vbn 0 1
vpattern src mid dc 0 ac 1 pwl(0 0 1n 0 1.06n {0.5*step} 2n {0.5*step} 2.06n {-1.5*step}
+ 3n {-1.5*step} 3.06n {1.5*step} 4n {1.5*step} 4.06n {-0.5*step} 6n {-0.5*step}
+ 6.06n {1.5*step} 7n {1.5*step} 7.06n {-1.5*step} 8n {-1.5*step} 8.06n {0.5*step} 9n {0.5*step})
rsource src in 75

* the PGA has a supply of its own, for its current
vddpga vddpga 0 dc {vdd}
xdut in dutout pga3 pga2 pga1 pga0 vbn vbp vddpga 0 sawlm_pga
vdutout out dutout dc 0

* mean current: a copy of the CMFB's output PMOS with its gate set by the trim below
vgate gate 0 dc 0.5
xsource sourcedrain gate vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48
vsource sourcedrain out dc 0

* output: pad, bond wire, VCSEL to the cathode supply
xpad out 0 cparasitic c=150f
lbond out anode 0.5n
nvcsel anode cathode ij popt vcsel850
.model vcsel850 vcsel
vcathode cathode 0 dc -1.4

* holds out at VDD/2 while the trim runs, then opens
vhold hold 0 dc {vdd/2}
rhold hold out 1m

.control
* With out held at VDD/2, two searches run on the same operating points: the cathode for
* the mean VCSEL current, and the source gate for the current that the VCSEL and the PGA
* take together, as the CMFB would set it.
set cathode = -1.4
let gate_low = 0
let gate_high = vsupply
repeat 32
  let gate = (gate_low + gate_high) / 2
  alter vcathode dc = $cathode
  alter vgate dc = $&gate
  op
  let cathode = $cathode + (v(ij) * 1e-3 - ivcsel_mean) * 70
  set cathode = "$&cathode"
  let source_excess = i(vsource) - i(vdutout) - ivcsel_mean
  if source_excess > 0
    let gate_low = gate
  else
    let gate_high = gate
  end
end
alter vcathode dc = $cathode
op
let vcsel_error = abs(v(ij) * 1e-3 - ivcsel_mean)
let source_error = abs(i(vsource) - i(vdutout) - ivcsel_mean)
if vcsel_error > 1e-6
  echo error: no cathode voltage gives the mean VCSEL current
  quit 1
end
if source_error > 1e-6
  echo error: no source gate voltage gives the mean current
  quit 1
end
let pga_current = -i(vddpga) * 1e3
let pga_sink = i(vdutout) * 1e3
echo cathode_v = $cathode
echo source_gate_v = "$&gate"
echo input_dc_v = $&v(in)
echo pga_current_ma = $&pga_current
echo pga_sink_ma = $&pga_sink

* input capacitance at 1 GHz, with out on its load as in the core
ac lin 1 1g 1g
let input_cap = -imag(i(vpattern)) / (2 * pi * 1e9) * 1e15
echo input_cap_ff = $&input_cap

alter rhold = 1e15
tran 2p 9n
meas tran hold0 avg v(ij) from=1.6n to=2n
meas tran hold1 avg v(ij) from=2.6n to=3n
meas tran hold2 avg v(ij) from=3.6n to=4n
meas tran hold3 avg v(ij) from=4.6n to=5n
meas tran hold4 avg v(ij) from=5.6n to=6n
meas tran hold5 avg v(ij) from=6.6n to=7n
meas tran hold6 avg v(ij) from=7.6n to=8n
meas tran hold7 avg v(ij) from=8.6n to=9n
meas tran out_rest avg v(out) from=0.6n to=1n

let level0 = (hold2 + hold5) / 2
let level1 = (hold0 + hold7) / 2
let level2 = (hold3 + hold4) / 2
let level3 = (hold1 + hold6) / 2
let imod = level3 - level0
let out_offset = (out_rest - vsupply / 2) * 1e3
echo imod_ma = $&imod
echo level0_ma = $&level0
echo level1_ma = $&level1
echo level2_ma = $&level2
echo level3_ma = $&level3
echo out_offset_mv = $&out_offset
.endc
.end
