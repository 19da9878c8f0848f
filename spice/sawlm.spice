* sawlm: PAM-4 VCSEL driver, top level

.include sawlm_bias.spice
.include sawlm_term.spice
.include sawlm_sigbuf.spice
.include sawlm_pdbuf.spice
.include sawlm_pga.spice
.include sawlm_cmfb.spice

* signal path without CMFB, so that the loop testbench can break the loop at out
.subckt sawlm_core in out term2 term1 term0 alpha2 alpha1 alpha0 beta2 beta1 beta0 pga3 pga2 pga1 pga0 vdd vss
xbias vbn vbp vdd vss sawlm_bias
xterm in term2 term1 term0 vbn vbp vdd vss sawlm_term
xsigbuf in n1 vbn vbp vdd vss sawlm_sigbuf
xpdbuf n1 n2 alpha2 alpha1 alpha0 beta2 beta1 beta0 vbn vbp vdd vss sawlm_pdbuf
xpga n2 out pga3 pga2 pga1 pga0 vbn vbp vdd vss sawlm_pga

* wire loads, estimated from a placement of the core about 60 um across
xwin in vss cparasitic c=15f
xwn1 n1 vss cparasitic c=8f ; the drawn PDBUF carries its coupling capacitors' bottom plates
xwn2 n2 vss cparasitic c=12f
xwout out vss cparasitic c=20f
.ends sawlm_core

.subckt sawlm in out term2 term1 term0 alpha2 alpha1 alpha0 beta2 beta1 beta0 pga3 pga2 pga1 pga0 vdd vss
xcore in out term2 term1 term0 alpha2 alpha1 alpha0 beta2 beta1 beta0 pga3 pga2 pga1 pga0 vdd vss sawlm_core
xcmfb out vdd vss sawlm_cmfb
.ends sawlm
