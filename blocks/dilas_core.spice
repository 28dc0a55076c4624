* dilas_core
.include dilas_comp.spice
.include dilas_bias.spice

.subckt dilas_core VIN VSS VREF VOUT UP
xbias VIN VSS NBIAS dilas_bias
xcomp VIN VSS VREF VOUT NBIAS UP dilas_comp

* estimated wire loads
* bias line from the reference across to the comparator tails, about 60 um of met1
cnbias NBIAS VSS 6f
.ends dilas_core
