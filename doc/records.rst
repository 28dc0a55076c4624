Records
=======

Runs kept beside the results because the design review asks for them. Every figure here comes from the schematic: the blocks as hand-written transistors and the controller as the kit's standard-cell transistors, in ngspice. No layout exists yet. A run named ``signoff sim ... BENCH --corner C`` is ``signoff sim signoff/dilas.toml BENCH --corner C`` from the project's root, of 2026-12-25, with the options given.

CPU time of one loop run (DR-9)
-------------------------------

Run: ``signoff sim ... loop --corner tt``, eight points at once on the 8 cores of the machine, so each shared its core with the others. ngspice reports 327 s of analysis for the 16 us run at 100 uA and 1.8 V, and 258 to 327 s for the other points. A loop run therefore costs about 4.5 to 5.5 CPU-minutes, above the 2 minutes at which runs are to be shortened. The runs already save VOUT alone and start settled, with VOUT at VREF. A larger maximum time step was tried and failed (doc/failures.rst, "Maximum time step of 100 ns"), so the runs stay as they are.

Revised budget: one configuration holds 33 loop runs (9 points at tt, 8 at each other corner, where the ripple rows share the vout_mean runs and ripple_recovery adds 2), 4 startup runs of 30 us, 4 load_step runs of 18 us, one quiescent run, 60 comparator runs (30 samples and the planted fault's 30, each about 9 s) and 8 forced_code runs (about 25 s each). That is about 154 CPU-minutes of loop runs and about 230 CPU-minutes in all, or 29 minutes on 8 cores with perfect packing, against the 30 minutes that CI aims at. The model, the drawn core in the loop and the logic flow will add to it, so the next step is a cheaper loop run (a shorter window once the model shows how many limit cycles it needs) or fewer loop points per corner.

CI's wall time
--------------

CI_WALL_TIME

A loop run of twice the normal length (DR-1)
--------------------------------------------

Run: the loop deck at tt, 10 uA and 1.98 V with ``t_to`` set to 32 us and VOUT, the comparator output, two array gates and the proportional gates written out, run by ngspice with the start-up file that signoff writes (the deck of ``signoff sim ... loop --corner tt``, copied and edited outside the project).

Mean and peak-to-peak VOUT in 2 us blocks (unit 0 is the first array unit, "on" the fraction of the block with its gate low; the proportional pair switches together):

=========== ========= ========= ============ ===============
Block       Mean      Peak to   Unit 0 on    Proportional
                      peak                   pair on
=========== ========= ========= ============ ===============
0 to 2 us   1.2040 V  21.3 mV   0            0.06
2 to 4 us   1.2062 V  22.8 mV   0            0.09
4 to 6 us   1.2052 V  22.1 mV   0            0.10
6 to 8 us   1.2051 V  22.5 mV   0            0.10
8 to 10 us  1.2150 V  48.4 mV   0.10         0.08
10 to 12 us 1.2045 V  20.8 mV   0            0.11
12 to 14 us 1.2092 V  65.2 mV   0.15         0.11
14 to 16 us 1.2330 V  79.8 mV   0.05         0.03
16 to 32 us 1.2050 to 1.2054 V in each block, 21.8 to 22.7 mV, unit 0 off, pair on 0.11 to 0.12
=========== ========= ========= ============ ===============

The normal window, 6 to 16 us, reads a mean of 1.2133 V and 79.8 mV peak to peak, the same as the signoff run at this point; the window of the same length at the end of the doubled run, 22 to 32 us, reads 1.2051 V and 22.7 mV. The difference is not a start-up transient: the loop sits at 1.205 V with 22 mV of ripple from the first microsecond, because the bench starts VOUT at VREF. At 10 uA the proportional pair alone carries the load, and now and then both clock-edge samples fall in the low part of its cycle, and the register, as the two-sample rule allows, steps to code 1 (unit 0 on, unit 1 never) for one or two clocks; VOUT rises by up to 60 mV before it steps back. Unit 0 was on for 0.6 us in all between 8 and 16 us, inside the normal window, and never in the last 16 us. They lift a 10 us mean by up to 8 mV and stay well inside the vout_mean window of +-60 mV; the ripple row is taken at 100 uA. How often they occur is a question for the model's long limit-cycle records.

A power-up at 10 uA and 1.98 V (DR-1)
-------------------------------------

Run: ``signoff sim ... startup --corner C --at iload=10u --at vdd=1.98``. VIN ramps from 0 V in 10 us, reset is released at 9 us, and the load is 10 uA. The overshoot is the peak of VOUT above 1.2 V; the settling time is counted from 9 us until VOUT stays within 1.2 V +- 60 mV.

=========== ============== ============ ===================
Corner      Overshoot      Peak VOUT    Settled after 9 us
=========== ============== ============ ===================
tt          539 mV         1.739 V      12.5 us
ss_hot      550 mV         1.750 V      14.5 us
ss_cold     606 mV         1.806 V      15.8 us
ff_cold     551 mV         1.751 V      11.2 us
=========== ============== ============ ===================

The tt row is one run; the other three are one run with ``--corner ss_hot,ss_cold,ff_cold``. The design review estimated 1.72 to 1.86 V and 11 to 14 us.

The overshoot stays below the 1.98 V rating of the load's 1.8 V devices. It is the price of a register that climbs one unit a clock from code 0; a soft start is the first mode to add once the specification is built.

Comparator at ss_cold (DR-3)
----------------------------

Run: ``signoff sim ... comp_offset --corner ss_cold --samples 0`` (nominal devices). ss_cold is ss, 1.62 V, 0 C, resistors high.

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

The tt column is from ``signoff sim ... comp_offset --corner tt --samples 0``. The buffer still conducts at ss_cold on 1.62 V, and the delay rises by only 7 %, as the lvt devices were chosen to give. The falling delay at tt and ff_cold lies above the 60 ns that the plan took as the fast corner's allowance; the loop rows at those corners are met regardless, and the per-corner delay limits wait for the model (signoff/pending, comp_delay and comp_delay_limits).

Leaving test mode at typical (DR-8)
-----------------------------------

Run: ``signoff sim ... force_exit --corner tt``. The loop settles at 100 uA, FORCE_EN forces full code from 8 to 10 us, and the loop resumes.

================================================ ==========
Figure                                           tt
================================================ ==========
mean VOUT before test mode, 6 to 8 us             1.2006 V
peak VOUT with full code forced                   1.7057 V
lowest VOUT after the exit                        1.1153 V
mean VOUT, 15 to 20 us                            1.2016 V
highest CMP_OUT in test mode                      1.16 V
highest CMP_OUT from 50 ns after the exit        0.5 uV
================================================ ==========

After the exit VOUT fell from the forced peak, dipped 85 mV below its earlier mean, and was back at a mean of 1.2016 V within 5 us. The run does not print the register's code, nor the highest VOUT after the exit; the quick return fits a register that held its code. CMP_OUT reached 1.16 V at most while FORCE_EN was high, and stayed below 1 uV after the exit.
