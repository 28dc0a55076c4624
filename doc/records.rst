Records
=======

Runs kept beside the results because the design review asks for them. A run named ``signoff sim ... BENCH --corner C`` is ``signoff sim signoff/dilas.toml BENCH --corner C`` from the project's root, of 2026-12-25, with the benches as committed, unless it says otherwise. In those runs dilas_core is its layout, extracted with capacitance only in the same run, the controller's kit cells are the kit's layouts extracted the same way, and dilas_pass and dilas_cap are schematics. A figure from an earlier state of the design says so.

Solver settings of the loop (RV-1)
----------------------------------

With the controller's cells as their extracted layout, the solver settings were chosen again at the four points where flops had flipped before: P1 (ff_cold, 100 uA, 1.62 V), P2 (ff_cold, 100 uA, 1.98 V, from 1.5 V), P3 (ss_cold, 100 uA, 1.98 V) and P4 (ff_cold, 200 uA, 1.98 V). Each setting ran the 8 us loop with the load ramped in over 2 us, on the schematic core. A stray change is an array gate change that follows no rising clock edge within 5 ns. The CPU seconds are ngspice's analysis time, with four runs sharing the machine.

=============================================================== ================= ================ =============
Setting                                                         Stray changes     Time points      Analysis time
                                                                P1 / P2 / P3 / P4
=============================================================== ================= ================ =============
xmu=0.4, breakpoints every 0.2 ns at both edges, 5 ns (landed)  0 / 0 / 0 / 0     5979 to 6129     119 to 123 s
no breakpoints                                                  0 / 1 / 0 / 2     3429 to 3790     92 to 96 s
xmu=0.5 (plain trapezoidal rule)                                0 / 0 / 0 / 1     5939 to 6221     115 to 133 s
breakpoints at the rising edge only                             0 / 0 / 0 / 22    4874 to 5148     104 to 109 s
10 ns steps                                                     0 / 0 / 0 / 0     5380 to 5520     97 to 113 s
breakpoints every 0.4 ns                                        0 / 0 / 0 / 0     5226 to 5476     85 to 102 s
breakpoints every 0.4 ns and 10 ns steps                        1 / 0 / 0 / 0     4632 to 4872     95 to 102 s
=============================================================== ================= ================ =============

Without breakpoints the loop also fell into a cycle of about 96 mV at P2 and P4. The cheaper settings then failed at points found later, with the load ramp of 4 us: breakpoints every 0.4 ns let 13 gates glitch together at ff_cold, 100 uA, 1.98 V (26 stray changes), the same with ``xmu=0.3`` flipped a flop at ff_cold, 200 uA, 1.98 V, and gear integration, clean at the first of these, cost 37 % more time. The landed settings were therefore kept. On the schematic core they still flipped the rising-edge sample flop once at ff_cold, 10 uA, 1.98 V (28 stray changes), and ``chgtol=1e-15``, which removed that flip, flipped a flop at tt, 100 uA, 1.8 V instead (doc/failures.rst). With the drawn core in the loop, the whole loop bench (``signoff sim ... loop --corner tt,ss_hot,ss_cold,ff_cold``) counted no stray change at any point.

CPU time (RV-2)
---------------

The loop run is 8 us: the load ramps in over 4 us and the window is 4 to 8 us. The recovery rows run 14 us with a window of 10 to 14 us, because the swing after the fall from 1.5 V takes about 10 us to die away at ss and 1.62 V. quiescent runs 6 us with a window of 2 to 6 us. load_step steps at 8 us and ends at 10 us. startup keeps its 30 us, which the 20 us limit needs after a release at 9 us. The figures below are ngspice's analysis time with eight runs sharing the 8 cores, from the whole loop bench at every corner.

========================================= ============= =============== ==============
Run                                       Length        Time points     Analysis time
========================================= ============= =============== ==============
loop, tt, 100 uA, 1.8 V                   8 us          6101            139.5 s
loop, every point at every corner         8 us          5573 to 6229    90 to 155 s
loop, recovery rows                       14 us         10327 to 10762  173 to 221 s
quiescent, tt                             6 us          4066            56 s (schematic core, five runs sharing)
========================================= ============= =============== ==============

On the schematic core, with four to five runs sharing the machine, the loop run at tt, 100 uA, 1.8 V took 104.4 s in 6098 points, within the 2 CPU-minutes that the plan sets. With the extracted core and eight runs at once it took 139.5 s, above them. The 1.5 CPU-minutes that the plan would like were not reached.

The shorter runs were checked against runs twice as long, with the same settings, at the points of least margin. Every vout_mean and ripple figure of the 8 us runs on the schematic core (tt, 100 uA, 1.98 V; ss_hot, 200 uA, 1.62 V; ff_cold, 10 uA, 1.98 V; the recovery runs at ss_cold and ss_hot, 1.62 V) lay within 1.1 mV of its run twice as long, but for two ripple figures that no row judges. With the extracted core in the loop (``make records``):

============================================ ================= ================= ================= =================
Point                                        mean, normal      mean, doubled     ripple, normal    ripple, doubled
============================================ ================= ================= ================= =================
ff_cold, 10 uA, 1.98 V (highest mean)        1.2098 V          1.2100 V          34.1 mV           35.0 mV
tt, 100 uA, 1.98 V                           1.1982 V          1.2009 V          44.1 mV           42.8 mV
ss_hot, 100 uA, 1.62 V (lowest mean,         1.1951 V          1.1991 V          58.9 mV           58.9 mV
largest ripple)
ss_cold, 100 uA, 1.62 V, from 1.5 V          1.2024 V          1.2022 V          42.1 mV           42.1 mV
ss_cold, 100 uA, 1.98 V, from 1.5 V          1.1934 V          1.2001 V          133.0 mV          133.0 mV
============================================ ================= ================= ================= =================

The normal windows are 4 to 8 us (10 to 14 us from 1.5 V), and the doubled ones 8 to 16 us (20 to 28 us). Every ripple figure agrees within 1.4 mV. The mean does not agree within 2 mV at tt, 1.98 V (2.7 mV) and ss_hot, 1.62 V (4.1 mV), where the extracted core's limit cycle is larger and slower than a 4 us window averages out, nor from 1.5 V at ss_cold, 1.98 V, where the code cycles from 0 to 4 (doc/failures.rst). These stay open in signoff/pending (loop_window). load_step at ss_cold read 42.1 mV of undershoot with the step at 12 us in an 18 us run, and quiescent at tt read 11.636 uA over 4 to 14 us against 11.637 uA over 2 to 6 us.

CI's wall time
--------------

``bash .ci/run`` on a clean clone with an empty HOME, on the 8 cores of this machine with nothing else running. Before the drawn core and the extracted controller cells, with 16 us loop runs: 1841, 1793 and 1795 s, each at the 30 minutes that CI aims at. With the drawn core, the extracted controller cells and the 8 us loop runs, the first whole run took 1073 s (17.9 minutes), while two record runs still shared the machine during its first minutes, and the next, on the final benches with nothing else running, 1006 s (16.8 minutes), with the same figures. In the first, the spec check of signoff/dilas.toml took 965 s and its planted faults 66 s (896 s and 68 s in the second), and signoff/dilas_core.toml about 40 s. ngspice's analysis times in that spec check add up to 6890 s: 4746 s for the 33 loop runs, 1531 s for the four startup runs, 547 s for load_step, 61 s for quiescent and 6 s for bias_start. The 30 comp_offset and 4 forced_code runs print no analysis time and take about 5 CPU-minutes together. With the planted faults and the drawn core's own run, one whole sign-off costs about 130 CPU-minutes, inside the plan's 150, before the model and the logic flow are added.

The drawn core
--------------

``signoff run signoff/dilas_core.toml`` draws nothing itself. It reads build/layout/dilas_core.gds, which ``make`` writes with layout/dilas_core.py, and finds no DRC error in KLayout's deck or in Magic's full rules, an LVS match of 38 devices and 5 ports against blocks/dilas_core.spice, 6720 um2 of area and 294.9 fF of wiring capacitance. Its offset row, 30 samples at tt on the extracted netlist, reads -13.10 to +11.94 mV. The delays below come from ``signoff sim ... comp_offset --samples 0`` at each corner (extracted) and ``signoff sim signoff/dilas_core.toml comp_offset --schematic --samples 0`` (schematic, which carries no wire loads now that the core is drawn).

=========== ====================== ====================== ============= ============
Corner      delay, falling / rising delay, falling / rising hysteresis    buffer
            extracted              schematic              extracted     current
=========== ====================== ====================== ============= ============
tt          124.7 / 88.8 ns        75.9 / 55.9 ns         4.77 mV       1.72 uA
ss_hot      140.7 / 101.1 ns       85.0 / 63.0 ns         5.70 mV       1.05 uA
ss_cold     140.3 / 106.1 ns       81.5 / 61.4 ns         4.58 mV       0.66 uA
ff_cold     115.1 / 79.9 ns        69.0 / 50.2 ns         3.61 mV       2.71 uA
=========== ====================== ====================== ============= ============

The decision nodes A and B carry 9.2 and 7.1 fF of wiring, which sets most of the difference (doc/failures.rst). The mirror gates D1 and D2 carry 28.1 and 25.8 fF, and the buffer nodes G and Y 13.5 and 10.4 fF. The largest coupling of the comparator output is 2.7 fF to the bias net PBIAS. The core's supply current is unchanged by the drawing (9.33 uA at tt with UP low).

A power-up at 10 uA and 1.98 V (DR-1)
-------------------------------------

VIN ramps from 0 V in 10 us, reset is released at 9 us, and the load is 10 uA. The overshoot is the peak of VOUT above 1.2 V, and the settling time is counted from 9 us until VOUT stays within 1.2 V +- 60 mV. Run: ``signoff sim ... startup --corner tt --at iload=10u --at vdd=1.98`` (in ``make records``), with the drawn core. The other corners are from the first-cut schematic, before the drawn core and the extracted controller cells, with ``--corner tt,ss_hot,ss_cold,ff_cold``.

=========================== ============== ============ ===================
Corner                      Overshoot      Peak VOUT    Settled after 9 us
=========================== ============== ============ ===================
tt, drawn core              606 mV         1.806 V      14.1 us
tt, first cut               539 mV         1.739 V      12.5 us
ss_hot, first cut           550 mV         1.750 V      14.5 us
ss_cold, first cut          606 mV         1.806 V      15.8 us
ff_cold, first cut          551 mV         1.751 V      11.2 us
=========================== ============== ============ ===================

The design review estimated 1.72 to 1.86 V and 11 to 14 us. The peak stays below the 1.98 V rating of the load's 1.8 V devices. It is the price of a register that climbs one unit a clock from code 0, which the slower drawn comparator lets climb one unit further at tt. A soft start is the first mode to add once the specification is built.

Comparator at ss_cold (DR-3)
----------------------------

ss_cold is ss, 1.62 V, 0 C, resistors high. The buffer still conducts there on 1.62 V, at 0.66 uA against 1.72 uA at tt, as the lvt devices were chosen to give, and the core draws 6.85 uA against 9.33 uA with UP low. The delays and hysteresis at every corner, drawn and schematic, are in "The drawn core" above. The falling delay of the drawn core rises from 124.7 ns at tt to 140.3 ns at ss_cold, by 13 %, and lies above the 60 ns that the plan took as the fast corner's allowance at every corner (comp_delay and comp_delay_limits in signoff/pending).

Leaving test mode at typical (DR-8)
-----------------------------------

Run: ``signoff sim ... force_exit --corner tt`` (in ``make records``), with the drawn core. The loop settles at 100 uA, FORCE_EN forces full code from 8 to 10 us, and the loop resumes.

================================================ ==========
Figure                                           tt
================================================ ==========
mean VOUT before test mode, 6 to 8 us             1.1970 V
peak VOUT with full code forced                   1.7057 V
lowest VOUT after the exit                        1.1104 V
mean VOUT, 15 to 20 us                            1.2011 V
highest CMP_OUT in test mode                      1.75 V
highest CMP_OUT from 50 ns after the exit         5.9 uV
================================================ ==========

After the exit VOUT fell from the forced peak, dipped 87 mV below its earlier mean, and was back at its mean within 5 us. The run does not print the register's code, nor the highest VOUT after the exit, and the quick return fits a register that held its code. CMP_OUT followed the comparator while FORCE_EN was high and stayed below 10 uV after the exit.

Capacitor of drawable units (RV-3)
----------------------------------

dilas_cap is 113 cap_mim_m3_1 units of 30 um by 30 um, within the size that Magic's device generator draws and below the 40 um at which KLayout's rule capm.6 applies. scripts/write_cap.py types out the instances, with no m=. Run: ``make capacitance``, which is ``signoff sim ... cap_value --corner tt,ss_hot,ff_cold``. The cap_value bench drives the capacitor through 1 kohm at 100 kHz and takes C from the imaginary part of its admittance, at 1.2 V and again at VIN (the model has no voltage coefficient, and the two agree).

=================== ================ ===================== ======
Capacitor corner    113 units, 30 um 8 plates, 113 um      plan
=================== ================ ===================== ======
typical (tt)        205.44 pF        204.85 pF             205 pF
high (ss_hot)       230.51 pF        228.79 pF             229 pF
low (ff_cold)       181.69 pF        182.01 pF             182 pF
=================== ================ ===================== ======

The smaller plates add perimeter, so the spread widens by 0.75 % high and 0.2 % low. On the first-cut schematic, before the drawn core and the extracted controller cells, a quiescent run at tt took 102.1 s of analysis with the units against 103.9 s with the plates, and read 10.131 uA with both.

Bias start-up on a slow supply (RV-4)
-------------------------------------

The bias_start bench runs dilas_core alone, with UP loaded by the controller's input cells, VREF through 10 kohm and VOUT held 10 mV above VREF through 1 kohm. VIN ramps from 0 V over 1 us or 100 us, and the tail current is read 5 us after VIN reaches its final value. The core has no device names once it is extracted, so four nfet_01v8 units like the tail copy it from the core's bias line, which the bench reaches by its inner name ``xcore.nbias``. On the schematic the copy reads within 0.15 % of the tail itself (the sum of the drain currents of xmt1 to xmt4), and moves it by at most 0.24 %. A misspelt inner name makes a new node, and the copy then reads a few pA, so the row fails. The table comes from CI's whole run, with the core extracted. The schematic read within 1 % of it (3.049 uA at tt, 2.483 uA at ss_cold on the 1 us ramp), and the analysis below was made on the schematic with ``make bias_start``.

======== ================== ================== ==================
Corner   tail, 1 us ramp    tail, 100 us ramp  buffer, 1 / 100 us
======== ================== ================== ==================
tt       3.042 uA           3.042 uA           1.600 / 1.600 uA
ss_hot   2.961 uA           2.961 uA           0.992 / 0.991 uA
ss_cold  2.481 uA           2.489 uA           0.646 / 0.657 uA
ff_cold  3.421 uA           3.421 uA           2.403 / 2.403 uA
======== ================== ================== ==================

The row bias_startup (at least 1 uA) is met at every corner. At ss_cold on the 100 us ramp the start-up node peaks at only 0.18 V, and the tail passes 1 uA when VIN reaches 1.42 V. With the start-up pull-down xms removed from a scratch copy of the netlist, both ramps still started the bias at every corner, within 0.1 %, because the beta multiplier leaves its zero state by itself while VIN rises. The ramp rows therefore cannot tell a working start-up branch from a broken one. The bench's held=1 case sets VIN at its final value from the start and puts the bias line at 0 V in the initial operating point, the zero-current state. From there the tail reaches 3.042 (tt), 2.960 (ss_hot), 2.481 (ss_cold) and 3.421 uA (ff_cold) with the core extracted, and on the schematic with xms removed it stays at 2.2 to 6.7 pA. That case is the project's own row bias_startup_held.

Crossings
---------

Run: ``make crossings``, which writes build/crossings/crossings.toml with scripts/record_configs.py (never into signoff/, since CI runs every configuration there) and runs comp_offset with nominal devices, forced_code, bias_start and quiescent at five crossings of the specification's ranges beyond the locked corners, and the loop at 10 and 100 uA at the two fast hot ones. The loop at ss, 0 C and 1.98 V is already a locked point, since the loop rows run ss_cold at both supply ends. 29 runs, with the drawn core extracted and the controller's cells as their layouts.

===================================== ============= ============= ============= ============== ===============
Figure                                ss, 0 C,      ff, 85 C,     ff, 85 C,     ss, 0 C,       ff, 0 C,
                                      1.98 V        1.62 V        1.98 V        1.62 V, RC low 1.98 V, RC high
===================================== ============= ============= ============= ============== ===============
offset, nominal devices               -0.005 mV     0.007 mV      -0.006 mV     0.005 mV       0.014 mV
hysteresis                            4.74 mV       3.13 mV       4.42 mV       4.88 mV        3.05 mV
delay, falling / rising               131.4 / 95.7  120.0 / 81.9  115.0 / 78.9  119.6 / 90.4   141.9 / 98.3 ns
buffer current                        1.62 uA       2.23 uA       3.57 uA       0.73 uA        2.13 uA
forced-code steps that do not rise    0             0             0             0              0
smallest forced-code step             9.81 mV       8.59 mV       8.48 mV       9.98 mV        7.18 mV
full-code current into 1.2 V          576.0 uA      341.5 uA      718.7 uA      283.4 uA       835.9 uA
tail, 1 us / 100 us ramp              2.60 / 2.60   3.95 / 3.95   4.05 / 4.05   3.81 / 3.82    2.28 / 2.28 uA
tail from the held zero state         2.60 uA       3.95 uA       4.05 uA       3.81 uA        2.28 uA
input current, no load                10.55 uA      14.29 uA      16.60 uA      12.27 uA       10.32 uA
loop, 10 uA: mean, ripple                           1.2035 V,     1.2087 V,
                                                    20.9 mV       31.9 mV
loop, 100 uA: mean, ripple                          1.1999 V,     1.2012 V,
                                                    23.6 mV       44.4 mV
gate changes with no clock edge                     0             0
===================================== ============= ============= ============= ============== ===============

Every row that the crossings hold is met. The no-load input current reaches 16.60 uA at ff, 85 C and 1.98 V, above the 15 uA that the specification sets at 1.8 V and the typical corner only (11.64 uA there, met). The core draws 13.5 uA of it, against 9.3 uA at tt, because its beta multiplier runs hot with low resistors at ff, and the controller's extracted cells draw more at 1.98 V. The falling delay reaches 142 ns at ff, 0 C with high resistors, as at ss_cold (comp_delay in signoff/pending). On the first-cut schematic, before the drawn core and the extracted controller cells, the same crossings gave the same rows met, with delays of 78 to 93 ns and an input current of 15.13 uA at ff, 85 C, 1.98 V.

Mismatch
--------

Runs: ``make mismatch``. Sample n runs with seed n (1 to 30 for the offset, 1 to 5 for the loop), with the kit's mismatch switched on and its process variation off, on top of the corner's process. Every kit device with a mismatch term draws its own: each MOSFET of the extracted core, finger by finger, and of the controller's cells, the bias resistors, the pass units and each MIM unit.

======== ======== ======== ======================= ========================== ===================
Corner   mean     sigma    mean - / + 3 sigma      lowest / highest sample    hysteresis range
======== ======== ======== ======================= ========================== ===================
ss_cold  -0.58 mV 4.45 mV  -13.93 / +12.76 mV      -11.23 / +8.50 mV          0.29 to 19.78 mV
ff_cold  -0.60 mV 4.20 mV  -13.18 / +11.99 mV      -10.21 / +8.10 mV          0.20 to 18.45 mV
======== ======== ======== ======================= ========================== ===================

The offset stays within the specification's +-20 mV at both corners, as at tt (-13.10 to +11.94 mV in signoff/dilas_core.toml). The decision stage's own mismatch spreads the hysteresis from almost nothing to about 20 mV, and the falling delay from 85 to 164 ns at ss_cold. No row holds either, and the loop with mismatch below is the check on them.

The loop ran with mismatch at the vout_mean point of least margin, ff_cold, 10 uA and 1.98 V (1.2098 V nominal, 50 mV inside the limit), in a configuration under build/ with the vout_mean row at that point given five samples.

=========== ====================== =================
Sample      mean VOUT              ripple
=========== ====================== =================
nominal     1.2098 V               34.1 mV
1 to 5      1.2064 to 1.2184 V     29.8 to 46.1 mV
=========== ====================== =================

Every sample keeps mean VOUT within 1.14 to 1.26 V, the highest 42 mV inside, and none had a gate change without a clock edge. The spread of the means (sigma 4.9 mV) is of the size of the offset sigma.
