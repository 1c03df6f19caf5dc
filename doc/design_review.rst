Design review
=============

The plan was reviewed before design by reviewers who had no part in it, each working concrete cases through
it by hand. A second review of the plan added one more case. The table keeps each finding with its failing
case, its severity, the fix that the design carries, and the testbench and row that cover it. The figures
are the worst over the row's corners and loads in ``make signoff`` on a clean clone of commit 88a9ee7
(2026-12-20), with the core simulated as its extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - 1
     - The Miller capacitor fed into the first stage's mirror diode closes an inner loop that oscillates
       near 10 MHz at 10 uA, and a break at FB cannot see it.
     - serious
     - The second stage is inverting from X to VOUT, and Cc with its nulling resistor runs from VOUT
       straight to X. The loop is broken at the second-stage gate G2, which both loops pass.
     - stability at every corner and 10, 70 and 450 uA (phase_margin); load_step (ring_cycles)
     - phase margin 57.4 deg (tt, 10 uA), 54.8 deg in the worst of 30 mismatch samples; 0 ringing cycles after the step at every corner
   * - 2
     - With FB at 0 V at enable, the first stage could not turn the pass device on, so the output stayed
       at millivolts while READY still rose.
     - serious
     - Symmetric OTA first stage whose output swings close to both rails, and a PMOS common-source second
       stage.
     - system at every corner (wakeup_time, function)
     - wake-up 7.21 us (ss_cold); output error from READY on 0.045% (ff_hot)
   * - 3
     - Undershoot near 120 mV at a 20 uA minimum pass current, and a fixed bleed large enough to cure it
       would use up the quiescent budget.
     - serious
     - A bleed of about 28 uA that a replica of the pass device turns off above about 120 uA of load.
     - load_step (undershoot); system at 10 and 450 uA (quiescent)
     - undershoot 58.3 mV (ss_cold); quiescent 75.4 uA (tt, 450 uA) and 70.9 uA (tt, 10 uA)
   * - 4
     - Figures taken against a run's own end value pass a dead circuit: a bias stuck at picoamps reads a
       start-up time of 0, and an output stuck at 0 V a settling time of 0.
     - serious
     - bias_startup prints t_start_us only when the final current lies within half and twice the 2 uA
       design value. system prints its figures only when the final values of both wake-ups lie within
       1.164 to 1.236 V. noise, stability and psrr print theirs only when the operating point of VOUT
       lies in that window, load_step only when VOUT does before the step and at the end, power_down
       only after READY rose with VOUT in the window, and discharge only when VOUT was in the window
       before LDO_EN fell. Unit tests of ``benches/measure.py`` hold every guard with a dead output.
     - bias_startup (bias_startup, bias_startup_mismatch); system (wakeup_time, function). The planted
       start-up fault ``startup_gate_grounded`` wires the injector's gate to VSS and must fail
       bias_startup.
     - start-up 0.169 us at 1.43 uA (ss_cold), 2.01 uA at tt; the planted fault leaves 3.5 pA at tt and no start-up time
   * - 5
     - The wake-up is not slew-limited at first, and the wake-up after a power-down was never run, so a
       model built on the slew rate is 25% slow and a second wake-up can differ from the first.
     - serious
     - X and VG are held at VIN while LDO_EN is low, so every wake-up starts alike. The system bench runs
       two wake-ups and reports the worse. The model bench takes its rise and settling from an LDO_EN step
       of tildo_ldo with the bias on, as a ramp to 90% followed by an exponential.
     - system (wakeup_time, function); model bench (model_wakeup)
     - worse of two wake-ups 7.21 us (ss_cold); READY 11.14 us after EN in both; model 4.974 us against
       4.962 us on the transistors at tt (0.26%)
   * - 6
     - The model bench had no transistor wake-up to compare with, because benches share no results.
     - minor
     - The model bench runs its own transistor wake-up of tildo, from EN to READY.
     - model bench (model_wakeup). The planted fault ``divider_ratio`` moves the model's output level and
       must fail output_level.
     - 0.26% at tt; the fault gives 1.441 V
   * - 7
     - The power-down deck had no value for its sink at ff_hot, so ngspice would stop.
     - minor
     - The deck sets its own 10 uA sink.
     - power_down (power_down)
     - 0.39 uA (ff_hot)
   * - 8
     - With EN high while VIN ramps, the sequencer can wake in READY or an unused code, close its clock
       gate and hold the output at 0 V.
     - minor
     - EN must be low while VIN ramps. Every unused state code decodes to OFF. The reset test starts
       from unknown flops and an unknown clock-gate latch.
     - logic testbench and reset test (logic_bench, logic_reset); the planted fault ``settle_count_short``
       must fail logic_bench
     - 0 failures and 0 unknown outputs; 46 failures with the fault
   * - 9
     - The wake-up rows pass with a bypass that never closes, because the operating point charges C_f to
       0.6 V before EN rises and nothing discharges it in the 3 us off time.
     - serious
     - The system bench holds VREF at 0 V until EN first rises, then steps it to 0.6 V with a 20 ns edge
       behind the 10 kOhm source, so C_f starts empty and only the bypass can charge it in time. With the
       bypass held open, the filter testbench ``filter_stuck_open_tt`` gives VREF_F = 36 mV 10 us after the
       step, so a stuck bypass now fails the wake-up rows.
     - system at every corner (wakeup_time, function)
     - wake-up 7.21 us (ss_cold) with C_f starting empty
   * - 10
     - A whole sign-off run took 232 CPU-minutes, nearly all of it in the clocked testbenches, so CI would
       not finish within 120 minutes on a 2-core machine.
     - serious
     - The sequencer's cells carry junction areas and estimated wire loads, breakpoints mark the clock
       edges while the sequencer counts, and the clocked transients use KLU and device bypass
       (design notes, Sequencer).
     - CPU time of the whole CI run, and system at every corner (READY 11.14 us after EN)
     - 55 CPU-minutes for the whole CI run (29 minutes, two simulations at a time); each system run 10.7 to
       12.7 minutes and power_down 5.3; 29,100 accepted points a system run at tt against 48,625
   * - 11
     - At ss, 85 C and 1.62 V, a crossing outside the locked corners, the discharge switch had 4.8 kOhm on
       and left the output above 10 mV after the 3 us that EN is low between wake-ups.
     - minor
     - The switch was widened from 0.75 to 1.2 um (2.84 kOhm there).
     - discharge at every corner, -20 and 85 C (discharge_time); ``make corners``
     - 1.84 us (ss_cold at 85 C)
