Design review
=============

The plan was reviewed once before any design work. The reviewers worked concrete cases through the plan by hand arithmetic and discrete-time behavioural estimates, not transistor runs. The table keeps each finding with its severity, the fix taken into the design, and the run or test that covers it. A later review of the plan added the cases R2-1 and R2-2.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - A loop run that starts from 0 V at 10 uA and 1.98 V reads the power-up overshoot (peak 1.72 to 1.86 V, 11 to 14 us to decay on 229 pF) as the steady mean, 1.26 to 1.35 V against 1.26 V.
     - serious
     - The loop and load_step benches start with VOUT at VREF, ramp the load in over 4 us, and average only after VOUT has settled. The power-up overshoot is recorded beside the startup row.
     - loop at 10 uA and 1.98 V at every corner; one loop run of twice the length; a power-up run at 10 uA and 1.98 V (doc/records.rst)
   * - DR-2
     - With falling-edge sampling alone the code wanders over 4 to 5 units at ff_cold while the proportional pair can hold the load, giving 100 to 172 mV of ripple against 120 mV.
     - serious
     - The comparator is sampled on both clock edges, and the register moves only when the falling-edge sample and the previous rising-edge sample agree.
     - ripple and ripple_stretch rows at every corner; the logic bench case with alternating samples (not built yet)
   * - DR-3
     - A level shift or self-biased buffer with regular-VT PMOS needs 1.7 to 1.9 V at ss_cold and 1.62 V, so the comparator delay grows to hundreds of ns.
     - serious
     - Every PMOS of the comparator is pfet_01v8_lvt.
     - comp_offset at ss_cold, which prints the buffer current and delay (doc/records.rst); loop rows at ss_cold
   * - DR-4
     - Temperature inversion makes ss_cold the weak corner of the pass array, so full code at ss_cold may be only 190 to 225 uA.
     - serious
     - The pass units are pfet_01v8_lvt sized at the weaker of ss_hot and ss_cold, for at least 250 uA of full code at both.
     - full_code row; full-code current printed by forced_code at every corner; vout_mean at 200 uA, 1.62 V, ss_cold
   * - DR-5
     - An offset sigma of 5.5 mV fails the 30-sample row for about one seed set in four, because the sigma estimate has about 13 % error.
     - minor
     - The comparator is sized for a sigma of 4.5 mV or less, with large-area lvt loads and mirrors in strong inversion.
     - offset row
   * - DR-6
     - Sizing for 4.5 mV puts 0.2 to 0.45 pF on a mirror node, and the hysteresis needs a beta ratio of only 1.05 to 1.09, so regeneration is weak and the delay may grow.
     - minor
     - The comparator is sized for offset first, its delay is taken at the loop's ramp rates, and the currents are set from that within the input-current margin.
     - delay printed by comp_offset at every corner; ripple rows
   * - DR-7
     - The logic and core current lines were low (19 flops and the clock net draw about 2.9 uA, and the level shift had no line).
     - minor
     - The budget carries 3 uA for the controller and 0.5 uA for the level shift, 10.1 uA in all.
     - input_current row
   * - DR-8
     - Leaving test mode caused a full-scale bump, because the register ran open-loop and saturated while FORCE_EN was high.
     - minor
     - The register holds while FORCE_EN is high.
     - a transistor run of the exit at typical (doc/records.rst); a logic bench case (not built yet)
   * - DR-9
     - The CPU budget undercounted the controller's transistors and the longer runs.
     - minor
     - Planted faults sit on short rows (offset, monotonic), and the budget is revised from a timed loop run.
     - CI wall time and loop CPU time (doc/records.rst)
   * - DR-10
     - The supply and temperature extremes lie outside the kit's Liberty corners, and the cells are stronger hot than cold.
     - minor
     - Setup is timed at ss_100C_1v60 and ss_n40C_1v60, hold at ff_n40C_1v95 and ff_100C_1v95, with a 5 % derate for 1.95 to 1.98 V. The fast hot cases are run with the crossings.
     - logic_flow and the crossing runs (not built yet)
   * - R2-1
     - After a start-up overshoot, VOUT falls through VREF with the register at code 0; with 100 ns of comparator delay at ss_cold and 1.98 V the two-sample rule was estimated to lock into a 0-4-0 cycle of about 139 mV that the loop bench's gentle start never meets.
     - serious (estimate)
     - A row of the project's own, ripple_recovery, starts VOUT at 1.5 V with the register cleared and the load stepped in, at both supply ends and every corner. In CI's whole run (schematic) it reads 27.1 mV at ss_cold, 1.98 V and 100 uA, and at most 42.3 mV (ss_cold, 1.62 V, against 18.0 mV from the gentle start), so the 139 mV cycle was not found with this comparator (90.5 ns at ss_cold). An earlier CI run did show large cycles (388 mV at ff_cold, 1.62 V), but they came from flops that the solver flipped between clock edges (doc/failures.rst), not from the hold rule. The per-corner comparator delay limits, set from the largest delay at which this start still decays, wait for the model.
     - ripple_recovery (signoff/dilas.toml); comp_delay_limits in signoff/pending
   * - R2-2
     - No run puts the drawn comparator in the loop, so a layout that raises its delay past what the loop tolerates would pass both the offset row of the drawn core and the schematic loop rows.
     - serious
     - Not built yet: once dilas_core is drawn, every vout_mean run simulates the netlist extracted in the same CI run, fails where it is missing, and labels its figure as extracted.
     - core_in_loop in signoff/pending
