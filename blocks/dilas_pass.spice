* dilas_pass
.subckt dilas_pass VIN VOUT GATE_N0 GATE_N1 GATE_N2 GATE_N3 GATE_N4 GATE_N5 GATE_N6 GATE_N7
+ GATE_N8 GATE_N9 GATE_N10 GATE_N11 GATE_N12 GATE_N13 GATE_N14 GATE_N15 PROP_N

* every unit is 0.76/1: 15.9 uA at 1.2 V out from 1.62 V at ss 85 C, the weaker slow corner
* l=1 holds the off leakage at ff 85 C near 3 nA a unit, a tenth of what l=0.5 leaks, for nearly the same spread

* array units
xa0 VOUT GATE_N0 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa1 VOUT GATE_N1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa2 VOUT GATE_N2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa3 VOUT GATE_N3 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa4 VOUT GATE_N4 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa5 VOUT GATE_N5 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa6 VOUT GATE_N6 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa7 VOUT GATE_N7 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa8 VOUT GATE_N8 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa9 VOUT GATE_N9 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa10 VOUT GATE_N10 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa11 VOUT GATE_N11 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa12 VOUT GATE_N12 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa13 VOUT GATE_N13 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa14 VOUT GATE_N14 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xa15 VOUT GATE_N15 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1

* proportional group
* one short 1.13/0.35 device: about 3.6 array units at ff_cold and 1.98 V, where the loop's delay
* tolerance is least, and 4.0 at ss_hot and 1.62 V, where a full-range load step falls furthest;
* long units hold the same count at both
xp0 VOUT PROP_N VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.13 l=0.35 nf=1 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
.ends dilas_pass
