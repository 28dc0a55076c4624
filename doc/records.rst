Records
=======

Runs kept beside the results because the design review asks for them. Every figure here comes from the schematic: the blocks as hand-written transistors and the controller as the kit's standard-cell transistors, in ngspice. No layout exists yet. A run named ``signoff sim ... BENCH --corner C`` is ``signoff sim signoff/dilas.toml BENCH --corner C`` from the project's root, of 2026-12-25, with the benches as committed (trapezoidal rule damped to ``xmu=0.4``, steps of at most 5 ns), unless it says otherwise.

CPU time of one loop run (DR-9)
-------------------------------

Run: ``signoff sim ... loop load_step quiescent startup force_exit --corner tt -j 4``, with two more sims sharing the 8 cores. Each of the nine 16 us loop runs took 225 to 304 s from start to end (304 s at 100 uA and 1.8 V), on a core of its own but with the machine fully loaded; the 30 us startup run took 417 s. Before the solver change, with 20 ns steps and the undamped rule, ngspice reported 236 to 366 s of analysis for the same loop runs in CI's first whole run, so the change cost no measurable time.

A loop run therefore costs about 4 to 5 CPU-minutes, above the 2 minutes at which runs are to be shortened. The runs already start settled, with VOUT at VREF, and save VOUT, the clock and the 16 array gates, the least that the rows need. A larger maximum step was tried and failed (doc/failures.rst, "Maximum time step of 100 ns"), so the runs stay as they are.

Revised budget for one whole sign-off: 33 loop runs (9 points at tt, 8 at each other corner; the ripple and unclocked-step rows share the vout_mean runs, and ripple_recovery adds 2 a corner), 4 startup runs of 30 us, 4 load_step runs of 18 us, one quiescent run, 60 comparator runs (30 samples and the planted fault's 30, about 9 s each) and 8 forced_code runs (about 25 s each). That is about 150 CPU-minutes of loop runs and about 230 CPU-minutes in all: 29 minutes on 8 cores if perfectly packed, against the 30 minutes that CI aims at. The model, the drawn core in the loop and the logic flow will add to it, so the next step is a cheaper loop run (a shorter window, once the model shows how many limit cycles it needs) or fewer loop points per corner.

CI's wall time
--------------

``bash .ci/run`` on a clean clone with an empty HOME, on the 8 cores of this machine with nothing else running:

- 1841 s (30.7 minutes), the first whole run, with 20 ns steps and the undamped rule; the spec check took 1760 s of it.
- 1793 s (29.9 minutes), after the solver change and the unclocked-step rows; the spec check took 1719 s and the planted faults 68 s.

- 1795 s (29.9 minutes), the same benches with signoff/pending complete; the spec check took 1724 s and the planted faults 62 s. Verdict SIGNOFF OPEN, unit tests 46 passed. Its figures equal those of the run before, point for point.

All three stood at the 30 minutes that CI aims at, with no room for the model, the drawn core in the loop or the logic flow.

A loop run of twice the normal length (DR-1)
--------------------------------------------

Runs: ``signoff sim ... loop --corner tt --at iload=10u --at vdd=1.98 --at t_from=22u --at t_to=32u`` (32 us, window 22 to 32 us), against the normal 16 us run of the same point in ``signoff sim ... loop --corner tt`` (window 6 to 16 us).

===================== ============= ============= ==============
Window                Mean VOUT     Peak to peak  Register steps
===================== ============= ============= ==============
6 to 16 us (normal)   1.2050 V      22.1 mV       0
22 to 32 us (doubled) 1.2051 V      21.8 mV       0
===================== ============= ============= ==============

The two windows agree within 0.1 mV, so the normal window reads the settled mean: the bench starts VOUT at VREF, and at 10 uA the proportional pair alone carries the load, so the register never moves. Under the earlier solver settings (20 ns steps, undamped rule) the normal window of this point read 1.2133 V and 79.8 mV, and a copy with the gates written out showed the register stepping to code 1 twice, for one clock at 8.1 us and for two at 13.7 us, and never again up to 32 us; each step came 1.2 to 1.4 ns after the clock source's edge, as a clocked step does. Whether such steps belong to the circuit or came from the same solver fault as the flips in doc/failures.rst was not settled; the model's long limit-cycle records are the place to look for them.

A power-up at 10 uA and 1.98 V (DR-1)
-------------------------------------

Run: ``signoff sim ... startup --corner tt,ss_hot,ss_cold,ff_cold --at iload=10u --at vdd=1.98``. VIN ramps from 0 V in 10 us, reset is released at 9 us, and the load is 10 uA. The overshoot is the peak of VOUT above 1.2 V; the settling time is counted from 9 us until VOUT stays within 1.2 V +- 60 mV.

=========== ============== ============ ===================
Corner      Overshoot      Peak VOUT    Settled after 9 us
=========== ============== ============ ===================
tt          539 mV         1.739 V      12.5 us
ss_hot      550 mV         1.750 V      14.5 us
ss_cold     606 mV         1.806 V      15.8 us
ff_cold     551 mV         1.751 V      11.2 us
=========== ============== ============ ===================

The design review estimated 1.72 to 1.86 V and 11 to 14 us. The peak stays below the 1.98 V rating of the load's 1.8 V devices. It is the price of a register that climbs one unit a clock from code 0; a soft start is the first mode to add once the specification is built.

Comparator at ss_cold (DR-3)
----------------------------

Runs: ``signoff sim ... comp_offset --corner ss_cold --samples 0`` and the same at tt (nominal devices). ss_cold is ss, 1.62 V, 0 C, resistors high. This bench does not use the loop's test fixture, so the solver change does not touch it.

=========================== ========= ==========
Figure                      ss_cold   tt
=========================== ========= ==========
output buffer current       0.66 uA   1.72 uA
core current (UP high)      6.86 uA   9.35 uA
delay, VOUT falling         90.5 ns   84.5 ns
delay, VOUT rising          68.0 ns   61.5 ns
hysteresis                  4.07 mV   4.30 mV
offset                      0.004 mV  0.003 mV
=========================== ========= ==========

The buffer still conducts at ss_cold on 1.62 V, and the delay rises by only 7 %, as the lvt devices were chosen to give. The falling delay at tt and ff_cold lies above the 60 ns that the plan took as the fast corner's allowance; the per-corner delay limits wait for the model (signoff/pending, comp_delay and comp_delay_limits).

Leaving test mode at typical (DR-8)
-----------------------------------

Run: ``signoff sim ... force_exit --corner tt``. The loop settles at 100 uA, FORCE_EN forces full code from 8 to 10 us, and the loop resumes.

================================================ ==========
Figure                                           tt
================================================ ==========
mean VOUT before test mode, 6 to 8 us             1.2017 V
peak VOUT with full code forced                   1.7057 V
lowest VOUT after the exit                        1.1150 V
mean VOUT, 15 to 20 us                            1.2017 V
highest CMP_OUT in test mode                      1.18 V
highest CMP_OUT from 50 ns after the exit         0.6 uV
================================================ ==========

After the exit VOUT fell from the forced peak, dipped 87 mV below its earlier mean, and was back at a mean of 1.2017 V within 5 us. The run does not print the register's code, nor the highest VOUT after the exit; the quick return fits a register that held its code. CMP_OUT reached 1.18 V at most while FORCE_EN was high, and stayed below 1 uV after the exit.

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

The smaller plates add perimeter, so the spread widens by 0.75 % high and 0.2 % low. A quiescent run at tt took 102.1 s of analysis with the units against 103.9 s with the plates, and read 10.131 uA with both.

Bias start-up on a slow supply (RV-4)
-------------------------------------

The bias_start bench runs dilas_core alone, with UP loaded by the controller's input cells, VREF through 10 kohm and VOUT held 10 mV above VREF through 1 kohm. VIN ramps from 0 V over 1 us or 100 us, and the tail current is read 5 us after VIN reaches its final value. The core has no device names once it is extracted, so four nfet_01v8 units like the tail copy it from the core's bias line, which the bench reaches by its inner name ``xcore.nbias``. On the schematic the copy reads within 0.15 % of the tail itself (the sum of the drain currents of xmt1 to xmt4), and moves it by at most 0.24 %. A misspelt inner name makes a new node, and the copy then reads a few pA, so the row fails. Run: ``make bias_start``, on the schematic.

======== ================== ================== ==================
Corner   tail, 1 us ramp    tail, 100 us ramp  buffer, 1 / 100 us
======== ================== ================== ==================
tt       3.049 uA           3.049 uA           1.590 / 1.590 uA
ss_hot   2.962 uA           2.963 uA           0.997 / 0.999 uA
ss_cold  2.483 uA           2.491 uA           0.630 / 0.641 uA
ff_cold  3.448 uA           3.448 uA           2.405 / 2.405 uA
======== ================== ================== ==================

The row bias_startup (at least 1 uA) is met at every corner. At ss_cold on the 100 us ramp the start-up node peaks at only 0.18 V, and the tail passes 1 uA when VIN reaches 1.42 V. With the start-up pull-down xms removed from a scratch copy of the netlist, both ramps still started the bias at every corner, within 0.1 %, because the beta multiplier leaves its zero state by itself while VIN rises. The ramp rows therefore cannot tell a working start-up branch from a broken one. The bench's held=1 case sets VIN at its final value from the start and puts the bias line at 0 V in the initial operating point, the zero-current state. From there the tail reaches 3.049 (tt), 2.962 (ss_hot), 2.487 (ss_cold) and 3.449 uA (ff_cold), and with xms removed it stays at 2.2 to 6.7 pA. That case is the project's own row bias_startup_held.

Crossings
---------

Run: ``make crossings``, which writes build/crossings/crossings.toml with scripts/record_configs.py (never into signoff/, since CI runs every configuration there) and runs comp_offset with nominal devices, forced_code, bias_start and quiescent at five crossings of the specification's ranges beyond the locked corners, and the loop at 10 and 100 uA at the two fast hot ones. 29 runs, 21 CPU-minutes, on the schematic.

===================================== ============= ============= ============= ============== ===============
Figure                                ss, 0 C,      ff, 85 C,     ff, 85 C,     ss, 0 C,       ff, 0 C,
                                      1.98 V        1.62 V        1.98 V        1.62 V, RC low 1.98 V, RC high
===================================== ============= ============= ============= ============== ===============
offset, nominal devices               0.003 mV      0.003 mV      0.003 mV      0.007 mV       0.003 mV
hysteresis                            4.22 mV       2.68 mV       4.09 mV       4.15 mV        2.76 mV
delay, falling / rising               87.3 / 64.0   82.5 / 58.1   79.8 / 56.2   77.7 / 57.9    93.2 / 66.7 ns
buffer current                        1.62 uA       2.23 uA       3.58 uA       0.74 uA        2.15 uA
forced-code steps that do not rise    0             0             0             0              0
smallest forced-code step             9.81 mV       8.59 mV       8.48 mV       9.98 mV        7.18 mV
full-code current into 1.2 V          576.0 uA      341.5 uA      718.7 uA      283.4 uA       835.9 uA
tail, 1 us / 100 us ramp              2.60 / 2.60   3.96 / 3.96   4.08 / 4.08   3.81 / 3.82    2.31 / 2.31 uA
tail from the held zero state         2.60 uA       3.96 uA       4.08 uA       3.82 uA        2.31 uA
input current, no load                8.89 uA       13.09 uA      15.13 uA      10.94 uA       8.81 uA
loop, 10 uA: mean, ripple                           1.2022 V,     1.2054 V,
                                                    14.9 mV       22.6 mV
loop, 100 uA: mean, ripple                          1.2000 V,     1.1991 V,
                                                    19.3 mV       30.9 mV
gate changes with no clock edge                     0             0
===================================== ============= ============= ============= ============== ===============

Every row that the crossings run holds is met. The no-load input current reaches 15.13 uA at ff, 85 C and 1.98 V, above the 15 uA that the specification sets at 1.8 V and the typical corner only (10.13 uA there, met). It comes from the core (13.6 uA against 9.2 uA at tt), whose beta multiplier runs hot with low resistors at ff. The hysteresis falls to 2.7 mV at two fast crossings, below the 3 to 6 mV of the plan, while the loop rows still hold at ff, 85 C, 1.62 V. The falling delay reaches 93 ns, as at the locked corners (comp_delay in signoff/pending).

Mismatch
--------

Runs: ``make mismatch``. Sample n runs with seed n (1 to 30 for the offset, 1 to 5 for the loop), with the kit's mismatch switched on and its process variation off, on top of the corner's process. Every kit device with a mismatch term draws its own: each MOSFET of the core and of the controller's cells, the bias resistors, the pass units and each MIM unit. All runs are on the schematic.

======== ======== ======== ======================= ========================== ===================
Corner   mean     sigma    mean - / + 3 sigma      lowest / highest sample    hysteresis range
======== ======== ======== ======================= ========================== ===================
ss_cold  0.34 mV  4.44 mV  -12.98 / +13.65 mV      -11.32 / +7.94 mV          0.14 to 11.58 mV
ff_cold  0.32 mV  4.08 mV  -11.92 / +12.56 mV      -10.64 / +7.34 mV          0.09 to 10.46 mV
======== ======== ======== ======================= ========================== ===================

The offset stays within the specification's +-20 mV at both corners, as at tt. The decision stage's own mismatch makes the hysteresis almost vanish in some samples. No row holds the hysteresis, and the loop rows do not depend on it.

The loop ran with mismatch at the vout_mean point of least margin, ff_cold, 10 uA and 1.98 V (1.2057 V nominal in CI's last whole run, 54 mV inside the limit), in a configuration under build/ with the vout_mean row at that point given five samples.

======== ========== ========
Sample   mean VOUT  ripple
======== ========== ========
1        1.2039 V   15.9 mV
2        1.2026 V   30.1 mV
3        1.2087 V   29.0 mV
4        1.2129 V   27.8 mV
5        1.1998 V   28.1 mV
======== ========== ========

Every sample keeps mean VOUT within 1.14 to 1.26 V, the highest 47 mV inside. The shifts from the nominal run (-6.2 to +6.8 mV) are of the size of the offset sigma at ff_cold. None of the five had a gate change without a clock edge. The nominal run of the same configuration had one (28 changes at 4.18 us, 14 gates for 2.6 ns) with the controller's cells as schematic, which the extracted cells removed (doc/failures.rst).
