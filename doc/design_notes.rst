Design notes
============

Each entry is a failure met while the first transistor-level cut was built, with its cause and the fix that
was kept. Figures are from the block testbenches in ``benches/blocks`` at tt (1.8 V, 27 C) unless a corner
is named.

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
   right. The kit's cell netlists carry no junction areas or wiring, so the internal nodes of the flops hold
   almost no charge, and with ngspice's default tolerances the time step grew across their clock edges and
   the flops missed edges. Tightening the simulation alone did not hold at every corner. With trtol = 1 the
   bypass flop never cleared in the whole-macro run at tt and 450 uA, and with trtol = 1 and a 0.5 ns step
   limit the sequence ran 32 cycles short at ff_hot and 450 uA, although the run at tt and 10 uA was right.
   With 1 fF from every node to ground (cshunt) and trtol = 1, a scratch transient of the sequencer alone
   (not kept) ran its whole sequence right at ff_hot with the default step, in 7 minutes for 12.6 us. The
   clocked testbenches (system, power_down) use these settings, and in the CI run READY rose 11.14 us after
   EN at every corner.

Constructs Icarus cannot read
   ``inside`` and a ternary between enum values stopped Icarus, which the logic testbench will need. The
   sequencer uses plain comparisons and ``if`` statements instead.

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
