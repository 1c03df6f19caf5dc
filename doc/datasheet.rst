Tildo datasheet
===============

Tildo is a capless, low-noise 1.2 V linear regulator for SKY130, delivered as a hard macro with its own
power-up sequencer. It supplies the power oscillator of a duty-cycled Bluetooth Low Energy transmitter,
where supply noise turns into phase noise and frequency drift. You give it a 0.6 V reference, a 16 MHz
clock and an enable. It wakes from EN in about 5 us, raises READY 11.14 us after EN, and then holds
1.2 V with at most 120 uVrms of noise from 10 kHz to 1 MHz for loads of 10 to 450 uA. No external
capacitor is needed beyond the 100 pF of decoupling that the oscillator carries.

The reference is filtered by an 8 MOhm, 20 pF RC (a corner near 1 kHz) while the packet runs. Charging that
filter would take hundreds of microseconds, so a transmission gate bypasses its resistor during wake-up
and opens once the output has settled. The sequencer steps the macro through bias, bypass, release and
ready on the 16 MHz clock.

Block diagram
-------------

::

    VREF ---+--[ R_f 8 MOhm ]--+-- VREF_F --> EA (+)                  VIN
            +----[ bypass ]----+                |                      |
                           C_f 20 pF            EA -- X/G2 --> VG --> pass --+-- VOUT
                                                (-) FB <-- divider <---------+    |
    EN, CLK --> tildo_seq --> BIAS_EN, LDO_EN, BYPASS, READY   IBIAS <-- bias   discharge --+  load

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Block
     - Contents
   * - Error amplifier
     - Symmetric OTA with a pfet_01v8_lvt pair on a tail that tracks the load (3 uA fixed, 27 uA more for the
       first few us of SETTLE, and a 1:53 copy of the pass current). A second stage that compares G2 with VREF_F in a
       pfet_01v8_lvt pair on a 20 uA tail, whose gate is filtered from IBIAS by 8 MOhm and 1 pF and shorted
       while BYPASS is high. A 15 pF Miller capacitor with a 2.6 kOhm nulling resistor from VOUT to X, and a
       release catch that sinks VOUT once FB sits about 8 mV above VREF_F
   * - Pass device and divider
     - 400/0.35 pfet_01v8 pass device with a 1:28.6 gate diode, 120 kOhm res_high_po divider with a 10 pF
       feed-forward capacitor across its top half, and a light-load bleed of about 20 uA that fades out above
       about 120 uA
   * - Reference filter
     - 8 MOhm res_xhigh_po and 20 pF cap_mim_m3_1, with a transmission-gate bypass
   * - Bias
     - Beta multiplier with start-up, 2 uA into the amplifier's bias diode, and IBIAS lifted to VIN while
       BIAS_EN is low
   * - Discharge
     - 1.6/0.5 nfet_01v8 switch from VOUT to VSS while the regulator is off
   * - Sequencer
     - 16 flops of sky130_fd_sc_hd behind a kit clock-gate cell

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 54

   * - Port
     - Direction
     - Level
     - Use
   * - VIN
     - supply
     - 1.62 to 1.98 V
     - Input supply of every block, the sequencer included
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 1.2 V
     - Regulated output, 10 to 450 uA beside 100 pF of MIM decoupling
   * - VREF
     - input
     - 0.6 V
     - Reference, up to 10 kOhm of source resistance
   * - EN
     - input
     - VIN logic
     - Enable, active high, asynchronous to CLK. It must be low while VIN ramps.
   * - CLK
     - input
     - VIN logic
     - 16 MHz. It may run at all times, because the macro gates it from the flops. With EN low at
       ff_hot the pin loads the clock's source with 31.6 fF (the charge that it takes a cycle over the
       clock's swing), which draws 1.0 uA from that source at 16 MHz and 1.98 V (the macro's power_off
       testbench, ``signoff sim signoff/tildo_macro.toml power_off --corner ff_hot`` on commit d576b93).
       The power-down rows count VIN alone, without it.
   * - READY
     - output
     - VIN logic
     - High once the output has settled and the filter is quiet

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Input supply VIN
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Reference VREF
     - 0.6 V behind at most 10 kOhm
   * - Load current
     - 10 to 450 uA, with load steps of 1 us or slower
   * - Load capacitance
     - 100 pF of cap_mim_m3_1 at VOUT
   * - Clock
     - 16 MHz, with edges of a few ns

The corners that every figure below is held at are tt (1.8 V, 27 C), ss_cold (ss devices, 1.62 V, -20 C,
resistors and capacitors high) and ff_hot (ff devices, 1.98 V, 85 C, resistors and capacitors low).

Sequence and timing
-------------------

EN low resets every flop of the sequencer at once, so READY and LDO_EN fall together and the discharge
switch empties the output. When EN rises, a two-flop synchroniser releases the reset on the clock, and
the sequencer counts through the states below. The clock passes a kit clock-gate cell that is open only
while EN is high and READY is low, so in READY and when off the flops take no clock edge and draw no clock
power from VIN. The CLK pin, its route and the gate cell's input still take charge from the clock's
source on every edge (Ports, CLK).

.. list-table::
   :header-rows: 1

   * - State
     - BIAS_EN
     - LDO_EN
     - BYPASS
     - READY
     - Length
   * - OFF
     - 0
     - 0
     - 1
     - 0
     - while EN is low
   * - BIAS
     - 1
     - 0
     - 1
     - 0
     - 16 cycles (1.0 us)
   * - SETTLE
     - 1
     - 1
     - 1
     - 0
     - 144 cycles (9.0 us)
   * - RELEASE
     - 1
     - 1
     - 0
     - 0
     - 16 cycles (1.0 us)
   * - READY
     - 1
     - 1
     - 0
     - 1
     - until EN falls

READY rises 11.14 us after EN, including the synchroniser. At 450 uA the output is within 1% of its final
value 4.49 us after EN at tt and 6.04 us after it at ss_cold (Electrical characteristics), so the release
of the bypass finds it settled. Between packets, EN must stay low for at least 3 us, which is the time that
the discharge has been shown to take at every corner.

Electrical characteristics
--------------------------

Every figure below comes from the whole ``signoff run`` of every configuration in the CI run on a clean
clone of commit 1c3699c (2026-12-21), as listed in Tildo, Results. Typical is the tt corner. Worst is the
worst over the corners that the row names, with the corner in parentheses. The Source column says what
was simulated. "Extracted blocks" means the core (error amplifier, pass device and divider), the filter,
the bias and the discharge each as its C-only extraction, and the sequencer as its routed netlist of the
kit's cells with the flow's wire loads. Block rows come from each block's own configuration and the macro
row from the whole macro's extraction. Rows marked as own rows are the project's own, and the last two
rows are stretch goals, which gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 20 14

   * - Row
     - Limit
     - Typical
     - Worst
     - Source
   * - Output noise, 10 kHz to 1 MHz, quiet mode, 450 uA
     - at most 120 uVrms
     - 46.7 uVrms
     - 53.3 uVrms (ff_hot)
     - extracted blocks
   * - Enable to within 1% of final, bypass closed, 450 uA
     - at most 10 us
     - 4.49 us
     - 6.04 us (ss_cold)
     - extracted blocks
   * - Highest output from enable to the end of the run, 450 uA
     - at most 1.26 V
     - 1.2000 V
     - 1.2016 V (ss_cold)
     - extracted blocks
   * - Output level, quiet mode, 10 and 450 uA, 1.62 and 1.98 V
     - 1.164 to 1.236 V
     - 1.1968 to 1.2001 V
     - 1.1965 to 1.2005 V
     - extracted blocks
   * - Output level with mismatch, mean and 3 sigma of 30 samples
     - 1.164 to 1.236 V
     - 1.1887 to 1.2108 V
     - 1.1873 to 1.2126 V
     - extracted blocks
   * - Undershoot, 10 to 450 uA in 1 us
     - at most 100 mV
     - 62.8 mV
     - 68.8 mV (ss_cold)
     - extracted blocks
   * - Phase margin at 10, 70 and 450 uA
     - at least 45 deg
     - 57.2, 57.7 and 57.3 deg
     - 52.0 deg (ff_hot, 10 uA)
     - extracted blocks
   * - Phase margin at 10 uA with mismatch, 30 samples at each corner
     - at least 45 deg
     - 52.5 deg (worst sample)
     - 48.1 deg (ff_hot, sample 17)
     - extracted blocks
   * - Quiescent current in READY
     - at most 100 uA
     - 66.7 uA (10 uA), 87.2 uA (450 uA)
     - tt only
     - extracted blocks
   * - Power-down current, clock running
     - at most 2 uA
     - 
     - 0.73 uA (ff_hot only)
     - extracted blocks
   * - Output error from READY on
     - at most 1%
     - 0.028%
     - 0.036% (ff_hot)
     - extracted blocks
   * - Bias start-up to within 10%, IBIAS loaded by the core
     - at most 1 us
     - 0.128 us
     - 0.200 us (ss_cold)
     - extracted blocks
   * - Bias start-up with mismatch, 30 samples
     - at most 1 us
     - 0.156 us (worst sample)
     - 0.156 us (tt, sample 16)
     - extracted blocks
   * - Discharge to 10 mV, tildo_ldo, -20 and 85 C
     - at most 3 us
     - 1.03 and 1.50 us
     - 1.99 us (ss_cold, 85 C)
     - extracted blocks
   * - Model wake-up time against the transistors
     - at most 10%
     - 0.90%
     - tt only
     - model against the extracted blocks
   * - Logic testbench failures
     - 0
     - 0
     - no corners
     - model and RTL
   * - Unknown outputs after reset
     - 0
     - 0
     - no corners
     - RTL
   * - Sequencer slack, slow corner, 5% derate
     - at least 0 ns
     - 
     - 0.801 ns (ss, 100 C, 1.60 V)
     - routed sequencer
   * - Sequencer slack, fast corner, 5% derate
     - at least 0 ns
     - 
     - 0.223 ns (ff, -40 C, 1.95 V)
     - routed sequencer
   * - Routing, DRC and antenna violations of the sequencer
     - 0
     - 
     - 0
     - routed sequencer
   * - Output level of the core alone, 450 uA (block row)
     - 1.164 to 1.236 V
     - 1.1990 V
     - 1.1971 to 1.2008 V
     - extracted core
   * - VREF_F settling to 0.1% with the bypass closed (block row)
     - at most 3 us
     - 1.78 us
     - 2.42 us (ss_cold)
     - extracted filter
   * - Bias current on the core's load (block row)
     - 1.4 to 2.9 uA
     - 2.009 uA
     - 1.419 to 2.837 uA
     - extracted bias
   * - Bias start-up on the core's load (block row)
     - at most 1 us
     - 0.120 us
     - 0.204 us (ss_cold)
     - extracted bias
   * - Discharge of the block alone, -20 and 85 C (block row)
     - at most 3 us
     - 0.65 and 1.10 us
     - 1.51 us (ss_cold, 85 C)
     - extracted discharge
   * - VIN current with EN low and the clock running (macro row)
     - at most 2 uA
     - 0.24 uA
     - 0.55 uA (ff_hot)
     - macro extracted whole
   * - Highest output after the load falls from 450 to 10 uA in 1 us (own row)
     - at most 1.26 V
     - 1.2464 V
     - 1.2464 V (tt)
     - extracted blocks
   * - Ring cycles after the load's rise and after its fall, 1 us edges (own rows)
     - 0
     - 0 and 0
     - 0 and 0
     - extracted blocks
   * - EN to READY, both wake-ups (own rows)
     - 11.0 to 11.3 us
     - 11.139 us
     - 11.139 to 11.140 us
     - extracted blocks
   * - Output step for 100 mV on VIN, 1 us edges, from 1.62 and 1.88 V (own row)
     - at most 10 mV
     - 1.27 mV
     - 1.48 mV (ss_cold, from 1.62 V)
     - extracted blocks
   * - Carrier shift from that step at the oscillator's current (own row)
     - at most 50 kHz
     - 19.4 kHz
     - 34.6 kHz (ss_cold)
     - extracted blocks
   * - Carrier phase noise at 1 MHz from the output noise (own row)
     - at most -124.5 dBc/Hz
     - -127.47 dBc/Hz
     - -126.19 dBc/Hz (ss_cold)
     - extracted blocks
   * - Supply rejection at 100 kHz, 450 uA (stretch)
     - at least 30 dB
     - 42.5 dB
     - 39.5 dB (ss_cold)
     - extracted blocks
   * - Release step over 20 us after release, 450 uA (stretch)
     - at most 1 mV
     - 0.003 mV
     - 0.285 mV (ff_hot)
     - extracted blocks

The release step is the change of the output's mean level from the microsecond before the bypass opens
to the microsecond before EN falls, 19.4 to 20.4 us after it, in the first wake-up of the system
testbench. A short dip of the output in the first microsecond after release, before READY rises, is
larger than this figure: at tt and 450 uA the output fell 1.7 mV below its mean before release, read off
the record of ``signoff sim signoff/tildo.toml system --corner tt`` on commit d576b93, which gave a
release step of 0.003 mV at 450 uA and 0.119 mV at 10 uA. The release step is missed at 10 uA at
ss_cold, where the output is still settling when the bypass opens: 4.15 mV, with the wake-up at 7.71 us
(``signoff sim signoff/tildo.toml system --corner ss_cold --at iload=10u`` on commit d576b93). ff_hot
was not run at 10 uA.

Characterisation
----------------

The figures below are characterisation, and no row holds them. ``make characterise`` ran them with
``signoff sim`` at the three corners on commit 1c3699c (2026-12-21), with every drawn block extracted,
and they are taken from each run's log. ``scripts/characterise.py`` then stopped without writing
``doc/characterisation.csv``, because the power-down current with the clock running had not settled within
the run's 90 us at tt and ss_cold: the diode that holds X charges the Miller capacitor with a current that
falls as 1/t, and at those corners the clock's share is small enough that the tail still counts. The
row's corner, ff_hot, settles.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Undershoot, 10 to 450 uA in 100 ns
     - 153.4 mV
     - 150.3 mV
     - 158.4 mV
   * - Overshoot, 450 to 10 uA in 100 ns
     - 132.4 mV
     - 129.5 mV
     - 135.0 mV
   * - Highest output after that fall
     - 1.3305 V
     - 1.3298 V
     - 1.3314 V
   * - Ring cycles after the rise and the fall, 100 ns edges
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - Dropout at 450 uA (VIN less VOUT at a 1% fall)
     - 59.5 mV
     - 80.5 mV
     - 254.4 mV
   * - VIN at that point
     - 1.246 V
     - 1.267 V
     - 1.440 V
   * - Output impedance at 1 kHz, 100 kHz and 1 MHz, 10 uA
     - 3.9, 460 and 1163 Ohm
     - 6.7, 557 and 1066 Ohm
     - 2.6, 371 and 1239 Ohm
   * - Peak output impedance, 10 uA
     - 1170 Ohm at 1.13 MHz
     - 1068 Ohm at 0.92 MHz
     - 1308 Ohm at 1.35 MHz
   * - Output impedance at 1 kHz, 100 kHz and 1 MHz, 450 uA
     - 2.2, 33.1 and 129.9 Ohm
     - 1.5, 35.3 and 131.1 Ohm
     - 2.5, 32.4 and 133.9 Ohm
   * - Peak output impedance, 450 uA
     - 200 Ohm at 7.1 MHz
     - 186 Ohm at 5.6 MHz
     - 224 Ohm at 8.2 MHz
   * - Phase margin at 10 uA without mismatch
     - 57.2 deg
     - 61.9 deg
     - 52.0 deg
   * - Phase margin at 10 uA, 30 mismatch samples, least to greatest (sigma)
     - 52.5 to 59.7 deg (1.76)
     - 56.2 to 64.4 deg (2.12)
     - 48.1 to 54.7 deg (1.58)
   * - Power-down current 4 to 6 us after EN falls, clock running
     - 0.62 uA
     - 0.75 uA
     - 0.73 uA
   * - Settled power-down current, clock running
     - not settled in 90 us (0.249 uA at the end)
     - not settled in 90 us (0.345 uA at the end)
     - 0.397 uA
   * - EN's fall to within 10% of it, clock running
     - 
     - 
     - 21.6 us
   * - Power-down current 4 to 6 us after EN falls, clock stopped
     - 0.38 uA
     - 0.53 uA
     - 0.46 uA
   * - Settled power-down current, clock stopped
     - 0.0070 uA
     - 0.119 uA
     - 0.137 uA
   * - EN's fall to within 10% of it, clock stopped
     - 1010 us
     - 90.5 us
     - 34.9 us

The 100 ns load edge is twenty times faster than the specification's, and its undershoot is not held by
the undershoot row, which takes 1 us edges. The dropout is VIN less VOUT where VOUT, with VIN swept down
from 1.98 V at 450 uA, has fallen 1% below its value at 1.98 V. The settled power-down current is the
mean over the last 2 us of a run to 90 us with the clock running and to 4 ms with it stopped 16 cycles
after EN falls, and the time runs from EN's fall until the 1 us mean stays within 10% of it.

.. figure:: plots/output_impedance.png

   Output impedance at 10 and 450 uA from 100 Hz to 100 MHz at the three corners, quiet mode.

Power modes
-----------

.. list-table::
   :header-rows: 1

   * - Mode
     - Condition
     - VIN current
   * - Off
     - EN low, clock running
     - 0.73 uA at ff_hot 4 to 6 us after EN falls, 0.40 uA at ff_hot once settled, 0.55 uA in the macro held off
   * - Wake-up
     - EN high, before READY
     - the quiescent current plus the charge of the output (120 pC into 100 pF)
   * - Ready
     - EN high, READY high, load 10 uA
     - 66.7 uA at tt plus the load
   * - Ready
     - EN high, READY high, load 450 uA
     - 87.2 uA at tt plus the load

Curves
------

Every curve below was made by ``make plots`` (``scripts/plot_figures.py``) from ``signoff sim`` runs at tt,
and at every corner for the supply rejection and the line step, with the drawn blocks extracted, and each
plot names its run in its title and footer.

.. figure:: plots/wake_up.png

   Two wake-ups at tt and 450 uA: VOUT, EN, READY and BYPASS.

.. figure:: plots/load_step.png

   Load step from 10 to 450 uA and back with 1 us edges, at tt.

.. figure:: plots/noise_density.png

   Output noise density at tt and 450 uA, in quiet mode, with the filter resistor's thermal noise added.

.. figure:: plots/loop_gain.png

   Loop gain and phase at 10, 70 and 450 uA, at tt, with each load's phase margin.

.. figure:: plots/psrr.png

   Supply rejection against frequency at the three corners and 450 uA, in quiet mode.

.. figure:: plots/line_step.png

   Output for a 100 mV step of VIN from 1.62 V with 1 us edges, at the three corners and 450 uA.

.. figure:: plots/core_layout.png

   Layout of the drawn core (error amplifier, pass device and divider), 248.8 by 251.9 um, drawn by
   ``layout/tildo_core.py``.

Physical data
-------------

The macro is one layout, 482.1 by 299.1 um (144,182 um2), assembled by ``layout/tildo.py`` from the drawn
core, filter, bias and discharge and the sequencer as routed by the kit's stock flow. Every pin is on
metal 4. VIN and VSS are 4 um rings round the macro, VIN inside, on metal 4 up the sides and metal 5
across, and you can join them anywhere on either metal. The other pins are risers that end at the top
edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Position (um, from the lower left corner)
   * - VIN
     - metal 4 ring, 4 um
     - inner ring, left side at x = 6.0 to 10.0
   * - VSS
     - metal 4 ring, 4 um
     - outer ring, left side at x = 0 to 4.0
   * - VOUT
     - metal 4, 3.2 um
     - x = 176.4 to 179.6, top edge
   * - VREF
     - metal 4, 0.6 um
     - x = 324.7 to 325.3, top edge
   * - READY
     - metal 4, 0.6 um
     - x = 453.4 to 454.0, top edge
   * - CLK
     - metal 4, 0.6 um
     - x = 457.4 to 458.0, top edge
   * - EN
     - metal 4, 0.6 um
     - x = 461.4 to 462.0, top edge

``make macro`` writes the GDS (``build/layout/tildo.gds``) and a LEF abstract from Magic
(``build/layout/tildo.lef``), in which everything but the pins is an obstruction. ``xschem/tildo.sym`` is
the macro's symbol for xschem, with its pins in the order of ``cells/tildo.spice``, which is the netlist to
simulate it with.

.. figure:: plots/macro_layout.png

   Layout of the macro, drawn by ``layout/tildo.py``: the core, the filter, the bias, the discharge and
   the routed sequencer in one row, the channel above them, and the VIN and VSS rings.

Integration notes
-----------------

- Keep EN low while VIN ramps. With EN high during the ramp, the flops can start in any code, and the
  sequencer would only recover at the next EN fall.
- Place the 100 pF decoupling of the load next to VOUT. The loop is compensated for it, and its phase
  margin was shown for 100 pF only.
- The supply rejection at 450 uA is 42.5 dB at 100 kHz and 32.1 dB at 1 MHz at tt (39.5 and 28.9 dB at
  ss_cold), in the CI run of Electrical characteristics. A 100 mV step on VIN with 1 us edges moves the
  output by up to 1.48 mV at 450 uA (ss_cold, from 1.62 V), and at the oscillator's own current the
  pushing turns the step into up to 34.6 kHz of carrier (ss_cold), within the 50 kHz that a packet
  allows. Larger steps of VIN, or steps with edges faster than 1 us, were not simulated.
- At 450 uA, release of the bypass moves the output's level by at most 0.285 mV (ff_hot, Electrical
  characteristics). At light load the output can still be settling when the bypass opens (at 10 uA and
  ss_cold, Electrical characteristics). Start the ADPLL lock on READY.
- When the load falls from 450 to 10 uA in 1 us, the output rises to at most 1.2464 V (tt), under the
  1.26 V of the wake-up row at every corner, held there by the release catch, and it does not ring
  (Electrical characteristics).
- The real-number model in ``model/tildo_model.sv`` stands in for the macro in a digital simulation.
  Its parameters and their sources are given in Real-number model and logic testbenches, Parameters.
