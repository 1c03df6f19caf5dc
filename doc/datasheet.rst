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
     - Symmetric OTA with a pfet_01v8_lvt pair and a 12 uA tail, PMOS common-source second stage, 16 pF
       Miller capacitor with a 2.6 kOhm nulling resistor from VOUT to X
   * - Pass device and divider
     - 400/0.35 pfet_01v8 pass device with a 1:20 gate diode, 120 kOhm res_high_po divider, and a light-load
       bleed that fades out above about 120 uA
   * - Reference filter
     - 8 MOhm res_xhigh_po and 20 pF cap_mim_m3_1, with a transmission-gate bypass
   * - Bias
     - Beta multiplier with start-up, 2 uA into the amplifier's bias diode
   * - Discharge
     - 1.2/0.5 nfet_01v8 switch from VOUT to VSS while the regulator is off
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
     - 16 MHz. It may run at all times, because the macro gates it.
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
while EN is high and READY is low, so the sequencer draws no clock power in READY or when off.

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

READY rises 11.14 us after EN, including the synchroniser. The output is within 1% of its final value
about 5 us after EN at tt (7.2 us at ss_cold), so the release of the bypass finds it settled. Between
packets, EN must stay low for at least 3 us, which is the time that the discharge has been shown to take
at every corner.

Electrical characteristics
--------------------------

Every figure below comes from ``make signoff`` on a clean clone of commit 88a9ee7 (2026-12-20), whose
verdict was ``SIGNOFF PASS``. Typical is the tt corner. Worst is the worst over the corners that the row
names, with the corner in parentheses. The Source column says what was simulated. "Extracted core" means
the drawn core (error amplifier, pass device and divider) as its C-only extraction and every other block
as its schematic. The last two rows are stretch goals, which gate nothing. The output level of the core
alone comes from the core's own configuration in the same run.

The rows load_release, ready_time and ready_time_early, and the discharge testbench on tildo_ldo in place of
the discharge block alone, came after that run. Their figures from single runs are given in Tildo, Results.
In the discharge testbench on tildo_ldo the worst discharge is 2.19 us (ss_cold, 85 C).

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
     - 68.9 uVrms
     - 76.0 uVrms (ff_hot)
     - extracted core
   * - Enable to within 1% of final, bypass closed, 450 uA
     - at most 10 us
     - 4.96 us
     - 7.21 us (ss_cold)
     - extracted core
   * - Highest output from enable on, 450 uA
     - at most 1.26 V
     - 1.1999 V
     - 1.2002 V (ff_hot)
     - extracted core
   * - Output level, quiet mode, 10 and 450 uA, 1.62 and 1.98 V
     - 1.164 to 1.236 V
     - 1.1993 to 1.2003 V
     - 1.1990 to 1.2013 V (ff_hot)
     - extracted core
   * - Output level with mismatch, mean and 3 sigma of 30 samples
     - 1.164 to 1.236 V
     - 1.1887 to 1.2111 V
     - 1.1875 to 1.2113 V (ss_cold)
     - extracted core
   * - Undershoot, 10 to 450 uA in 1 us
     - at most 100 mV
     - 51.8 mV
     - 58.3 mV (ss_cold)
     - extracted core
   * - Phase margin at 10, 70 and 450 uA
     - at least 45 deg
     - 57.4, 58.2 and 70.0 deg
     - 57.4 deg (tt, 10 uA)
     - extracted core
   * - Phase margin at 10 uA with mismatch, 30 samples
     - at least 45 deg
     - 54.8 deg (worst sample)
     - 54.8 deg (tt, sample 20)
     - extracted core
   * - Quiescent current in READY
     - at most 100 uA
     - 70.9 uA (10 uA), 75.4 uA (450 uA)
     - tt only
     - extracted core
   * - Power-down current, clock running
     - at most 2 uA
     -
     - 0.39 uA (ff_hot only)
     - extracted core
   * - Output error from READY on
     - at most 1%
     - 0.043%
     - 0.045% (ff_hot)
     - extracted core
   * - Bias start-up to within 10%
     - at most 1 us
     - 0.082 us
     - 0.169 us (ss_cold)
     - schematic
   * - Bias start-up with mismatch, 30 samples
     - at most 1 us
     - 0.094 us (worst sample)
     - 0.094 us (tt, sample 17)
     - schematic
   * - Discharge to 10 mV into 100 pF, -20 and 85 C
     - at most 3 us
     - 0.87 and 1.30 us
     - 1.84 us (ss_cold, 85 C)
     - schematic
   * - Model wake-up time against the transistors
     - at most 10%
     - 0.26% (4.974 against 4.962 us)
     - tt only
     - model against extracted core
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
     - 0.811 ns (ss, 100 C, 1.60 V)
     - routed sequencer
   * - Sequencer slack, fast corner, 5% derate
     - at least 0 ns
     -
     - 0.226 ns (ff, -40 C, 1.95 V)
     - routed sequencer
   * - Routing, DRC and antenna violations of the sequencer
     - 0
     -
     - 0
     - routed sequencer
   * - Output level of the core alone, 450 uA
     - 1.164 to 1.236 V
     - 1.1995 V
     - 1.1992 V (ff_hot)
     - extracted core
   * - Supply rejection at 100 kHz, 450 uA (stretch)
     - at least 30 dB
     - 12.9 dB
     - 10.1 dB (ss_cold), missed
     - extracted core
   * - Release step over 20 us after release (stretch)
     - at most 1 mV
     - 0.110 mV
     - 0.137 mV (ff_hot)
     - extracted core

Power modes
-----------

.. list-table::
   :header-rows: 1

   * - Mode
     - Condition
     - VIN current
   * - Off
     - EN low, clock running
     - 0.39 uA at ff_hot
   * - Wake-up
     - EN high, before READY
     - the quiescent current plus the charge of the output (120 pC into 100 pF)
   * - Ready
     - EN high, READY high, load 10 uA
     - 70.9 uA at tt plus the load
   * - Ready
     - EN high, READY high, load 450 uA
     - 75.4 uA at tt plus the load

Curves
------

Every curve below was made by ``make plots`` (``scripts/plot_figures.py``) from ``signoff sim`` runs at tt
with the extracted core on 2026-12-20, and each plot names its run in its title and footer.

.. figure:: plots/wake_up.png

   Two wake-ups at tt and 450 uA: VOUT, EN, READY and BYPASS.

.. figure:: plots/load_step.png

   Load step from 10 to 450 uA and back with 1 us edges, at tt.

.. figure:: plots/noise_density.png

   Output noise density at tt and 450 uA, in quiet mode, with the filter resistor's thermal noise added.

.. figure:: plots/loop_gain.png

   Loop gain and phase at 10, 70 and 450 uA, at tt, with each load's phase margin.

.. figure:: plots/psrr.png

   Supply rejection against frequency at tt and 450 uA, in quiet mode.

.. figure:: plots/core_layout.png

   Layout of the drawn core (error amplifier, pass device and divider), 143.1 by 196.3 um, drawn by
   ``layout/tildo_core.py``.

Integration notes
-----------------

- Keep EN low while VIN ramps. With EN high during the ramp, the flops can start in any code, and the
  sequencer would only recover at the next EN fall.
- Place the 100 pF decoupling of the load next to VOUT. The loop is compensated for it, and its phase
  margin was shown for 100 pF only.
- The supply rejection is low above a few kHz (about 13 dB at 100 kHz and 0.2 dB at 1 MHz at tt), so
  feed VIN from a quiet rail during the packet.
- Release of the bypass moves the output by about 0.1 mV. Start the ADPLL lock on READY.
- When the load falls from 450 to 10 uA in 1 us, the output overshoots by 65.5 mV at tt (to 1.266 V) and
  settles within about 1 us. The project's own row load_release holds this peak to 1.26 V, and the present
  cells miss it at every corner (1.266 V at tt, 1.276 V at ss_cold).
- The real-number model in ``model/tildo_model.sv`` stands in for the macro in a digital simulation.
  Its parameters and their sources are given in Real-number model and logic testbenches, Parameters.
