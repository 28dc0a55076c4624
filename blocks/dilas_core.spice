* dilas_core
.include dilas_comp.spice
.include dilas_bias.spice

.subckt dilas_core VIN VSS VREF VOUT UP
xbias VIN VSS NBIAS dilas_bias
xcomp VIN VSS VREF VOUT NBIAS UP dilas_comp

.ends dilas_core
