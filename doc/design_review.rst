Design review
=============

The plan was reviewed before design by reviewers who had no part in it, each working concrete cases through
it by hand. A second review of the plan added one more case. The table keeps each finding with its failing
case, its severity, the fix that the design carries, and the testbench and row that cover it. The figures
are the worst over the row's corners and loads in ``make signoff`` on a clean clone of commit 88a9ee7
(2026-12-20), with the core simulated as its extraction, except rows 15 and 21, whose figures come from
the CI run on a clean clone of commit ea5e762 with every drawn block extracted. A third round read the loop at
the oscillator's load (rows 25 to 35). Their figures come from the CI run on a clean clone of commit
1c3699c, except rows 32 and 35, which come from ``make characterise`` on the same commit. Row 36's figure
comes from ``signoff sim signoff/tildo.toml system --corner ss_cold --at iload=10u`` on commit d576b93.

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

Second round
------------

A second review read the specification, the limits and the changed plan for supply rejection, the
oscillator as a load and the rest of the macro, and it also records what the review of the earlier work
found by reading the netlists and running the testbenches. The figures below are the worst over the
row's corners and loads in ``signoff sim`` runs on commits 846bfcc and adcc633 (2026-12-20), with the core
simulated as its extraction and the filter, bias and discharge as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - 12
     - The new second stage could not meet the 80 uA quiescent target at 10 uA with a 24 uA tail.
     - serious
     - The tail is 20 uA, the bleed about 20 uA at 10 uA of load, and the pass device's gate ratio 1:25.
       A 10 uA tail came near the target (about 81.5 uA at 450 uA on an operating point) but raised the noise
       density at 1 MHz from 49 to 87 nV/rtHz (design notes, Noise of a 10 uA second stage), so the 80 uA
       target is missed and reported.
     - system at tt, 10 and 450 uA (quiescent)
     - 88.1 uA at 450 uA and 84.9 uA at 10 uA, against the 80 uA target and the 100 uA row
   * - 13
     - A tail filter that opens at LDO_EN can starve the pass device for the whole wake-up.
     - serious
     - The filter is shorted by an lvt switch while BYPASS is high and opens at RELEASE. The filter
       capacitor is 1 pF, so IBIAS settles within the BIAS state. bias_startup loads IBIAS with the core,
       whose tails and shorted filter hang on it.
     - system at every corner (wakeup_time, function); bias_startup
     - wake-up 7.44 us (ss_cold); output error from READY on 0.052% (ff_hot); bias start-up 0.122 us
       (ss_cold)
   * - 14
     - The phase-noise target of the pushing section was converted wrongly.
     - serious
     - The pushing testbench takes K from its own oscillator runs and 47 nV/rtHz is -124.5 dBc/Hz at
       18 MHz/V; every carrier figure comes from the testbench's own K.
     - pushing at every corner (carrier_noise)
     - -124.78 dBc/Hz (ss_cold, K 22.5 MHz/V, 36.3 nV/rtHz)
   * - 15
     - R_f's well or shield on VIN would couple the supply onto the filtered reference.
     - minor
     - R_f's legs lie over the p-substrate inside a VSS tap ring, with their body on VSS and no n-well or
       VIN metal near them. The extraction puts 0.118 fF from VIN on VREF_F, about -105 dB against
       20 pF.
     - psrr and line with the filter extracted
     - psrr 32.0 dB and line step 3.39 mV (ss_cold)
   * - 16
     - EN falling drives X to VIN, which kicks VOUT through Cc.
     - minor
     - VG is clamped by a 1/0.15 device, and X by a weaker 0.42/0.15 device through a diode, a diode drop
       below VIN.
     - system (wakeup_peak runs to the end of the run, through the EN fall)
     - peak 1.2005 V (ss_cold)
   * - 17
     - The itemised CI budget adds up to about 135 CPU-minutes.
     - minor
     - ``make test`` runs one simulation a core, leaving two cores spare, and at most six.
     - CI time in each closing note
     - given in the closing note of this work
   * - 18
     - Figures that a dead regulator also gives, such as the noise of a regulator with LDO_EN low.
     - serious
     - Every regulator testbench writes VOUT, and its figures are printed only when VOUT lies within
       1.164 to 1.236 V (power_down: READY rose and VOUT reached it before EN fell).
     - unit tests with a dead output for each figure
     - a copy of the noise testbench with LDO_EN tied low printed no figure
   * - 19
     - The load release overshoots the 1.26 V ceiling.
     - serious
     - A release catch sinks the output once FB sits about 8 mV above VREF_F.
     - load_step at every corner (load_release)
     - 1.2534 V (ss_cold)
   * - 20
     - The power path of the drawn core is signal wire.
     - serious
     - VIN, VOUT and VSS run as 1.6 um metal 2 straps, each joined to a 1.6 um metal 3 spine through 16
       via2 cuts, and the divider is tapped at the VOUT pin (design notes, Power straps).
     - tildo_core DRC and LVS; the design note
     - each strap rated 4.48 mA; at most 11.3 ohm from the pass array to the VIN pin
   * - 21
     - The sequencer that the transients simulate is not the routed one.
     - serious
     - The clocked testbenches simulate the transistor netlist that ``make seq`` writes from the flow's
       final netlist, with the flow's wire loads, and the flow testbench fails unless its routed netlist
       equals that one. The macro's LVS matches the routed layout against the same netlist.
     - system and power_down at every corner, ready_time and ready_time_early; flow; the macro's LVS
     - READY 11.139 to 11.140 us after EN in both wake-ups at every corner; macro LVS match of 1,088 devices
   * - 22
     - No row held READY's time.
     - minor
     - The own rows ready_time and ready_time_early hold both wake-ups to 11.0 to 11.3 us.
     - system at every corner
     - 11.139 to 11.140 us
   * - 23
     - The first stage's pair was close to triode at ff_hot, and the discharge testbench lacked the
       macro's load on VOUT.
     - minor
     - The first-stage mirrors are nfet_01v8_lvt (design notes, Input pair out of saturation at ff_hot).
       The discharge testbench runs on tildo_ldo, and the switch is 1.6/0.5.
     - an operating-point table at each corner; discharge_time
     - pair 133 mV above saturation (ff_hot); discharge 2.24 us (ss_cold, 85 C)
   * - 24
     - The model and the transistors measured wake-up time differently.
     - minor
     - One settle function and one final-value rule (the mean of VOUT over the 1 us after READY) serve the
       system bench, the model bench's transistor run and the model's packet.
     - model bench (model_wakeup)
     - 1.50% (model 5.50 us, transistors 5.42 us)
   * - 25
     - The quiescent budget counted the tracked tail once, although the first stage draws about 2.25
       times its tail from VIN.
     - serious
     - A fixed tail of 3 uA and tracking at 1:53 of the pass current, with the gate ratio raised to
       1:28.6 to pay for it. The aims are at most 88 uA at 450 uA and 70 uA at 10 uA.
     - system at tt, 10 and 450 uA (quiescent)
     - 66.7 uA at 10 uA and 87.2 uA at 450 uA (tt)
   * - 26
     - C_ff's noise saving at 1 MHz was taken at the in-band noise gain.
     - serious
     - Noise is budgeted source by source from a .noise breakdown by device at each corner (design notes,
       Loop margins at the oscillator's load). The drive diode leads at 1 MHz, and the second-stage tail
       stays at 20 uA.
     - pushing at every corner (carrier_noise); noise_breakdown
     - -126.19 dBc/Hz (ss_cold); the drive diode 14.3 to 16.4 nV/rtHz of 29.7 to 37.3 at 1 MHz
   * - 27
     - C_ff and a larger fixed tail would lower the light-load margin instead of raising it.
     - serious
     - The fixed tail is 3 uA (gm1 at 10 uA about 0.35 of the first design's), raised by 27 uA only for the
       first few us of SETTLE. The drive node's wiring was shortened in the drawing.
     - stability at every corner (phase_margin, phase_margin_mismatch)
     - 52.0 deg (ff_hot, 10 uA)
   * - 28
     - C_ff adds a settling tail to the wake-up.
     - minor
     - C_ff is 10 pF (0.6 us with the divider's top half), and the boost of the first few us of SETTLE
       shortens the slew.
     - system at every corner (wakeup_time)
     - 6.04 us (ss_cold)
   * - 29
     - C_ff and a larger tail raise the release catch's loop gain, which could ring.
     - minor
     - The own rows step_ringing and release_ringing hold the ring cycles after the load's rise and fall at
       0.
     - load_step at every corner
     - 0 ring cycles after the rise and the fall at every corner; load release 1.2464 V (tt)
   * - 30
     - Two divider noise figures were slightly off.
     - minor
     - corrected in the plan
     - none needed
     - 
   * - 31
     - The light-load margin failed in mismatch at the worst corner, and the mismatch row ran only at tt.
     - serious
     - phase_margin_mismatch runs its 30 samples at ss_cold, tt and ff_hot, with the levers of row 27.
     - stability, 30 samples at every corner
     - 48.1 deg (ff_hot, sample 17), 90 samples from 48.1 to 64.4 deg
   * - 32
     - The 100 ns load edge was nowhere in the datasheet.
     - minor
     - The datasheet gives load_step at t_edge = 100 ns at the three corners as a characterisation figure.
     - ``make characterise``
     - 153.4 / 150.3 / 158.4 mV down and 132.4 / 129.5 / 135.0 mV up (tt / ss_cold / ff_hot), no ringing
   * - 33
     - The drawn core lost about 3.2 dB of supply rejection against its schematic.
     - minor
     - The path was quiet_bias's wiring to VSS. The filter legs end beside the tail, an n-well on VIN runs
       under its channels, and its capacitor sits at the top of its row (design notes, Supply rejection
       lost in the extraction).
     - psrr and line on the extracted core
     - extraction's loss at 100 kHz 0.97, 0.76 and 0.57 dB (ss_cold, tt, ff_hot; design notes); psrr 39.5 dB (ss_cold)
   * - 34
     - The bias current follows VIN.
     - minor
     - An ideal bias current in its place gained only 0.1 to 0.2 dB at ss_cold, so tildo_bias keeps its
       output device (Supply rejection attempts, Loop levers at the oscillator's load, change 5).
     - psrr, line and pushing (carrier_line)
     - psrr 39.5 dB, carrier_line 34.6 kHz (ss_cold)
   * - 35
     - The power-down figure is taken while X's clamp still charges the Miller capacitor.
     - minor
     - power_down runs to 90 us and also prints the settled current and the time to settle within 10% of
       it, and the datasheet gives both with the clock running and stopped. A park of X at VIN that settled
       the current faster was dropped, because it slowed the discharge (design notes, Power-down current
       falling as 1/t).
     - power_down at every corner
     - power_down 0.73 uA (ff_hot, row); settled 0.397 uA after 21.6 us at ff_hot with the clock running, 0.137 uA after 34.9 us with it stopped; at tt and ss_cold with the clock running not settled within 90 us
   * - 36
     - Documents kept stale figures and model defaults; the release step fails at light load.
     - minor
     - Figures and defaults renewed from the runs; the 10 uA miss listed as pending.
     - system (ss_cold, 10 uA), model (tt)
     - 4.15 mV at 10 uA
