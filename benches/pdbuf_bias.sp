sawlm pdbuf_bias: PDBUF driver overlap and load overdrive, alpha 4, beta 0, 4 and 7
.include ../spice/sawlm_bias.spice
.include ../spice/sawlm_pdbuf.spice
.param vdd=1.2
vdd vdd 0 dc {vdd}
.csparam vsupply={vdd}

valpha2 alpha2 0 dc {vdd}
valpha1 alpha1 0 dc 0
valpha0 alpha0 0 dc 0
vbeta2 beta2 0 dc 0
vbeta1 beta1 0 dc 0
vbeta0 beta0 0 dc 0

* The input only reaches the coupling capacitors, so its DC level sets nothing.
vin in 0 dc {vdd/2} ac 1
xbias vbn vbp vdd 0 sawlm_bias
xdut in out alpha2 alpha1 alpha0 beta2 beta1 beta0 vbn vbp vdd 0 sawlm_pdbuf

* probes
* One finger of each driver and load device, held at the block's operating point, gives the
* model's threshold at the same bias. W is the driver's overdrive at its quiescent point (Vgs
* minus that threshold): the gate swing that takes the device to its threshold. The load's
* overdrive is the same quantity for its diode-connected NMOS and its PMOS on vbp.
vdn_g dn_g 0 dc 0.5
vdn_d dn_d 0 dc 0.6
xprobedn dn_d dn_g 0 0 sg13_lv_nmos w=4.315u l=0.13u
vdp_g dp_g 0 dc 0.7
vdp_d dp_d 0 dc 0.6
xprobedp dp_d dp_g vdd vdd sg13_lv_pmos w=5.58u l=0.13u
vln ln 0 dc 0.6
xprobeln ln ln 0 0 sg13_lv_nmos w=6.5u l=0.13u
vlp_g lp_g 0 dc 0.6
vlp_d lp_d 0 dc 0.6
xprobelp lp_d lp_g vdd vdd sg13_lv_pmos w=6.5u l=0.13u

.control
save v(xdut.gn) v(xdut.gp) v(xdut.lgate) v(out) v(vbn) i(vdd)
save @n.xprobedn.nsg13_lv_nmos[vth] @n.xprobedp.nsg13_lv_pmos[vth]
save @n.xprobeln.nsg13_lv_nmos[vth] @n.xprobelp.nsg13_lv_pmos[vth]

foreach beta 0 4 7
  let level = vsupply * floor($beta / 4)
  alter vbeta2 dc = $&level
  let level = vsupply * (floor($beta / 2) - 2 * floor($beta / 4))
  alter vbeta1 dc = $&level
  let level = vsupply * ($beta - 2 * floor($beta / 2))
  alter vbeta0 dc = $&level
  op
  * Each op starts a plot of its own, so the readings are carried over in variables.
  set gate_n = "$&v(xdut.gn)"
  set gate_p = "$&v(xdut.gp)"
  set output = "$&v(out)"
  set load_gate = "$&v(xdut.lgate)"
  set reference = "$&v(vbn)"
  let supply = -i(vdd) * 1e3
  set supply_ma = "$&supply"

  * probes to the same bias
  alter vdn_g dc = $gate_n
  alter vdn_d dc = $output
  alter vdp_g dc = $gate_p
  alter vdp_d dc = $output
  alter vln dc = $output
  alter vlp_g dc = $load_gate
  alter vlp_d dc = $output
  op
  let gate_n = $gate_n
  let gate_p = $gate_p
  let output = $output
  let w_n = (gate_n - @n.xprobedn.nsg13_lv_nmos[vth]) * 1e3
  let w_p = (vsupply - gate_p - abs(@n.xprobedp.nsg13_lv_pmos[vth])) * 1e3
  let load_gate = $load_gate
  let reference = $reference
  let load_n = (output - @n.xprobeln.nsg13_lv_nmos[vth]) * 1e3
  let load_p = (vsupply - load_gate - abs(@n.xprobelp.nsg13_lv_pmos[vth])) * 1e3
  let out_vbn = (output - reference) * 1e3
  let gate_n_mv = gate_n * 1e3
  let gate_p_mv = gate_p * 1e3
  let out_mv = output * 1e3
  echo w_n_mv_b$beta = $&w_n
  echo w_p_mv_b$beta = $&w_p
  echo load_n_mv_b$beta = $&load_n
  echo load_p_mv_b$beta = $&load_p
  echo gate_n_mv_b$beta = $&gate_n_mv
  echo gate_p_mv_b$beta = $&gate_p_mv
  echo out_mv_b$beta = $&out_mv
  echo out_vbn_mv_b$beta = $&out_vbn
  echo supply_ma_b$beta = $supply_ma
end

* coupling ratio
* The divider from in to each gate at 100 MHz, far above the bias corner and below the stage
* pole, at the alpha extremes where the gate capacitance differs most.
alter vbeta2 dc = $&vsupply
alter vbeta1 dc = 0
alter vbeta0 dc = 0
foreach alpha 0 7
  let level = vsupply * floor($alpha / 4)
  alter valpha2 dc = $&level
  let level = vsupply * (floor($alpha / 2) - 2 * floor($alpha / 4))
  alter valpha1 dc = $&level
  let level = vsupply * ($alpha - 2 * floor($alpha / 2))
  alter valpha0 dc = $&level
  save v(xdut.gn) v(xdut.gp) v(xdut.lgate) v(out) v(in)
  ac lin 1 100meg 100meg
  let ratio_n = mag(v(xdut.gn) / v(in))
  let ratio_p = mag(v(xdut.gp) / v(in))
  echo coupling_n_a$alpha = $&ratio_n
  let ratio_load = mag(v(xdut.lgate) / v(out))
  echo coupling_p_a$alpha = $&ratio_p
  echo coupling_load_a$alpha = $&ratio_load
end
.endc
.end
