Results at every corner
=======================

Every figure here comes from the schematic (the blocks as hand-written transistors, the controller as the kit's standard-cell transistors) in CI's last whole run of 2026-12-25, ``signoff run signoff/dilas.toml`` on a clean clone, with the benches as committed (the run before it gave the same figures at every point). No layout exists yet. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, resistors and capacitors high), ss_cold (1.62 V, 0 C, high), ff_cold (1.98 V, 0 C, low); the loop rows set the supply to 1.62 and 1.98 V at each corner.

Loop rows
---------

================================================ ================= ================= ================= =================
Figure (limit)                                   tt                ss_hot            ss_cold           ff_cold
================================================ ================= ================= ================= =================
mean VOUT, 10 to 200 uA, both ends (1.14-1.26 V) 1.1996-1.2050 V   1.1996-1.2042 V   1.1989-1.2046 V   1.1997-1.2057 V
mean VOUT, 100 uA, 1.8 V (1.14-1.26 V)           1.2017 V
ripple, 100 uA, 1.62 / 1.98 V (120, 60 mV)       17.8 / 30.3 mV    18.1 / 26.8 mV    18.0 / 27.0 mV    23.8 / 25.9 mV
ripple from 1.5 V, 100 uA, 1.62 / 1.98 V (120)   18.5 / 30.2 mV    30.7 / 25.3 mV    42.3 / 27.1 mV    24.7 / 25.9 mV
gate changes with no clock edge (0)              0                 0                 0                 0, and 6 from 1.5 V at 1.98 V
undershoot, 20 to 60 uA step (200 mV)            14.7 mV           19.0 mV           36.9 mV           14.1 mV
start-up settling, 100 uA (20 us)                4.81 us           6.20 us           6.11 us           3.08 us
================================================ ================= ================= ================= =================

Every vout_mean, ripple and ripple_stretch value is met, as are ripple_recovery, undershoot and startup. The six stray gate changes at ff_cold are a solver fault, not the circuit's (doc/failures.rst), and stay open in signoff/pending.

Other rows
----------

========================================================= ============================================
Figure (limit)                                            Value
========================================================= ============================================
input current at tt, no load (15 uA)                      10.13 uA
comparator offset at tt, mean +- 3 sigma, 30 samples      -12.30 to +12.95 mV
forced-code steps that do not rise (0)                    0 at every corner
full-code current into 1.2 V (230 uA at ss_hot)           253.8 uA at ss_hot; 283.4 ss_cold, 495.7 tt, 835.9 ff_cold
smallest forced-code step into 12 kohm                    11.23 ss_hot, 9.98 ss_cold, 8.69 tt, 7.18 mV ff_cold
========================================================= ============================================

The full-code currents at ss_cold, tt and ff_cold, and the smallest steps, are printed by the forced_code bench at every corner; only ss_hot is a row. Both planted faults were caught in the same run: the array unit with its gate tied to VIN fails monotonic, and the narrower input-pair device fails offset.

Not measured yet: the model's agreement with the transistors, the controller's bench, reset test and flow (signoff/pending).
