Design failures
===============

Each entry gives the symptom, its cause, the fix and the run that showed it. Runs named "block bench" were scratch decks around one block at the typical corner unless a corner is given, and are not kept in the project.

Controller
----------

Synthesis stopped at its own check
   Yosys's ``check -assert`` reported every output as used with no driver. The kit's cells were not read, so Yosys did not know their pin directions. The Liberty file is now read with ``read_liberty -lib`` first. Run: ``make``.

Tie cell refused by the netlist converter
   The converter failed on conb_1 because its LO pin was unconnected. Unused outputs now get their own ``nc_`` nets, and an unconnected input still fails. Run: ``make``.

Register shifted twice on one clock edge
   In a transistor run of the controller alone the code stepped 16 to 15 one clock early, then 15 to 13 and 7 to 5. The same sequence was correct in Icarus on the RTL and on the gate netlist. The kit's cell netlists carry no junction capacitance, so ngspice took one step of about 1.35 ns across a whole clock edge and the register caught its neighbour's new value. A 1 ns maximum step, a tighter truncation error (``trtol=1`` or ``chgtol=1e-16``), or breakpoints every 0.2 ns through each edge all gave the right sequence. The last was cheapest (91 s against 149 to 192 s for 10 us), so the test fixture carries five unconnected pulse sources that place those breakpoints. Corners of a repeated PWL clock did not serve. Run: controller block bench at tt; the loop bench at tt before the fix showed the code jump from 2 to 5 in one clock.

Comparator and bias
-------------------

Delay of 200 ns at typical
   The first cut had large latch devices at 1.5 uA, and the decision node spent long at high impedance. A smaller latch, a wider input pair and a 3 uA tail brought it to 85 ns. Run: comparator block bench at tt.

Hysteresis fell to 1.3 mV at ss_cold
   A mirror ratio of 2 raised the level-shift drop to 0.66 V and pushed the mirrors into triode. A unity mirror and a resized level-shift device fixed it. Run: comparator block bench at ss_cold.

Offset sigma of 5.4 mV
   With 0.42/1 latch devices the kit's mismatch model inflates the threshold spread of narrow short devices about 1.85 times. The latch length went to 1.5 um, for a sigma of 4.2 mV. Run: comp_offset at tt, 30 samples.

Delay resolved only to 10 ns
   The output edge fell inside one time step. The bench sets ``trtol=1``. Run: comp_offset at tt.

Hysteresis inflated and delay understated by about 25 ns
   Trip-point ramps of 5 mV/us lagged the comparator by about 0.75 mV. The trip ramps are now 0.5 mV/us within 15 mV of VREF. Run: comp_offset at tt.

Start-up residue of 0.25 uA at ff_cold
   An lvt pull-up in the start-up branch leaked. A stack of three regular-VT devices replaced it. Run: bias block bench at ff_cold.

Planted pair-width fault pushed trip points off the ramp
   With the fault the trip points fell near the end of a 50 mV ramp, so some samples would have voided the run. The ramps now reach 80 mV. Run: comp_offset on a patched copy at tt.

Pass array and forced-code bench
--------------------------------

Planted array fault not seen as a fall
   An array unit whose gate is tied off still moved VOUT by 1 to 3 uV between two codes (solver noise), so a test for a step of zero or less missed it at three corners. A step under 0.1 mV now counts as a fall. Run: forced_code on a patched copy at every corner.

Results lost between operating points
   Vectors made by ``let`` vanish after each ``op``, and ``<`` and ``>`` in ``let`` and ``if`` are read as redirections. Results are printed after each point, and comparisons use ``lt`` and ``gt``. Run: forced_code at tt.
