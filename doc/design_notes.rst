Design notes
============

Each entry is a failure met during design, with its cause and the fix that was kept. Figures are from the
block testbenches in ``benches/blocks`` at tt (1.8 V, 27 C) unless a corner or another run is named.

Error amplifier and pass device
-------------------------------

Phase margin at light load
   With a pass-to-diode ratio N of 40 and a 1:1 second-stage sink, the margin was 45 to 48 deg at 10 uA.
   The VG pole sat only about three times above the Miller-loop crossover, and that ratio (N C_G / C_L)
   does not move with current. N was lowered to 20 with a 4:1 sink, which gives 61 deg. The second stage
   now takes about 31 uA at full load instead of 23 uA.

Bleed adding its own pole pair
   A bleed set current only 1.5 times the light-load replica current made the bleed path add as much
   transconductance as the pass device, through two slow nodes, and the margin fell to 45 deg. The set
   current was raised to about three times the replica current and the bleed mirror was given a short
   channel, so the bleed adds about 30% instead. An RC filter on the bleed gate was tried as well and
   dropped, because it left a 10 us settling tail and an 86 mV overshoot when the load fell.

Slow wake-up and deep undershoot
   With 4/12 NMOS mirrors in the first stage, wake-up took 7.3 us and undershoot was 63 mV. Their gate sat
   near 1 V, so the FB-side input device ran out of drain headroom while FB was low and the slew current
   halved. The mirrors were made 12/12, which gives 3.6 us and 49 mV.

Output noise
   The first cut gave 88.6 uVrms, mostly flicker noise of the 4/4 OTA mirrors and of the 1/1 second-stage
   diode. The mirrors were made 12/12 and the second-stage mirror L = 2, which gives 68 uVrms.

Nulling resistor
   A 10 kOhm nulling resistor cost margin at 450 uA (49 to 57 deg), because the OTA's mirror poles near
   10 MHz add lag there. It was lowered to 2.6 kOhm.

Loop gain above 100 MHz
   The ratio -V(X)/V(G2) climbs back towards 0 dB near 1 GHz. The G2 gate capacitance then loads X through
   the injection source, so the ratio is no longer the loop gain. The stability testbench stops at 100 MHz.

Reference filter and discharge
------------------------------

Bypass too slow at ss_cold
   Minimum-size transmission-gate devices (0.42/0.15) took 4.39 us to charge C_f to 0.1% at ss_cold,
   where the NMOS has little overdrive at 0.6 V and the PMOS is off. Both were doubled to 0.84/0.15, which
   gives 2.31 us. The release step at tt grew from 12 to 27 uV at VREF_F, still far below the limit.

No low-threshold transmission gate
   pfet_01v8_lvt has no model bin at L = 0.15 um (ngspice stops with "could not find a valid modelname"),
   so the gate uses regular devices.

Resistor density
   The kit gives 0.74 MOhm per 100 um of res_xhigh_po at w = 0.35 um, half the planning figure, so R_f
   takes 1080 um of resistor in eight legs.

Filter resistor noiseless in .noise
   The body of the kit's res_xhigh_po is a voltage-dependent behavioural resistor, which ngspice's .noise
   treats as noiseless. The spot noise below the filter corner was 14 nV/rtHz against 363 nV/rtHz for
   4kT R_f. The noise testbench therefore adds R_f's thermal noise from its conductance, taken on a spare
   filter at the same corner, and from its current-to-output gain in an AC run (7.1 uVrms at VOUT at tt).

False DC error from gmin
   ngspice's default gmin of 1e-12 S on the gate's junctions, across 8 MOhm, gave a 4.8 uV error that the
   circuit does not have. The filter leakage testbenches use gmin = 1e-15 S.

Slow discharge when hot at low supply
   At ss, 85 C and 1.62 V (``make corners``) the 0.75/0.5 discharge switch had 4.8 kOhm on and took 3.11 us
   to bring the output below 10 mV, longer than the 3 us that EN is low in the system testbench. Its gate
   sees only VIN, and heat lowers its mobility, while the locked corners pair the low supply with cold
   (3.15 kOhm). The switch was widened to 1.2/0.5, which gives 2.84 kOhm and 1.84 us there. The case is
   kept as the row discharge_time at -20 and 85 C.

Bias
----

Resistor too short
   Four 38 um pieces gave 2.40 uA at tt. They were lengthened to 46 um for 2.01 uA.

Start-up sense device too small
   A 2 um sense device could not sink the start-up pull-up, so the kick node stuck at 1.23 V, the injector
   stayed on and the output rose to 2.58 uA at tt and 4.1 uA at ff_hot. The sense device is a full unit
   again.

Start-up pull-up switched by its gates
   At enable, the channel charge of the L = 20 pull-up devices pulled the kick node to -0.35 V and delayed
   start-up to 0.48 us at ss_cold. Their gates are now tied to VSS and a short device switches them, so
   the stored charge fires the injector at once (0.17 us at ss_cold).

Start-up device removed
   With the injector removed, the bias stays at 3.5 pA and the start-up testbench prints only the current,
   not a start-up time, as it must.

Sequencer
---------

Counter losing carries in ngspice
   The first transistor-level runs of the sequencer (scratch transients, not kept) released the bypass after
   3.5 us of SETTLE instead of 9 us, because bit 3 of the cycle counter never fell. The gate-level netlist
   counted correctly in Icarus, and so did the SPICE netlist read back into Verilog, so the netlist was
   right. ngspice stepped over the clock edges. In one case a whole gated-clock edge fell inside a single
   0.7 ns step, the flops passed data through master and slave together, and bit 0 toggled on both edges.
   The first cure gave every node 1 fF to ground (cshunt) and set trtol = 1. That held the sequence at every
   corner, but only by forcing short steps everywhere.

Clocked testbenches too slow for CI
   With that cure a whole sign-off run took 232 CPU-minutes, and each system run 35 CPU-minutes at tt and
   450 uA (48,625 accepted and 16,369 rejected points, about 60 a clock cycle). About 4,260 equations are
   solved at each point, because every BSIM4 device adds three body nodes, and loading the devices took
   73% of the run. The kept cure has three parts.

   * ``scripts/seq_spice.py`` writes its own copy of each kit cell that the sequencer uses, nested in
     tildo_seq under the name ``tildo_seq__CELL``. Every transistor gets junction areas and perimeters
     from its width, as in the analog cells. Inner cell nets get 0.45 fF a gate and 0.05 fF a drain or
     source, fitted once to scratch Magic extractions of the kit's layouts of these 25 cells (98 nets,
     0.2 fF rms, not kept). Nets between cells get the Liberty's default wire load. The copies are nested
     and renamed, because signoff supplies the plain kit cells under the kit's names.
   * The testbenches put zero-volt pulse sources in series with the buffered clock, whose corners place
     a breakpoint at the middle of every clock edge from EN to 0.75 us past READY. Short steps are then
     taken only while the sequencer counts.
   * The transient uses KLU and device bypass, with a 1 us step limit, and cshunt and trtol are gone.

   The system run at tt and 450 uA then took 545 CPU-seconds (29,101 accepted and 2,508 rejected points),
   ss_cold 571 s, ff_hot 617 s and power_down at ff_hot 242 s against 903 s, all with other simulations
   on the machine. READY rose 11.139 us and BYPASS fell 10.139 us after EN in both wake-ups at every
   corner.

   Note that device bypass leaves about 0.6 mV peak to peak of numerical wander on VOUT. The release
   step at tt reads 0.105 mV with it and 0.039 mV without, and the output error from READY on 0.033%
   against 0.004%. Both are far inside their limits, but the release step is only good to a few tenths of
   a millivolt. Without bypass the system runs took 951 to 977 CPU-seconds each, which would put the whole
   sign-off run over 60 CPU-minutes.

   These cures were measured and dropped, on scratch runs (a 4 us run where a whole one was too slow):

   * Junctions and wire loads with default tolerances: points fell from 4,187 and 1,558 rejected to 2,113
     and 136, and CPU time from 289 to 115 s, but READY rose 6.6 us after EN and never in the second
     wake-up.
   * KLU alone cut 115 to 83 s and bypass then to 56 s, but neither stopped the lost edges.
   * No step limit, or a 20 ns limit: 14% fewer points and a wrong sequence.
   * Gear integration: 10% more points, and READY 0.26 us after EN.
   * chgtol = 1e-16: the counter still skipped carries.
   * trtol = 1 with junctions and no cshunt: right at tt, at 2.2 times the cost.
   * Magic-extracted cells in place of the estimates: right at tt and ss_cold, wrong at ff_hot.
   * Marks on every cycle of the run: right at every corner, with 37,000 to 41,000 points (550 to 640 s).
   * A smooth (tanh) clock: ngspice stepped over whole clock cycles.
   * Marks on the falling edge only: at ff_hot the sequence never started.
   * itl4 = 40: no change in step counts.
   * A smooth (tanh) clock with one breakpoint at the middle of every clock edge for the whole run, so
     that the edges of the clock source itself set no breakpoints: no faster after 8.5 CPU-minutes at
     any corner, and power_down read -2.3 uA, so it was dropped unfinished.

   Note that CPU time on these machines varies with their load. The same system run at ff_hot, with the
   same 31,015 points, took 10.3 CPU-minutes in one run and 14.3 in another with almost nothing else
   running.

A shorter packet in the system testbench
   To make room in the 60 CPU-minute budget for the model bench and the flow, the first packet of the
   system testbench was cut from 20 us after release to 8 us (EN falling at 20 us). The run at tt and
   450 uA took 6.2 CPU-minutes instead of 7.7, but the release step is defined over 20 us after release,
   so the cut was undone. Only the tail after the second READY was shortened, from 5.4 to 1.9 us, which
   leaves 3,500 fewer points in each run.

Removal slack of the routed sequencer
   With the flow's hold margin at 0.1 ns, the routed sequencer's derated removal slack at the fast corner
   came out at 0.097 ns, just above zero. HOLD_SLACK_MARGIN is now 0.2 ns, which leaves at least 0.2 ns at
   both corners.

Constructs Icarus cannot read
   ``inside`` and a ternary between enum values stopped Icarus, which the logic testbench needs. The
   sequencer uses plain comparisons and ``if`` statements instead.

Second stage and supply rejection
---------------------------------

Figures in this section are from ``signoff sim`` runs of the named testbenches during design, on the
schematic unless the extracted core is named.

Supply rejection of the first second stage
   The first second stage was a pfet_01v8 common source with its source on VIN and its gate on X. The
   Miller capacitor holds X to the quiet VOUT above a few kHz, so the ripple appeared whole as its
   source-gate voltage and the rejection was 10 to 13 dB at 100 kHz. The stage is now a pfet_01v8_lvt pair
   that compares G2 with VREF_F on a tail whose gate is filtered from IBIAS (Supply rejection attempts).

Noise of a 10 uA second stage
   With the 10 uA tail that the quiescent budget allowed, the output noise density at 1 MHz was 87 nV/rtHz
   at tt against 49 nV/rtHz on the first design. The inner Miller loop refers the drive diode's noise
   current to the output through the pair's transconductance, which is at most a quarter of the tail
   current over n Ut, and at 10 uA that is about half of what the old drive device had. The tail was
   raised to 20 uA, the pair to 64/1 and the drive diode and sink made nfet_01v8_lvt, which gives 41 nV/rtHz
   at tt and 36 nV/rtHz at ss_cold on the extracted core. Larger drive diodes (2/4 and 8/4) also lowered it,
   but cost 10 deg of phase margin at 10 uA, so they were dropped.

Input pair out of saturation at ff_hot
   With regular nfet_01v8 mirrors the first-stage pair had 41 mV above its saturation voltage at ff_hot
   and 450 uA, and the second-stage pair only 11 mV. The mirror diodes and the drive diode and sink are now
   nfet_01v8_lvt of the same sizes, which gives 133 and 191 mV there. Wider diodes of the same area were
   not tried. The operating point of each corner is in the table below (schematic, 450 uA, VIN at the
   corner's supply). A margin is the source-drain voltage less the saturation voltage.

   .. list-table::
      :header-rows: 1

      * - Corner
        - X (V)
        - VG (V)
        - Drive (V)
        - First-stage pair margin (mV)
        - First-stage tail margin (mV)
        - Second-stage G2 side margin (mV)
        - Second-stage tail margin (mV)
      * - tt
        - 0.669
        - 0.765
        - 0.738
        - 342
        - 555
        - 313
        - 489
      * - ss_cold
        - 0.631
        - 0.479
        - 0.774
        - 520
        - 273
        - 424
        - 226
      * - ff_hot
        - 0.714
        - 1.073
        - 0.701
        - 133
        - 828
        - 191
        - 742

Load release above the wake-up ceiling
   A 450 to 10 uA release in 1 us took the output to 1.276 V at ss_cold on the first design. The loop lags
   a ramp by about r Cc n Ut / (I_pass gm1 beta), which is largest at the end of the ramp where the pass
   current is smallest, and a smaller Cc or a larger bleed both cost phase margin at 10 uA. A Miller
   capacitor of 10 pF brought ss_cold to 1.264 V with 48.9 deg at ff_hot, and raised the noise at 1 MHz to
   60 nV/rtHz. The kept fix is a release catch: a copy of the OTA's output that runs 1.25 to 1 against a copy
   of the reference side feeds a diode only once FB sits about 8 mV above VREF_F, and a 100-unit mirror of
   that diode sinks the output. With it the Miller capacitor went back up to 20 pF for the noise.

Release catch ringing
   The first catch drove its sink from a bare node between the two copies, which integrates their
   difference. At ss_cold it rang for three cycles and the release peaked at 1.275 V, worse than without
   it. A diode on the node makes the catch proportional, and the ringing is gone.

Step boost oscillating at wake-up
   The mirror image of the catch, which fed the drive node once FB sat 12 mV below VREF_F, lowered the
   undershoot at ss_cold only from 72 to 67 mV. In the BIAS state FB is at 0 V, so the boost pulled VG
   down against its hold device, and after LDO_EN rose the output oscillated between 1.09 and 1.29 V. It
   was removed.

Weak X clamp slowing the discharge
   With the X clamp cut to 0.42/1 so that VG clamps first, X rose through the Miller capacitor while the
   switch discharged VOUT, and VOUT was still at 18 mV 2 us after LDO_EN fell at ff_hot. The X clamp is
   now 0.42/0.15, weaker than the 1/0.15 VG clamp. The output then reaches 10 mV 1.2 to 1.8 us after
   LDO_EN falls and does not rise above its regulated value.

Tail filter coupled to VSS in the extraction
   On the extracted core the rejection at ss_cold was 29.1 dB against 35.5 dB on the schematic. The
   quiet_bias net had about 80 fF to VSS, the replica, the catch and FB against 0.5 pF to VIN, so its tail
   saw several percent of the ripple. Removing those capacitors from the extracted netlist gave 35.5 dB.
   quiet_bias now runs between the VIN and IBIAS tracks, and the tail and its switch sit in the filter's
   n-well. With a 4 pF filter capacitor that gave 34.5 dB at ss_cold, but the capacitor had to come back
   to 1 pF for the wake-up (IBIAS slewing with a large filter capacitor, below).

Source degeneration of the tail
   A 5 kOhm res_high_po under the second-stage tail lowered its current, because the IBIAS diode is not
   degenerated, and the rejection at ss_cold fell from 35.5 to 33.0 dB on the schematic. It was dropped.

Phase margin at 10 uA
   The light-load margin is set by the VG pole, the first-stage mirror poles and the drive node against a
   crossover near 1.5 MHz. A pass-to-gate ratio of 25 instead of 20 saves 5 uA at full load and costs
   about 2 deg. A wider pass device (480 um), a 14 uA first stage and 8/8 mirrors each lowered the margin at
   ff_hot and 10 uA to between 44.5 and 45.6 deg on the extracted core, so none was kept.

Tail filter switch too weak at ss_cold
   The first switch across the tail filter was a 0.42/0.5 pfet_01v8 with its body on VIN. At ss_cold it
   must pass about 0.86 V, where the body effect leaves it nearly off, so with a 4 pF filter capacitor the
   tail gate was still 0.18 V above IBIAS 7 us after the bias was enabled. The second stage had no tail
   current, and the output of the system testbench reached only 0.07 V in the first wake-up. The switch is
   a 2/0.35 pfet_01v8_lvt, and the tail gate now follows IBIAS within 5 mV by the time LDO_EN rises.

IBIAS slewing with a large filter capacitor
   With the lvt switch, the filter capacitor still hangs on IBIAS while BYPASS is high, and the bias moves
   it from its power-down level at 1.4 to 2.8 uA. In a transient of the system testbench at ss_cold on the
   extracted core the output was at 0.70 V 7 us after EN with 4 pF, at 1.00 V with 2 pF and at 1.10 V with
   1 pF. The capacitor is 1 pF. The wiring onto quiet_bias then matters more, and the supply rejection at
   ss_cold is 32.3 dB on the extracted core against 34.5 dB with 4 pF.

Power-down current of the filtered tail
   The power_down testbench read 2.25 uA at ff_hot against the 2 uA limit. While the bias is off, IBIAS
   rose only as fast as the leakage of the bias block's output sink let it, so the amplifier's IBIAS diode
   ran at that leakage and the tails copied it sixteen times, and with the filter capacitor on the node it
   relaxed for several microseconds. A 0.42/0.5 pfet in the bias block lifts IBIAS to VIN while BIAS_EN is
   low, which gives 0.41 uA.

Operating point of the tail filter chain
   The model bench's own wake-up run stopped on an ngspice error, a res_xhigh_po body evaluated at
   1e267 V, while its operating point converged with the bias off. The run itself finished. A nodeset on
   IBIAS or rshunt = 1e12 each removed the error, and the clocked testbenches (system, power_down and the
   model's wake-up) now set rshunt = 1e12, which puts 1 TOhm from every node to ground.

Slow wake-up at ss_cold
   With the 20 pF Miller capacitor, X slews from VIN to its working level near 0.65 V at the first stage's
   tail current over Cc, and at ss_cold the output settled 8.4 us after EN and was still 1.6 mV low when
   the bypass opened (release_step read 1.65 mV). Two cures were dropped. A 40/2 input pair with 10 pF,
   which keeps the crossover with less transconductance per current, settled 2.8 us after LDO_EN but
   raised the noise density at 1 MHz to 51 nV/rtHz at ss_cold. A second 12 uA tail switched in while BYPASS
   is high settled the output within 4.9 us of EN at ss_cold, but the first stage's offset moved when it
   switched off at release, and the release step read 1.9 to 3.0 mV. The kept cure holds X a pfet diode
   drop below VIN while LDO_EN is low instead of at VIN, close to where the second-stage pair turns on, so
   the slew is shorter and the quiet loop is the same. The output then settles 7.44 us after EN at ss_cold
   on the extracted core, and the release step is 0.24 mV there.

Model wake-up with a slow IBIAS
   With IBIAS lifted to VIN in power-down and X held a diode drop below VIN, the model's wake-up was
   16.7% shorter than the transistors' at tt (4.52 against 5.43 us). The model took its rise from an
   LDO_EN step with the bias enabled 2 us earlier, while in the macro IBIAS has only the 1 us BIAS state to
   fall from VIN, and the hold level of X follows the first stage's current. The rise run now enables the
   bias 1 us before LDO_EN, as the sequencer does, and the model is 1.5% longer than the transistors
   (5.50 against 5.42 us).

Discharge slowed by the X clamp
   Holding X a diode drop below VIN lets X rise through the Miller capacitor while the switch discharges
   VOUT, and the discharge at ss_cold and 85 C took 2.90 us against the 3 us row. The switch is 1.6/0.5
   instead of 1.2/0.5, which gives 2.24 us there.

Model and logic testbenches
---------------------------

Reset test passing without a reset
   With EN held unknown for 100 ns and the clock running, the clock gate passed X edges, the flops took
   their non-reset branch, and every output was known before EN fell. A copy of the sequencer without the
   synchroniser's reset then passed with no unknown output. EN is now unknown for only 1 ns, before the
   first clock edge, and the same copy gives 9 unknown outputs.

Unknown concatenations in Icarus
   ``$isunknown`` of a concatenation returned 1 in Icarus 13 although every bit was known, and the reset
   test counted every edge. It reduces the outputs with XOR and compares the result with X instead.

Plusargs that are not numbers
   ``$value$plusargs`` with ``%f`` read ``+t_rise_us=abc`` as 0 with only a warning. The model reads each
   parameter as text and stops on anything that ``$sscanf`` does not read as one whole number.

Output lagging its samples
   The packet run first sampled the output halfway between the model's steps, which delayed every edge by
   half a step (6 ns on the wake-up time). It now samples on an event that the model raises after each
   step, and the discharge is timed from the exact LDO_EN fall as the ramp is from its rise.

Core layout
-----------

Via enclosure at the set resistor
   KLayout's deck (via.4a) and Magic (via.5a) flagged the via1 cuts on the 0.35 um set resistor, whose
   metal 1 ends were drawn 0.1 um narrower than the resistor and so enclosed the cut by 0.05 um where 0.055 um
   is needed. Every resistor end now has metal 1 at least 0.32 um wide.

Latch-up spacing in the pass array
   Magic's rule LU.3 failed at the tops of the 20 um pass fingers, which lay more than 15 um from the n-tap
   strip along the bottom of the row. N-tap columns now stand between the finger groups of the array.

Ideal wire load in a drawn cell
   LVS refuses ideal elements, and it stopped on the 50 fF estimate of the VG route in tildo_pass. The
   estimate was removed, because the extraction now gives the real wiring capacitance (1.8 pF over the whole
   core).

Leaves of the drawn core
   The core's configuration stopped with "the schematic of tildo_core has no .subckt tildo_ea" until
   tildo_ea and tildo_pass were listed in it as cells with no layout of their own.

Input pair as units
   The pair was one 80/1 device a side in the schematic. It is now four 20/1 units a side, as drawn in the
   common-centroid array, so that each unit draws its own mismatch. Note that the light-load phase margin at
   tt falls from 61.3 deg on the schematic to 57.4 deg on the extracted core, which adds the wiring.

Filter legs beside their n-tap
   Magic flagged rpm.3, rpm.6 and nsd.5a (a precision resistor under 0.525 um from N+ diffusion) where the
   marker of the tail-gate filter legs lay 0.39 um from the n-tap strip of their row. The legs now sit
   0.2 um higher in their cell.

Power straps
   VIN and VOUT ran as 0.3 um metal 2 tracks, each joined to the spine through a single 0.2 um via2.
   At 0.5 mA of full load that via2 carried more than its average rating, and the drop along VOUT lay outside the
   loop. Every track of VIN, VOUT and VSS is now a 1.6 um metal 2 strap that joins a 1.6 um metal 3 spine
   column through 16 via2 cuts, and each pin drops up to five via1 cuts across its strap. The PMOS row,
   which holds the pass array, was moved to the top of the core, so that VOUT runs from the pass array along
   its channel and straight up the spine to the pin. The divider's top has its own 0.4 um line, which joins
   VOUT only at the pin, so the drop along the strap is inside the loop.

   The ratings are the average current limits of the kit's technology LEF for sky130_fd_sc_hd (layers met2,
   met3 and via2), which are given at a junction temperature of 90 C and not at 85 C: 2.8 mA/um of metal 2,
   6.8 mA/um of metal 3 and 0.48 mA a via2 cut. By that figure 0.5 mA is 104% of one via2. The LEF needs
   only 0.36 um of metal 2 for 1 mA, but the open_pdks maintainers estimate 0.65 mA/um for metals 1 and 2
   (their layer resistance and capacitance sheet, Electromigration rules (estimated)), and the 1.6 um strap
   still carries 1.04 mA at that figure. Extraction is capacitance only, so the table below, as printed by
   ``python3 layout/tildo_core.py``, is the record of the straps. From the far end of the pass array to the
   pin, the VIN path is at most 4.75 ohm and the VOUT path at most 3.97 ohm.

   .. list-table::
      :header-rows: 1

      * - Net
        - Place
        - Layer
        - Width (um)
        - Length (um)
        - Via2 cuts
        - Rating (mA)
      * - VIN
        - passives row, lower channel
        - metal 2
        - 1.60
        - 19.2
        - 16
        - 4.48
      * - VOUT
        - passives row, lower channel
        - metal 2
        - 1.60
        - 140.0
        - 16
        - 4.48
      * - VSS
        - passives row, lower channel
        - metal 2
        - 1.60
        - 69.3
        - 16
        - 4.48
      * - VOUT
        - passives row, upper channel
        - metal 2
        - 1.60
        - 36.4
        - 16
        - 4.48
      * - VSS
        - passives row, upper channel
        - metal 2
        - 1.60
        - 69.3
        - 16
        - 4.48
      * - VIN
        - filter row, lower channel
        - metal 2
        - 1.60
        - 174.8
        - 16
        - 4.48
      * - VSS
        - nmos row, lower channel
        - metal 2
        - 1.60
        - 144.5
        - 16
        - 4.48
      * - VOUT
        - nmos row, upper channel
        - metal 2
        - 1.60
        - 45.1
        - 16
        - 4.48
      * - VSS
        - nmos row, upper channel
        - metal 2
        - 1.60
        - 143.6
        - 16
        - 4.48
      * - VSS
        - stage row, upper channel
        - metal 2
        - 1.60
        - 37.5
        - 16
        - 4.48
      * - VIN
        - pmos row, lower channel
        - metal 2
        - 1.60
        - 165.4
        - 16
        - 4.48
      * - VSS
        - pmos row, lower channel
        - metal 2
        - 1.60
        - 90.4
        - 16
        - 4.48
      * - VIN
        - pmos row, upper channel
        - metal 2
        - 1.60
        - 39.4
        - 16
        - 4.48
      * - VOUT
        - pmos row, upper channel
        - metal 2
        - 1.60
        - 39.2
        - 16
        - 4.48
      * - VIN
        - spine
        - metal 3
        - 1.60
        - 251.9
        - -
        - 10.88
      * - VOUT
        - spine
        - metal 3
        - 1.60
        - 250.0
        - -
        - 10.88
      * - VSS
        - spine
        - metal 3
        - 1.60
        - 248.1
        - -
        - 10.88

Drawn blocks and the macro
--------------------------

Figures in this section are from ``signoff run`` of each block's own configuration (``signoff/tildo_filter.toml``,
``signoff/tildo_bias.toml``, ``signoff/tildo_discharge.toml``, ``signoff/tildo_macro.toml``) and from
``signoff sim`` runs of the named testbenches on commits b4899b8 to the last, unless another run is named.

Bias start-up slowed by the wiring on kick
   The first drawing of tildo_bias started in 0.449 us at ss_cold against 0.114 us for the schematic.
   Removing the extracted capacitors one net at a time (scratch copies, not kept) showed that only the
   kick node mattered: it carried about 20 fF, 7.6 fF of it to enb, which falls at enable and pulls kick
   down while the pull-up's stored charge is shared with that capacitance. Kick and pull now cross to the
   next row on a short metal 3 riser instead of a spine, the start-up switch and the second pull-up are
   drawn with source and drain exchanged so that those nets face the row below (0.237 us), and the small
   NMOS devices sit at the top of their row so that only their sources run its height (0.204 us).

Riser via without its track
   The first kick riser stood past the end of its metal 2 track, so its via2 was not enclosed and LVS
   failed. Every track now runs to its riser.

Off-grid tap contacts in the discharge
   The n-tap strip of tildo_discharge ended at the PMOS implant edge (x = 2.705 um), so its centred
   contacts fell on half a nanometre and rounded to a 0.169 um space (licon.2 and x.1b in both decks).
   The well and row edges are kept on a 10 nm grid.

Discharge testbench holding the output too low
   The block's own discharge testbench holds VOUT at 1.2 V through a PMOS that opens just before LDO_EN
   falls. A 10/0.15 device dropped VOUT to 1.160 V at ss_cold and -20 C, under the output window, because
   the divider and bleed draw about 35 uA through it. A 40/0.15 device holds 1.19 V and still loses to a
   discharge switch that is stuck on, which the window check then catches.

Metal 3 near the filter capacitor
   Metal 3 that is not part of a MIM's bottom plate must stay 1.34 um from the capacitor (capm.2b, also in
   Magic's rules), so the VREF and VREF_F tracks of tildo_filter and their pin columns start 1.4 um above
   the top unit.

Filter capacitance in the extraction
   The extraction of tildo_filter gives 897 fF of wiring, almost all of it from VREF_F to VSS. Magic's
   rules count metal 4 over metal 3 at 84 aF/um2 under each plate (about 207 fF a unit), although the
   capacitor's top plate lies between them at the potential of metal 4. It is probably an overcount, and
   it adds 4.4% to C_f in every extracted run, so VREF_F settles about 4% slower (filter_settle 2.42 us at
   ss_cold against 2.34 us on the schematic).

Clock delay buffers failing Magic's rules
   The flow's hold repair put five clkdlybuf4s15_1 cells on EN and the four outputs. Magic's full rules
   give each of their kit layouts two licon.8a marks (ten in all), while KLayout's deck passes them. The
   flow now keeps these cells out (``DONT_USE_CELLS`` in ``flow/tildo_seq/config.mk``), the repair picks
   clkdlybuf4s25_1 instead, and the routed block passes both decks. The derated slack moved from 0.8112
   and 0.2262 ns to 0.8015 and 0.2232 ns at the slow and fast corners.

Clocked testbenches on the routed sequencer
   The clocked testbenches now simulate the netlist that ``make seq`` writes from the flow's final
   netlist, with each net loaded by its capacitance in the flow's SPEF. The synthesised netlist that they
   used before had 55 cells and 243 transistors. The routed one has 75 cells and 347 transistors, because
   it also holds three clkbuf_8 clock buffers, three dlygate4sd3_1 hold cells on the synchroniser and five
   clkdlybuf4s25_1 delay cells on EN and the outputs. The system run at tt and 450 uA, with the
   extracted core in both cases, took 27,494 accepted points and 5.5 CPU-minutes before, and 36,686
   points and 11.2 CPU-minutes after, the second with the filter, bias and discharge extracted too and
   three other simulations on the machine. The counting part of the first wake-up (1 to 12.3 us) grew from
   8,077 to 11,872 points, mostly at the falling clock edges (8.5 to 19.5 points an edge), where the
   clock tree now switches. The part in READY grew from 8,693 to 9,925 points, which is the extracted
   blocks. READY rose 11.139 us after EN in both wake-ups. The same run at ff_hot took 35,502 points and
   about 12.5 CPU-minutes with nothing else on the machine, a little over the 12 CPU-minutes that a
   clocked run was to take. Tolerances were not loosened to win it back, because the lost clock edges of
   the first cut came from exactly such savings.

False operating point with the bias extracted
   With the bias drawn, the system testbench at ff_hot printed no figure, because VOUT never left 0 V
   while READY rose on time. The transient's initial solution had put the tail filter's res_xhigh_po
   chain at -570 kV and IBIAS at 2.96 V, and VIN delivered 2.46 mA for the whole run, although rshunt
   = 1e12 was set. The power-off testbench of the extracted macro read -2462 uA at ff_hot for the same
   reason. An ``op`` with dynamic gmin stepping found the true point (0.08 uA from VIN), so the system,
   power-down, power-off and model wake-up testbenches set ``noopiter``, which starts the operating point
   with gmin stepping. The system run at ff_hot then settled in 4.30 us with READY at 11.139 us, and the
   macro held off reads 0.49 uA there.

Output riser shorted to the core's pins
   The first macro drawing put the output's riser over the core's VREF_F and VSS stubs, and LVS found VSS
   and VOUT shorted. Each riser now stands where no stub crosses its track (beside the core's pins, in the
   gap before the bias, and beyond the sequencer's last pin), and the script stops if a stub or riser
   meets another net's.

Start-up fault blind to the extraction
   The planted fault startup_gate_grounded patched only the bias schematic. Once the bias was simulated
   as its extraction, the patch no longer reached the netlist that bias_startup runs, so the fault moves
   the injector's gate in ``layout/tildo_bias.py`` as well.

Loop margins at the oscillator's load
------------------------------------

The first stage's tail now tracks the load (3 uA fixed, 27 uA more for the first few us of SETTLE, and a
1:53 copy of the pass current), a 10 pF C_ff spans the divider's top half, the Miller capacitor is 15 pF and the gate
ratio 1:28.6. Supply rejection attempts (Loop levers at the oscillator's load) records every lever tried,
with its figures. Figures here are from ``signoff sim`` runs on the extracted blocks unless the schematic is
named.

Light-load margin lost in the extraction
   On the first drawing the phase margin at ff_hot and 10 uA was 55.7 deg on the schematic and 47.2 deg on
   the extraction. Deleting the extracted capacitors of one net at a time showed 5.5 deg on the drive node
   (67 fF of wiring against about 100 fF of devices, at 0.3 uA of drive current) and 2.1 deg on VG. The
   drive branch now sits at the spine end of the NMOS and stage rows, and every row above the capacitors
   is pushed against the spine, so the drive node carries 33 fF. The extraction now costs about 5 deg
   there (57.4 deg on the schematic, 52.0 deg extracted in the CI run on commit 1c3699c).

Supply rejection lost in the extraction
   The extracted core lost 3.2 dB of rejection at 100 kHz at every corner. All of it came from quiet_bias,
   whose track ran the length of the filter row over the substrate and whose capacitor plate reached the
   channel through an 80 um stub, so it had 23.5 fF to VSS on 1 pF to VIN. The filter legs now end beside
   the tail, an n-well on VIN runs under the channels either side of the filter row, and the capacitor sits
   at the top of its row. quiet_bias has 5.6 fF to VSS, and the extraction costs 0.97, 0.76 and 0.57 dB at
   ss_cold, tt and ff_hot.

Load release with a tracking tail
   With the tracking tail alone the release reached 1.269 V at ss_cold on the schematic, because at 10 uA
   the first stage has about a third of its former tail to answer the ramp. C_ff raises the feedback
   factor above its zero (265 kHz), which brings it to 1.254 V, and a release catch of 120 units instead
   of 100 to 1.2464 V (tt, extracted). No ringing follows the release at any corner.

Release step from the wake-up boost
   With the boost switched off by BYPASS, the release step (a stretch row, at most 1 mV) read 1.50 mV at tt
   and 2.36 mV at ff_hot on the extracted blocks, against 0.04 and 0.58 mV before. Operating points with
   BYPASS high and low showed why: the boost's 9 uA moved the first stage's systematic offset, and with it
   VOUT, by 0.84 mV at tt and 1.12 mV at ff_hot, and its loss at RELEASE kicked the loop as well. A timer
   (2.1 MOhm of res_xhigh_po and 1 pF from LDO_EN) now opens a second switch in the boost's source a few us
   into SETTLE, so the offset moves while the output still settles. Without any boost the wake-up took
   9.58 us at ss_cold (schematic) and the release step 13.5 mV, so the boost stays.

Release step at light load
   At 10 uA and ss_cold the release step read 4.15 mV against its 1 mV (``signoff sim signoff/tildo.toml
   system --corner ss_cold --at iload=10u`` on commit d576b93). The wake-up there takes 7.71 us, and the
   output still rose about 3.4 mV over the 2 us before the bypass opened and went on rising for about 5 us
   after it (read off the run's record). No fix has been made: the row is held at 450 uA, where it reads
   at most 0.285 mV, and the miss stands in the pending list.

Power-down current falling as 1/t
   The diode that lifts X when LDO_EN falls charges the Miller capacitor with a current that falls only as
   C n Ut / t. The power-down current is therefore still falling in the row's window (18 to 20 us, 4 to
   6 us after EN falls), and comes within 10% of its settled value only after about 30 us at ff_hot and
   40 us at tt with the clock running, and about 1 ms at tt with it stopped. power_down therefore runs to
   90 us with the clock running and to 4 ms with it stopped (Testbenches in the README).

   A switch that parked X at VIN was tried and dropped. Closed by the boost timer 0.4 to 2 us after LDO_EN
   fell, it settled the current within about 5 us at tt and ff_hot (0.31 and 0.46 uA in the row's window),
   but at ss_cold it closed so late that the window read 3.80 uA, and in the CI run the discharge at
   ss_cold and 85 C took 3.86 us against its 3 us limit, because the charge that the park drove through the
   Miller capacitor lifted VOUT from 15 mV back to 23.6 mV. A slow park from LDO_EN (0.42/2 pfet_01v8)
   kept the discharge at 2.11 us but left 1.51 uA in the window at tt (schematic). With X parked at VIN the
   first stage also had to slew X about 1 V at wake-up instead of about 0.2 V, which took the wake-up at
   ss_cold to 9.34 us until the boost was raised.

Boost of 27 uA
   The boost was raised from 9 to 27 uA and its timer switch made pfet_01v8_lvt, whose lower threshold
   keeps the boost on for about 1.1 time constants at ss_cold instead of 0.7. With X parked at VIN that
   gave 6.16 us at ss_cold and a release step of 0.21 mV (schematic). Both were kept when the park was
   dropped, because the boost costs no quiescent current, the timer having ended it before READY.

Tracking loop
   The copy of the pass current closes a loop of its own (pass current, tail, gm1, pass current), whose
   gain is about k (C_L + Cc) / Cc, or 0.2 at 1:53. At ten times that ratio the extracted core ran its
   output to within 30 to 50 mV of VIN at every corner, and the planted fault track_ratio keeps that slip
   in view (row core_level of tildo_core).

Output resistance below zero at low frequency
   The tracked tail moves the first stage's systematic offset with the load, so the output rises by about
   0.8 mV from 10 to 450 uA at tt (schematic). The output impedance at 450 uA reads with a phase near
   -176 deg at 100 Hz. It is a few ohms and leaves the output level well inside its window.

The operating point of each corner is in the table below (schematic, VIN at the corner's supply). A
margin is the source-drain voltage less the saturation voltage. gm1 is the input pair's transconductance,
both sides together.

.. list-table::
   :header-rows: 1

   * - Corner, load
     - X (V)
     - VG (V)
     - First-stage tail (uA)
     - Tracked part (uA)
     - gm1 (uS)
     - Pair margin (mV)
     - Tail margin (mV)
     - G2 side margin (mV)
     - Pass device margin (mV)
   * - tt, 10 uA
     - 0.837
     - 0.920
     - 4.16
     - 0.89
     - 37.3
     - 395
     - 608
     - 586
     - 545
   * - tt, 450 uA
     - 0.680
     - 0.765
     - 12.86
     - 9.60
     - 105.3
     - 338
     - 541
     - 336
     - 484
   * - ss_cold, 10 uA
     - 0.797
     - 0.619
     - 3.03
     - 0.76
     - 29.4
     - 550
     - 319
     - 682
     - 370
   * - ss_cold, 450 uA
     - 0.640
     - 0.479
     - 11.45
     - 9.20
     - 104.4
     - 504
     - 248
     - 446
     - 310
   * - ff_hot, 10 uA
     - 0.886
     - 1.241
     - 5.72
     - 1.04
     - 46.6
     - 220
     - 890
     - 484
     - 717
   * - ff_hot, 450 uA
     - 0.726
     - 1.073
     - 14.61
     - 9.94
     - 106.9
     - 152
     - 827
     - 218
     - 656

The noise breakdown below comes from ``signoff sim signoff/tildo.toml noise_breakdown --corner
tt,ss_cold,ff_hot`` on commit 1c3699c (450 uA, quiet mode, extracted blocks). It gives each device's share of the output
noise power at 1 MHz and over 10 kHz to 1 MHz, and adds R_f and the tail filter's resistor, which .noise
treats as noiseless. At 1 MHz the drive diode leads at every corner, because the inner Miller loop refers
its noise current to the output through the second-stage pair. Over the band the divider leads, and the
first stage's mirrors follow, with R_f (5 to 9 uVrms) and the tail filter (about 5 uVrms) well below.

.. list-table::
   :header-rows: 1

   * - Rank
     - tt, 1 MHz (nV/rtHz, share)
     - ss_cold, 1 MHz
     - ff_hot, 1 MHz
   * - 1
     - xdiode_drive 14.9 (21%)
     - xdiode_drive 14.3 (23%)
     - xdiode_drive 16.4 (19%)
   * - 2
     - xpull_down 9.4 (8%)
     - xpull_down 8.2 (8%)
     - xpull_down 11.1 (9%)
   * - 3
     - xstage_g2 9.3 (8%)
     - xstage_g2 8.0 (7%)
     - xcopy_ref 10.8 (8%)
   * - 4
     - xcopy_ref 9.2 (8%)
     - xcopy_ref 7.9 (7%)
     - xstage_g2 10.7 (8%)
   * - 5
     - xdiode_ref 8.7 (7%)
     - xdiode_fb 7.5 (6%)
     - xdiode_ref 9.9 (7%)
   * - Total
     - 32.7
     - 29.7
     - 37.3

.. list-table::
   :header-rows: 1

   * - Rank
     - tt, 10 kHz to 1 MHz (uVrms, share)
     - ss_cold
     - ff_hot
   * - 1
     - divider 22.3 (23%)
     - divider 19.6 (22%)
     - divider 25.2 (22%)
   * - 2
     - xpull_down 15.1 (10%)
     - xpull_down 13.3 (10%)
     - xpull_down 17.5 (11%)
   * - 3
     - xcopy_ref 14.9 (10%)
     - xcopy_ref 13.1 (10%)
     - xcopy_ref 17.3 (11%)
   * - 4
     - xdiode_fb 14.3 (9%)
     - xdiode_fb 12.7 (9%)
     - xdiode_fb 16.1 (9%)
   * - 5
     - xdiode_ref 14.2 (9%)
     - xdiode_ref 12.6 (9%)
     - xdiode_ref 16.0 (9%)
   * - Total
     - 46.7
     - 41.6
     - 53.3

Testbenches
-----------

Block testbenches fixed to one corner
   The block testbenches wrote their supply as a number and set their own ``.temp``, so signoff ran them
   with the corner's models but the deck's supply, and refused runs at another temperature. They now take
   ``vdd`` as a parameter and leave the temperature to signoff.

Leakage read as a missing prefix
   The discharge's power-down leakage is femtoamperes, and signoff took a value such as 3e-6 nA for a
   figure printed without its prefix, so the run read "not measured". The crossings' configuration lists
   the figure in ``as_printed``. The release step of the system testbench (16 uV, printed in mV) is
   listed the same way.

Noise analysis aborted
   .noise stopped with "Too many iterations without convergence" although the operating point before it
   had converged. The cause was the input source of .noise, VIN, having no AC value. VIN now carries
   ``ac 1``, which does not change the output noise, and the AC run that follows sets it back to zero.
