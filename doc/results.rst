Results at every corner
=======================

Every figure here comes from CI's whole run of the design as it stands (``bash .ci/run`` on a clean clone, which runs ``signoff run signoff/dilas.toml`` and ``signoff run signoff/dilas_core.toml``), of 2026-12-26, the second whole run on this design (the first gave the same figures but for the load step, whose source it still stepped down, doc/failures.rst). In those runs dilas_core is its drawn layout, extracted with capacitance only in the same run, the controller is the flow's routed netlist with its routed capacitance, its kit cells are the kit's layouts extracted the same way, and dilas_pass and dilas_cap are schematics, since they are not drawn. signoff labels a run "schematic" in its table whenever one of its cells is a schematic, so the loop figures carry that label although their comparator and controller are extracted. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, resistors and capacitors high), ss_cold (1.62 V, 0 C, high), ff_cold (1.98 V, 0 C, low). The loop rows set the supply to 1.62 and 1.98 V at each corner. Both configurations were signed off: SIGNOFF PASS for signoff/dilas.toml and for signoff/dilas_core.toml.

Loop rows
---------

================================================ ================= ================= ================= =================
Figure (limit)                                   tt                ss_hot            ss_cold           ff_cold
================================================ ================= ================= ================= =================
mean VOUT, 10 to 200 uA, both ends (1.14-1.26 V) 1.1921-1.2088 V   1.1972-1.2155 V   1.1986-1.2073 V   1.1940-1.2096 V
mean VOUT, 100 uA, 1.8 V (1.14-1.26 V)           1.2013 V
ripple, 100 uA, 1.62 / 1.98 V (120, 60 mV)       21.3 / 43.0 mV    25.3 / 29.7 mV    31.0 / 36.5 mV    22.9 / 46.9 mV
ripple from 1.5 V, 100 uA, 1.62 / 1.98 V (120)   22.4 / 41.9 mV    25.2 / 33.8 mV    26.1 / 40.1 mV    23.0 / 47.5 mV
lowest VOUT from 1.5 V, 1.62 / 1.98 V (1.14 V)   1.1886 / 1.1807 V 1.1881 / 1.1844 V 1.1862 / 1.1794 V 1.1880 / 1.1717 V
highest VOUT from 1.5 V, 1.62 / 1.98 V (1.26 V)  1.2109 / 1.2225 V 1.2133 / 1.2182 V 1.2123 / 1.2195 V 1.2111 / 1.2191 V
stray and double gate changes (0)                0, 0              0, 0              0, 0              0, 0
soft start's end, loop runs (1 us)               0.701 us          0.702 us          0.702 us          0.701 us
undershoot, 20 to 60 uA step (200 mV)            26.7 mV           61.8 mV           49.6 mV           28.1 mV
start-up settling, 100 uA (20 us)                9.68 us           12.30 us          12.07 us          6.53 us
power-up peak, 10 uA, 1.98 V (1.30 V)                              1.2545 V          1.2611 V
model mean against the transistors (15 mV)       1.454 mV          0.315 mV          1.462 mV          1.314 mV
================================================ ================= ================= ================= =================

Every row is met, and so is the stretch row ripple_stretch (60 mV at 100 uA), by 13.1 mV at ff_cold, 1.98 V. No loop run has a gate change without a clock edge or a clock edge with two gate changes, from the gentle start, from 1.5 V or in the model bench's own transistor loop. The soft start ends 0.70 us into every loop run, before the load starts at 1 us. Away from 100 uA the ripple is larger at 1.98 V: 72.1 mV at tt and 73.4 mV at ss_cold with 200 uA, and 62.8 mV at ss_hot with 10 uA, where no ripple row lies; over long runs the loop model shows larger cycles still at 1.98 V (doc/records.rst).

Other rows
----------

========================================================= ============================================
Figure (limit)                                            Value
========================================================= ============================================
input current at tt, no load (15 uA; own row 13.5 uA)     9.991 uA
comparator offset at tt, mean +- 3 sigma, 30 samples      -11.94 to +10.33 mV, in both configurations
forced-code steps that do not rise (0)                    0 at every corner
full-code current into 1.2 V (230 uA at ss_hot)           253.8 uA
bias tail 5 us after a 1 or 100 us VIN ramp (1 uA)        2.482 uA at least (ss_cold, 1 us ramp)
bias tail from the held zero-current state (1 uA)         2.482 uA at least (ss_cold)
comparator delay at 1.98 V (own row, 321 ns)              112.0 to 130.4 ns
comparator delay at 1.62 V (own row, 401 ns)              116.2 to 137.8 ns
load of the load step before / after it (own rows)        20.0 / 60.0 uA at every corner
controller's testbench failures (0)                       0
controller outputs unknown after reset (0)                0
controller setup / hold slack (0 ns)                      59.545 / 0.174 ns
controller router violations (0)                          0
dilas_core: DRC errors in KLayout and Magic, LVS          0 and 0, 38 devices and 5 ports matched
========================================================= ============================================

The input current fell from 14.71 uA (six tail units, the separately synthesised controller) to 9.99 uA with four tail units and the routed controller, whose register and soft-start divider are clocked through kit clock gates only when they move. The planted faults were caught in the same run: the array unit with its gate tied to VIN fails monotonic, the narrower input-pair device, drawn into the layout too, fails offset on the extracted core, the hold-rule slip in the controller fails the logic bench, and the tail fingers left on a net of their own fail LVS. The comparator's delay, hysteresis and buffer current at each corner, the model's records and the controller's flow are in doc/records.rst, and the datasheet is doc/datasheet.rst.
