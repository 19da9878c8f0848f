* sawlm on the bench board
xdut in out term2 term1 term0 alpha2 alpha1 alpha0 beta2 beta1 beta0 pga3 pga2 pga1 pga0 vdd 0 sawlm
