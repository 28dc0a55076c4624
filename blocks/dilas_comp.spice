* dilas_comp
.subckt dilas_comp VIN VSS INP INN NBIAS OUT

* tail, four units of the bias diode
* Six units had cleared a limit cycle of the loop after a fall from 1.5 V at ss_cold, 1.98 V, but
* drew 14.7 uA of input current at tt. Four draw about 11.6 uA and rely on the controller's rule
* that tolerates twice the comparator's delay. Five would still need the 3.3 um level shift.
xmt1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias diode unit, same l
xmt2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias diode unit, same l
xmt3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias diode unit, same l
xmt4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias diode unit, same l

* input pair
xm1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion for gm, 16 um2 for matching
xm2 D2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xm1

* diode loads and their mirrors
xm3 D1 D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.4 l=3.5 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ strong inversion, area against delay
xm4 D2 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.4 l=3.5 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ matches xm3
xm3a A D1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.4 l=3.5 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ unity mirror of xm3
xm4a B D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.4 l=3.5 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ unity mirror of xm4

* decision stage
xm5 A A SHIFT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l traded between delay and offset
xm8 B B SHIFT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xm5
xm6 A B SHIFT VSS sky130_fd_pr__nfet_01v8 w=0.47 l=1.5 nf=1 ad=0.14 as=0.14 pd=1.52 ps=1.52 $ 1.12 times xm5 for about 4 mV of hysteresis
xm7 B A SHIFT VSS sky130_fd_pr__nfet_01v8 w=0.47 l=1.5 nf=1 ad=0.14 as=0.14 pd=1.52 ps=1.52 $ matches xm6

* level shift
xm17 SHIFT VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ triode level shift, 4 for the fastest four-unit core, 6 loses the hysteresis at ff, 85 C, 1.62 V

* self-biased buffer
* it draws current only while OUT is low, because xm9 is then the conducting side
xm9 G B T VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small load on the decision node
xm10 Y A T VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xm9
xm11 G G VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the tail gate
xm12 Y G VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm11
xm13 T G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, holds the buffer near 1.7 uA at tt

* output inverter
xm14 OUT Y VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length lvt
xm15 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum length

.ends dilas_comp
