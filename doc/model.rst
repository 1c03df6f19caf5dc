Real-number model and logic testbenches
=======================================

The real-number model (``model/tildo_model.sv``) stands in for the macro in Icarus Verilog. It has the
ports of tildo, with VIN, VSS, VREF and VOUT as ``real`` ports. It contains the sequencer RTL
(``rtl/tildo_seq.sv``) unchanged, whose clock gate is the kit's own functional model of
sky130_fd_sc_hd__dlclkp_1, read at compile time from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog``.
The analog state is advanced on a fixed time step of 10 ns.

Equations
---------

The reference filter follows VREF with the time constant tau_bypass_us while BYPASS is high and with
tau_filter_us while it is low. The output target is vout_v times the filtered reference over 0.6 V, and
never above VIN.

The loop is on while LDO_EN is high and the bias is up, which is t_bias_us after BIAS_EN rises. From the
moment the loop turns on, the output moves linearly to 90% of the target and reaches it t_rise_us later,
from whatever value it started at. It then approaches the target exponentially with tau_settle_us and
tracks it with the same time constant for as long as the loop stays on. An output already at or above
90% of the target when the loop turns on skips the ramp. While LDO_EN is low the output decays to VSS with
tau_discharge_us, and with LDO_EN high and the bias not yet up it holds.

The noise is a seeded sequence of normal draws (``$dist_normal``), one a step, passed through a one-pole
filter with its corner at f_noise_hz. Its gain is set from the band power of the sampled filter, which is
known in closed form, so that the rms from 10 kHz to 1 MHz equals vn_uvrms. The noise is added to the
output while the loop is on.

Parameters
----------

Every parameter is a real that you can set on the ``vvp`` command line as ``+name=value``. A value that is
not a number, or that would give no output or a NaN (a time constant at or below 0, for example), stops
the run. The defaults are the typical figures at tt and 450 uA that the model bench (below) printed as its
parameters in ``signoff sim signoff/tildo.toml model --corner tt`` on commit d576b93, rounded, and R_f C_f
for the filter.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Unit
     - Default
     - Meaning
     - Source of the default
   * - ``step_ns``
     - ns
     - 10
     - Time step, at most 100 ns
     -
   * - ``vout_v``
     - V
     - 1.199
     - Output level at VREF = 0.6 V
     - the model bench's level run, 1.19903 V
   * - ``t_bias_us``
     - us
     - 0.104
     - Bias start-up after BIAS_EN rises
     - the model bench's bias run, 0.104466 us
   * - ``tau_bypass_us``
     - us
     - 0.242
     - Filter time constant with the bypass closed
     - the model bench's rise run, 0.24233 us
   * - ``tau_filter_us``
     - us
     - 160
     - Filter time constant with the bypass open
     - R_f C_f, 8 MOhm times 20 pF
   * - ``t_rise_us``
     - us
     - 1.667
     - Loop on to 90% of the target
     - the model bench's rise run, 1.66691 us
   * - ``tau_settle_us``
     - us
     - 0.744
     - Settling and tracking time constant
     - the model bench's rise run, 0.743592 us
   * - ``tau_discharge_us``
     - us
     - 0.0717
     - Discharge time constant
     - the model bench's rise run, 0.0716722 us
   * - ``vn_uvrms``
     - uVrms
     - 46.7
     - Output noise from 10 kHz to 1 MHz
     - the model bench's noise run, 46.6776 uVrms
   * - ``f_noise_hz``
     - Hz
     - 119e3
     - Corner of the one-pole noise shape
     - the model bench's noise run, 118809 Hz
   * - ``seed``
     - 
     - 1
     - Seed of the noise sequence (an integer)
     -

Each run of the model bench is on the sign-off netlist, with the drawn blocks extracted (Model bench,
below). The model bench does not use these defaults: it sets every parameter from its own block runs at
the corner.

Running one packet
------------------

``model/tildo_packet.sv`` runs the model over one 368 us packet. CLK runs at 16 MHz and VIN is 1.8 V. EN
is driven low at 1 ns, so that its fall from X resets the sequencer, and rises at 2.015 us, 15 ns after a
clock fall. VREF is held at 0 V until EN rises and then steps to 0.6 V, as in the transistor testbenches,
so C_f starts empty. It stays high for 368 us, and the run ends 3 us after it falls. You run
it with the defaults, or with any parameters, as follows::

   python3 scripts/logic.py --packet
   python3 scripts/logic.py --packet +t_rise_us=2.5 +vn_uvrms=80 +seed=3
   make packet PACKET_ARGS="+t_rise_us=2.5 +seed=3"

The output is sampled at every step of the model. From EN's rise to its fall, the packet also writes
each sample with the levels of EN and READY to ``tildo_packet_wake.dat`` in the run folder (the plusarg
``+wake_file`` names another path). A row is added at each edge with the new level, so that the edges are
exact. ``scripts/logic.py`` reads this record and takes ``t_wake_us`` from it with the wake-up rule of
``benches/measure.py``, which the system and model benches use too. The figures are printed as
``name = number`` lines, and none is printed when one cannot be measured. The values in the last column
come from ``python3 scripts/logic.py --packet`` on commit 9fd62b6.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
     - With the defaults
   * - ``t_wake_us``
     - EN rise to the output's last exit from its final value +-1%, interpolated between samples and
       searched up to EN's fall. The final value is the mean over the 1 us after READY rises.
     - 4.520
   * - ``vout_v``
     - Mean from READY to EN falling
     - 1.19899
   * - ``vn_uvrms``
     - Rms from 10 kHz to 1 MHz from READY to EN falling, band-limited to match the parameter. The mean is
       removed from the longest power-of-two record that ends at EN falling (32,768 samples, 327.68 us), a
       Hann window is applied, and the FFT bins in the band are summed and scaled by the window's mean
       square.
     - 49.00
   * - ``t_ready_us``
     - EN rise to READY rise
     - 11.141
   * - ``vout_off_v``
     - Output 3 us after EN falls
     - 8.1e-19

Note that vn_uvrms scatters by about 5% from seed to seed, because the record holds only about 320 bins in
the band.

Logic testbench
---------------

``tests/logic/tildo_logic_tb.sv`` drives the model and counts every failed check in ``failures``. It sets
the model to the slowest edge that the specification allows. When LDO_EN rises it sets t_rise_us so that
the output first enters its window of 1.164 to 1.236 V exactly 10 us after EN rose, whatever the sequencer
did before. It then checks the following at every clock rise and every step of the model:

* BIAS_EN, LDO_EN, BYPASS and READY against the state table in every state, and no unused state code.
* BIAS 3 clock rises after EN, 16 cycles of BIAS, 144 of SETTLE, 16 of RELEASE, and READY 179 clock rises
  after EN.
* READY only with the output in its window, and the output in its window for as long as READY is high.
* The output's window entry 10 us after EN (within 20 ns) at every READY.
* No gated clock edge while EN is low or in READY.
* At every EN fall, READY, LDO_EN and BIAS_EN low, BYPASS high and the state OFF 0.5 ns later, and the output
  below 10 mV 3 us later.

EN is dropped in READY and in each earlier state (OFF after the synchroniser has released, BIAS, SETTLE and
RELEASE), and each time the next EN rise must run the whole sequence again. A 3 ns low glitch in READY, a
3 ns high pulse in OFF with the clock low, and a 4 ns high pulse across a clock rise must each leave every
flop and the clock gate's latch known, the state OFF and READY low until a whole sequence has run.

Reset test
----------

``tests/logic/tildo_reset_tb.sv`` starts with every flop and the clock gate's latch unknown, as Icarus
leaves them, and forces nothing. EN stays unknown for 1 ns, before the first clock edge, then falls with
the clock running for four cycles, and rises. From the EN fall on, it counts in ``unknown_outputs`` every X
or Z on READY, BIAS_EN, LDO_EN and BYPASS, and every NaN on VOUT, at both edges of every clock cycle for
14 us.

EN is held unknown for only 1 ns because the clock gate passes X edges while EN is unknown. The flops then
take the non-reset branch and settle to known values before any reset, which would hide a flop without a
reset.

Running the testbenches
-----------------------

``make logic`` (``python3 scripts/logic.py``) compiles and runs both testbenches with ``iverilog -g2012``
and ``vvp``, prints their progress and then both figures. It exits with an error and prints no figure when
a tool or a kit file is missing, a compile fails, a run stops with an error or times out, or a log lacks
its figure line. The sign-off command bench ``logic`` runs the same script, and the rows logic_bench and
logic_reset hold both figures at 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result in ``make signoff`` on commit 88a9ee7
   * - ``failures``
     - 0
     - 0, in 9,337 checks
   * - ``unknown_outputs``
     - 0
     - 0, over 455 clock edges

The planted fault ``tests/faults/settle_count_short.patch`` casts the compare that ends SETTLE to 7 bits,
so SETTLE ends after 16 cycles and READY rises 3.14 us after EN. In the fault check of the same run, the
logic testbench printed ``failures = 46`` on the patched copy.

Model bench
-----------

The sign-off bench ``model`` (``benches/model.py``) sets the model's parameters from block runs at the
corner, runs the model over one packet, and compares its wake-up time with its own transistor run of the
whole macro. The blocks come from the sign-off netlist, so the core, the filter, the bias and the
discharge are their C-only extractions and the sequencer is its routed netlist. Each run is a deck in
``benches/model``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - ``level.sp``
     - tildo_ldo in quiet mode at 450 uA, operating point
     - vout_v
   * - ``noise.sp``
     - the leaves wired as tildo_ldo, quiet mode, 450 uA, .noise with the filter resistor's noise added as
       in the noise testbench
     - vn_uvrms, and f_noise_hz as the corner of the one-pole spectrum with the same power from 10 kHz to
       1 MHz and the same density at 10 kHz
   * - ``bias.sp``
     - tildo_bias into the amplifier's bias diode
     - t_bias_us (to within 10%)
   * - ``rise.sp``
     - tildo_ldo at 450 uA with the bypass closed, VREF stepped at the start, the bias enabled at 1 us and
       LDO_EN high from 2 to 12 us, so that IBIAS has the 1 us of the BIAS state to settle, as in the macro
     - tau_bypass_us (VREF_F to 63%), t_rise_us (LDO_EN to 90% of the final output), tau_settle_us (the
       time from 90% to 1% over ln 10), tau_discharge_us (LDO_EN low to 10%, over ln 10)
   * - ``wakeup.sp``
     - tildo with the sequencer, EN and VREF stepped at 1 us as in the system testbench, to 13.3 us, which
       is 1.16 us past READY and enough for the final value. The run is kept this short because the clocked
       transient is costly.
     - none. The transistors' own wake-up time by the packet's rule, searched to the end of the run

The model's wake-up time is held to the transistors' as ``wakeup_error_pct``, the difference over the
transistors' time, at most 10% at tt (the row model_wakeup). tau_filter_us keeps its default, R_f C_f,
because no row depends on the packet's slow drift. No parameter is taken from the wake-up run.

``signoff sim signoff/tildo.toml model --corner tt`` on commit d576b93 gave vout_v = 1.1990 V,
vn_uvrms = 46.68 as the parameter (48.98 uVrms over the packet) with f_noise_hz = 119 kHz,
t_bias_us = 0.104, tau_bypass_us = 0.242, t_rise_us = 1.667, tau_settle_us = 0.744 and
tau_discharge_us = 0.0717. The model settled 4.519 us after EN against 4.479 us on the transistors, an
error of 0.90%, the figure of the row model_wakeup in the CI run on commit 1c3699c.
