Results at every corner
=======================

Every figure here comes from CI's whole run of 2026-12-25 (``bash .ci/run`` on a clean clone, which runs ``signoff run signoff/dilas.toml`` and ``signoff run signoff/dilas_core.toml``). In those runs dilas_core is its drawn layout, extracted with capacitance only in the same run, the controller's kit cells are the kit's layouts extracted the same way, and dilas_pass and dilas_cap are schematics, since they are not drawn. signoff labels a run "schematic" in its table whenever one of its cells is a schematic, so the loop figures carry that label although their comparator is extracted. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, resistors and capacitors high), ss_cold (1.62 V, 0 C, high), ff_cold (1.98 V, 0 C, low). The loop rows set the supply to 1.62 and 1.98 V at each corner.

Loop rows
---------

================================================ ================= ================= ================= =================
Figure (limit)                                   tt                ss_hot            ss_cold           ff_cold
================================================ ================= ================= ================= =================
mean VOUT, 10 to 200 uA, both ends (1.14-1.26 V) 1.1982-1.2086 V   1.1951-1.2094 V   1.1971-1.2074 V   1.1957-1.2098 V
mean VOUT, 100 uA, 1.8 V (1.14-1.26 V)           1.1983 V
ripple, 100 uA, 1.62 / 1.98 V (120, 60 mV)       23.2 / 44.1 mV    58.9 / 37.1 mV    50.5 / 39.0 mV    27.8 / 46.2 mV
ripple from 1.5 V, 100 uA, 1.62 / 1.98 V (120)   22.9 / 44.1 mV    59.0 / 97.9 mV    42.1 / 133.0 mV   23.3 / 45.0 mV
gate changes with no clock edge (0)              0                 0                 0                 0
undershoot, 20 to 60 uA step (200 mV)            17.5 mV           17.6 mV           45.7 mV           19.9 mV
start-up settling, 100 uA (20 us)                4.84 us           6.22 us           7.49 us           3.08 us
================================================ ================= ================= ================= =================

Every vout_mean, ripple, undershoot and startup value is met, and so is the stretch row ripple_stretch, by 1.1 mV at ss_hot, 1.62 V. No loop run has a gate change without a clock edge, from the gentle start or from 1.5 V. ripple_recovery is missed at ss_cold, 1.98 V, where the code locks into a cycle from 0 to 4 after the fall from 1.5 V (133.0 mV against 120 mV, signoff/pending). The extracted comparator is slower than the schematic, so the ripple is larger than on the first-cut schematic (17.8 to 30.3 mV at 100 uA, 42.3 mV at most from 1.5 V).

Other rows
----------

========================================================= ============================================
Figure (limit)                                            Value
========================================================= ============================================
input current at tt, no load (15 uA)                      11.64 uA
comparator offset at tt, mean +- 3 sigma, 30 samples      -13.10 to +11.95 mV (signoff/dilas.toml), -13.10 to +11.94 mV (signoff/dilas_core.toml)
forced-code steps that do not rise (0)                    0 at every corner
full-code current into 1.2 V (230 uA at ss_hot)           253.8 uA
bias tail 5 us after a 1 or 100 us VIN ramp (1 uA)        2.481 uA at least (ss_cold, 1 us ramp)
bias tail from the held zero-current state (1 uA)         2.481 uA at least (ss_cold)
dilas_core: DRC errors in KLayout and Magic, LVS          0 and 0, 38 devices and 5 ports matched
========================================================= ============================================

The input current rose from 10.13 uA on the first cut, because the controller's extracted cells and the wire loads between them add switched capacitance. The planted faults were caught in the same run: the array unit with its gate tied to VIN fails monotonic, the narrower input-pair device, drawn into the layout too, fails offset on the extracted core (31.3 to 57.8 mV), and the tail fingers left on a net of their own fail LVS. The comparator's delay, hysteresis and buffer current at each corner are in doc/records.rst.

Not measured yet: the model's agreement with the transistors, the controller's bench, reset test and flow (signoff/pending).
