* dilas_bias
.subckt dilas_bias VIN VSS NBIAS

* pmos mirror
xmp1 NBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror accuracy
xmp2 PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmp1

* nmos pair, four units against one
xmn1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode that the comparator tails copy
xmn2a PBIAS NBIAS SOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of xmn1
xmn2b PBIAS NBIAS SOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of xmn1
xmn2c PBIAS NBIAS SOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of xmn1
xmn2d PBIAS NBIAS SOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of xmn1

* degeneration, about 100 kohm in four segments
xr1 SOURCE R1 VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ sets 0.75 uA per branch
xr2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ matches xr1
xr3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ matches xr1
xr4 R3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ matches xr1

* start-up
* the pull-up stack is regular-vt and gated by NBIAS, so that it leaks only a few
* tens of nA once the reference runs and xmd holds START low
xmu1 PULL1 NBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xmu2 PULL2 NBIAS PULL1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xmu3 START NBIAS PULL2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xmd START NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xmn1, outruns the pull-up
xms PBIAS START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the mirror on
.ends dilas_bias
