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
