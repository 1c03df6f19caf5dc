Corner crossings
================

Note that every figure on this page was taken on the first design, whose second stage was a pfet_01v8
common source, and that ``make corners`` was not run again on the present second stage. At the locked
corners the present design meets every locked row.

The locked corners pair the slow process with the low supply and cold, and the fast process with the high
supply and heat. The specification allows any supply from 1.62 to 1.98 V at any temperature from -20 to
85 C, so ``make corners`` also runs the slow and fast processes at the other ends of those ranges, with the
resistors and capacitors swapped against the devices, and the skewed processes (sf, fs) that pull the
NMOS and PMOS halves of the mirrors, the bleed replica and the transmission gate apart. It runs the
stability, accuracy, load_step, bias_startup, noise and discharge testbenches on transistors, and the
filter and discharge-leakage block testbenches (``filter_wakeup_tt``, ``filter_release_tt`` and
``discharge_leakage_tt`` in ``benches/blocks``, which take their corner from signoff). The core is
simulated as its extraction and the other blocks as schematics. It does not run the clocked testbenches
(system, power_down), the supply rejection, or the mismatch samples.

Running the crossings
---------------------

``make corners`` calls ``scripts/corners.py``, which runs ``signoff sim corners/tildo_corners.toml`` once
for each corner with every testbench, on two cores. That configuration includes ``signoff/tildo.toml`` and adds the
corners below, the block testbenches and their rows. It must stay out of ``signoff/``, because CI runs
every configuration there. Each corner's decks, logs and ``spec/table.md`` are written to
``build/corners/CORNER``, and the results table for this page to ``build/corners/table.rst``. The target
fails when a row is missed. You can run a subset with
``python3 scripts/corners.py --corners ss_hot_162,sf_27``. A whole run takes about 3.5 minutes on two
cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_198
     - ss
     - 1.98
     - -20
     - high
   * - ss_hot_162
     - ss
     - 1.62
     - 85
     - high
   * - ff_cold_198
     - ff
     - 1.98
     - -20
     - low
   * - ff_hot_162
     - ff
     - 1.62
     - 85
     - low
   * - ss_hot_198
     - ss
     - 1.98
     - 85
     - high
   * - ff_cold_162
     - ff
     - 1.62
     - -20
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -20
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 85
     - high
   * - sf_27
     - sf
     - 1.8
     - 27
     - typical
   * - fs_27
     - fs
     - 1.8
     - 27
     - typical

The first four change one end of a locked corner (``ss_cold`` at 1.98 V or 85 C, ``ff_hot`` at 1.62 V
or -20 C), and ss_hot_198 and ff_cold_162 complete the box of supply and temperature at each process.

Figures and limits
------------------

The whole-loop figures are held to the specification's limits by the rows of ``signoff/tildo.limits.toml``.
The block figures have no row of the specification, so ``corners/tildo_corners.toml`` and
``signoff/tildo.toml`` hold them to the targets below, which follow from the sequence and the power-down budget.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Reason
   * - ``filter_wakeup.settle_us``
     - filter_settle
     - at most 9 us
     - VREF_F must be within 0.1% of 0.6 V before the bypass opens, 9 us after LDO_EN rises
   * - ``filter_release.step_20us_uv``
     - filter_release_step
     - within 500 uV
     - The divider doubles a VREF_F step at the output, where the release step is held to 1 mV
   * - ``discharge.discharge_us``
     - discharge_time (in ``signoff/tildo.toml``)
     - at most 3 us
     - The output must fall below 10 mV while EN is low for 3 us in the system testbench
   * - ``discharge_leakage.vin_down_na``
     - discharge_leakage
     - at most 100 nA
     - The power-down budget allows 0.1 uA for the leakage of all the analog blocks together

Note that the output_level row sets the supply itself, so the output level at every corner is taken at
both 1.62 and 1.98 V. Note also that res_xhigh_po has no temperature coefficient in ngspice, so R_f and the
bleed's set resistor keep their 27 C value at -20 and 85 C. The swapped corners cover them instead, with
R_f from 6.8 MOhm (ss_cold_rc_low) to 9.2 MOhm (ff_hot_rc_high).

Results
-------

The figures below come from ``make corners`` on 2026-12-20, with the core simulated as its extraction and
the other blocks as schematics (6.5 CPU-minutes). Every row was met at every corner. Each figure is the
worst at that corner, except the output level, which is given as its range over load and supply. The
lowest phase margin, 52.6 deg at ff_cold_198 and 10 uA, is 4.7 deg below the schematic's figure there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Output level (V)
     - Undershoot (mV)
     - Noise (uVrms)
     - Bias start-up (us)
     - Filter settling (us)
     - Filter release step (uV)
     - Discharge time (us)
     - Discharge leakage (nA)
   * - ss_cold_198
     - 56.261
     - 1.199 to 1.2001
     - 52.944
     - 63.813
     - 0.091027
     - 1.8028
     - -28.7
     - 1.3964
     - 3.6915e-06
   * - ss_hot_162
     - 60.457
     - 1.1998 to 1.201
     - 68.804
     - 74.857
     - 0.041562
     - 2.3139
     - -15.3
     - 1.8431
     - 0.0019301
   * - ff_cold_198
     - 52.572
     - 1.1988 to 1.1998
     - 36.879
     - 62.069
     - 0.083599
     - 1.3728
     - -38.7
     - 0.95196
     - 7.1124e-06
   * - ff_hot_162
     - 60.359
     - 1.1994 to 1.2013
     - 56.462
     - 75.967
     - 0.058599
     - 1.5941
     - -20.5
     - 1.2386
     - 0.0037811
   * - ss_hot_198
     - 57.289
     - 1.1998 to 1.201
     - 64.604
     - 74.193
     - 0.1058
     - 1.8856
     - -29.4
     - 1.3964
     - 0.0020404
   * - ff_cold_162
     - 56.84
     - 1.1988 to 1.1998
     - 40.674
     - 63.577
     - 0.069211
     - 1.5431
     - -20.5
     - 1.2386
     - 6.3907e-06
   * - ss_cold_rc_low
     - 55.939
     - 1.1993 to 1.2002
     - 40.51
     - 64.043
     - 0.15868
     - 1.8279
     - -16.9
     - 1.469
     - 3.1711e-06
   * - ff_hot_rc_high
     - 60.101
     - 1.1989 to 1.2006
     - 73.126
     - 74.964
     - 0.11127
     - 1.79
     - -32.4
     - 1.1944
     - 0.0039836
   * - sf_27
     - 59.274
     - 1.1995 to 1.2005
     - 51.727
     - 69.208
     - 0.090826
     - 1.6344
     - -28.6
     - 1.2434
     - 0.00035152
   * - fs_27
     - 56.832
     - 1.1989 to 1.2002
     - 57.766
     - 69.84
     - 0.053881
     - 1.7361
     - -22
     - 1.3594
     - 3.0358e-05

Before the discharge switch was widened from 0.75 to 1.2 um, ``make corners`` on the same day (then on the
schematic netlists, without ss_hot_198 and ff_cold_162, and with the discharge block testbench) gave a discharge time of 3.11 us at ss_hot_162, with 4.8 kOhm on, which
missed the 3 us target. The widening moved no figure other than the discharge time by more than 0.001%.
With the wider switch, ``signoff sim signoff/tildo.toml power_down --corner ff_hot`` gave 0.31 uA, and
``signoff sim signoff/tildo.toml system --corner CORNER --at iload=450u`` gave wake-ups of 4.80 us (tt),
6.90 us (ss_cold) and 5.32 us (ff_hot, figures from ``benches/measure.py`` on that run's data), with every
binding row of the system testbench met as in the CI run.

The discharge case is kept in sign-off as the row discharge_time of ``signoff/tildo.toml``, which runs
``benches/discharge.sp`` at every locked corner at -20 and 85 C.
