Results at every corner
=======================

Every figure here comes from CI's whole run of the final design (``bash .ci/run`` on a clean clone with an empty HOME, which runs ``signoff run signoff/dilas.toml`` and ``signoff run signoff/dilas_core.toml``), of 2026-12-26. In those runs dilas_core is its drawn layout, extracted with capacitance only in the same run, the controller is the flow's routed netlist with its routed capacitance, its kit cells are the kit's layouts extracted the same way, and dilas_pass and dilas_cap are schematics, since they are not drawn. signoff labels a run "schematic" in its table whenever one of its cells is a schematic, so the loop figures carry that label although their comparator and controller are extracted. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, resistors and capacitors high), ss_cold (1.62 V, 0 C, high), ff_cold (1.98 V, 0 C, low). The loop rows set the supply to 1.62 and 1.98 V at each corner. Both configurations were signed off: SIGNOFF PASS for signoff/dilas.toml and for signoff/dilas_core.toml.

Loop rows
---------

=================================================== ================= ================= ================= =================
Figure (limit)                                      tt                ss_hot            ss_cold           ff_cold
=================================================== ================= ================= ================= =================
mean VOUT, 10 to 200 uA, both ends (1.14-1.26 V)    1.1988-1.2151 V   1.2001-1.2120 V   1.1999-1.2126 V   1.1992-1.2165 V
mean VOUT, 100 uA, 1.8 V (1.14-1.26 V)              1.1989 V
ripple, 100 uA, 1.62 / 1.98 V (120, 60 mV)          35.6 / 57.5 mV    33.3 / 50.6 mV    35.0 / 57.7 mV    44.0 / 64.0 mV
ripple from 1.5 V, 100 uA, 1.62 / 1.98 V (120)      40.1 / 57.4 mV    29.5 / 50.8 mV    34.9 / 56.5 mV    45.7 / 62.3 mV
lowest VOUT from 1.5 V, 1.62 / 1.98 V (1.14 V)      1.1813 / 1.1715 V 1.1842 / 1.1771 V 1.1820 / 1.1713 V 1.1770 / 1.1718 V
highest VOUT from 1.5 V, 1.62 / 1.98 V (1.26 V)     1.2214 / 1.2289 V 1.2137 / 1.2279 V 1.2168 / 1.2278 V 1.2227 / 1.2341 V
stray and double gate changes (0)                   0, 0              0, 0              0, 0              0, 0
soft start's end, loop runs (1 us)                  0.702 us          0.702 us          0.702 us          0.702 us
undershoot, 20 to 60 uA step (200 mV)               30.2 mV           25.8 mV           28.1 mV           34.7 mV
start-up settling, 100 uA (20 us)                   4.21 us           9.96 us           9.70 us           1.82 us
power-up peak, 10 uA, 1.98 V (1.30 V)               1.2374 V                                              1.2431 V
model mean against the transistors (15 mV)          1.734 mV          0.704 mV          0.861 mV          0.872 mV
model's full-range step, lowest VOUT (0.8 V)        1.016 V           0.818 V           0.924 V           1.155 V
=================================================== ================= ================= ================= =================

Every row is met. The stretch row ripple_stretch (60 mV at 100 uA) is missed at ff_cold, 1.98 V, with 64.0 mV, where the proportional device carries the load alone and toggles at the comparator's delay; it gates nothing and stands in signoff/pending. No loop run has a gate change without a clock edge or a clock edge with two gate changes, from the gentle start, from 1.5 V or in the model bench's own transistor loop. The soft start ends 0.70 us into every loop run, before the load starts at 1 us. Away from 100 uA the ripple at 1.98 V reads 63.4 mV at tt and 72.7 mV at ff_cold with 200 uA, and 40.6 to 47.5 mV with 10 uA, where no ripple row lies; the long runs at 100 uA are in doc/records.rst.

Other rows
----------

========================================================= ============================================
Figure (limit)                                            Value
========================================================= ============================================
input current at tt, no load (15 uA; own row 13.5 uA)     9.873 uA
comparator offset at tt, mean +- 3 sigma, 30 samples      -11.94 to +10.33 mV, in both configurations
forced-code steps that do not rise (0)                    0 at every corner
full-code current into 1.2 V (230 uA at ss_hot)           253.8 uA
bias tail 5 us after a 1 or 100 us VIN ramp (1 uA)        2.482 uA at least (ss_cold, 1 us ramp)
bias tail from the held zero-current state (1 uA)         2.481 uA at least (ss_cold)
comparator delay at 1.98 V (own rows, 321 and 220 ns)     112.0 to 130.4 ns
comparator delay at 1.62 V (own rows, 401 and 360 ns)     116.2 to 137.8 ns
load of the load step before / after it (own rows)        20.0 / 60.0 uA at every corner
controller's testbench failures (0)                       0
controller outputs unknown after reset (0)                0
controller setup / hold slack (0 ns)                      59.539 / 0.171 ns
controller router violations (0)                          0
dilas_core: DRC errors in KLayout and Magic, LVS          0 and 0, 38 devices and 5 ports matched
========================================================= ============================================

The input current fell from 14.71 uA (six tail units, the separately synthesised controller) to 9.87 uA with four tail units and the routed controller, whose register and soft-start divider are clocked through kit clock gates only when they move. The planted faults were caught in the same run: the array unit with its gate tied to VIN fails monotonic, the narrower input-pair device, drawn into the layout too, fails offset on the extracted core, the controller slip that takes both samples on the falling edge fails the logic bench, and the tail fingers left on a net of their own fail LVS. The comparator's delay, hysteresis and buffer current at each corner, the model's records and the controller's flow are in doc/records.rst, and the datasheet is doc/datasheet.rst.
