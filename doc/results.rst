Results at every corner
=======================

Every figure here comes from CI's whole run of 2026-12-26 (``bash .ci/run`` on a clean clone, which runs ``signoff run signoff/dilas.toml`` and ``signoff run signoff/dilas_core.toml``), on the final design. In those runs dilas_core is its drawn layout, extracted with capacitance only in the same run, the controller's kit cells are the kit's layouts extracted the same way, and dilas_pass and dilas_cap are schematics, since they are not drawn. signoff labels a run "schematic" in its table whenever one of its cells is a schematic, so the loop figures carry that label although their comparator is extracted. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, resistors and capacitors high), ss_cold (1.62 V, 0 C, high), ff_cold (1.98 V, 0 C, low). The loop rows set the supply to 1.62 and 1.98 V at each corner. Both configurations were signed off: SIGNOFF PASS for signoff/dilas.toml and for signoff/dilas_core.toml.

Loop rows
---------

================================================ ================= ================= ================= =================
Figure (limit)                                   tt                ss_hot            ss_cold           ff_cold
================================================ ================= ================= ================= =================
mean VOUT, 10 to 200 uA, both ends (1.14-1.26 V) 1.1995-1.2070 V   1.1984-1.2086 V   1.1996-1.2062 V   1.2003-1.2081 V
mean VOUT, 100 uA, 1.8 V (1.14-1.26 V)           1.1997 V
ripple, 100 uA, 1.62 / 1.98 V (120, 60 mV)       29.9 / 37.8 mV    55.7 / 26.9 mV    47.6 / 27.4 mV    24.4 / 46.2 mV
ripple from 1.5 V, 100 uA, 1.62 / 1.98 V (120)   19.6 / 37.8 mV    34.2 / 27.3 mV    38.9 / 33.7 mV    24.7 / 48.0 mV
gate changes with no clock edge (0)              0                 0                 0                 0
undershoot, 20 to 60 uA step (200 mV)            12.7 mV           16.0 mV           58.3 mV           17.9 mV
start-up settling, 100 uA (20 us)                4.82 us           6.21 us           7.47 us           3.08 us
model mean against the transistors (15 mV)       0.48 mV           1.05 mV           0.39 mV           2.00 mV
================================================ ================= ================= ================= =================

Every row is met, and so is the stretch row ripple_stretch, by 4.3 mV at ss_hot, 1.62 V. No loop run has a gate change without a clock edge, from the gentle start, from 1.5 V or in the model bench's own transistor loop. The comparator's tail grew from four bias units to six since the last landing, because with four the loop locked into a cycle of codes 0 to 4 after the fall from 1.5 V at ss_cold, 1.98 V (133.0 mV against the 120 mV of ripple_recovery, doc/failures.rst). With six it reads 33.7 mV there.

Other rows
----------

========================================================= ============================================
Figure (limit)                                            Value
========================================================= ============================================
input current at tt, no load (15 uA)                      14.71 uA
comparator offset at tt, mean +- 3 sigma, 30 samples      -12.46 to +10.63 mV, in both configurations
forced-code steps that do not rise (0)                    0 at every corner
full-code current into 1.2 V (230 uA at ss_hot)           253.8 uA
bias tail 5 us after a 1 or 100 us VIN ramp (1 uA)        3.714 uA at least (ss_cold, 1 us ramp)
bias tail from the held zero-current state (1 uA)         3.722 uA at least (ss_cold)
comparator delay at 1.98 V (128 ns)                       94.6 to 109.3 ns
comparator delay at 1.62 V (189 ns)                       99.3 to 127.6 ns
controller's testbench failures (0)                       0
controller outputs unknown after reset (0)                0
controller setup / hold slack (0 ns)                      59.642 / 0.161 ns
controller router violations (0)                          0
dilas_core: DRC errors in KLayout and Magic, LVS          0 and 0, 40 devices and 5 ports matched
========================================================= ============================================

The input current rose from 11.64 uA with the four-unit tail, as the tail and the decision stage that mirrors it carry half as much again, and it keeps 0.29 uA of margin. The bias tail is read by a copy of the tail from the bias line, which grew from four units to six with the tail. The planted faults were caught in the same run: the array unit with its gate tied to VIN fails monotonic, the narrower input-pair device, drawn into the layout too, fails offset on the extracted core (33.5 to 60.0 mV), the hold-rule slip in the controller fails nine of the eleven cases of the logic bench (eight in the earlier runs, whose bench read hand-typed parameters), and the tail fingers left on a net of their own fail LVS. The comparator's delay, hysteresis and buffer current at each corner, the model's records and the controller's flow are in doc/records.rst, and the datasheet is doc/datasheet.rst.
