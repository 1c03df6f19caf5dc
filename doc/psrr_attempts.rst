Supply rejection attempts
=========================

The stretch row psrr asks for at least 30 dB of rejection from VIN to VOUT at 100 kHz in quiet mode with a
450 uA load, at tt, ss_cold and ff_hot. The first design read 13.3, 10.6 and 13.6 dB on the schematic. This
page gives the cause, the three design changes that were tried against it, and the third as it was
adopted (What was adopted). The later sections record the attempts on the carrier shift from a line step
and the loop levers that met it.

Every figure of the three attempts was taken on the schematic. You can rerun the signoff figures with these
commands, with CORNER replaced by tt, ss_cold or ff_hot.

.. list-table::
   :header-rows: 1

   * - Figures
     - Command
   * - psrr_db
     - ``signoff sim signoff/tildo.toml psrr --corner CORNER --schematic``
   * - pm_deg, gm_db, ugf_khz at 10, 70 and 450 uA
     - ``signoff sim signoff/tildo.toml stability --corner CORNER --schematic --samples 0 -j 1``
   * - undershoot_mv
     - ``signoff sim signoff/tildo.toml load_step --corner CORNER --schematic --samples 0 -j 1``
   * - vout_v at 10 and 450 uA, 1.62 and 1.98 V
     - ``signoff sim signoff/tildo.toml accuracy --corner CORNER --schematic --samples 0 -j 1``
   * - vn_uvrms
     - ``signoff sim signoff/tildo.toml noise --corner CORNER --schematic --samples 0 -j 1``
   * - Phase margin and output level with mismatch
     - ``signoff sim signoff/tildo.toml stability --corner tt --schematic -j 1`` and
       ``signoff sim signoff/tildo.toml accuracy --corner CORNER --schematic -j 1``

The system and power_down testbenches were not run. The other figures come from ngspice decks built on the
same cells and the kit models of each corner, which are not kept.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it was taken
   * - Supply paths
     - The psrr circuit with the VIN pins of the amplifier's device groups, the pass device, its gate
       diode, the bias, the filter and the discharge switch split onto sources of their own. Each source
       carries 1 V AC in turn, and the contributions at VOUT add up to the whole figure.
   * - Quiescent current
     - Operating point of the accuracy circuit at tt, VIN current less the load current. On the first
       design it reads 70.5 and 75.0 uA at 10 and 450 uA, against 70.9 and 75.4 uA in the system
       testbench, so 0.4 uA is added to each estimate.
   * - Wake-up
     - Transient of tildo_ldo with BIAS_EN rising at 1 us, LDO_EN at 2 us, the bypass closed and a 450 uA
       load. The figure is the time from LDO_EN to within 1% of the final output.
   * - Noise of a new res_xhigh_po
     - Its thermal current noise (4kT/R) times its current-to-output gain from an AC run, integrated from
       10 kHz to 1 MHz, because .noise treats the kit's res_xhigh_po as noiseless.

Where the supply reaches the output
-----------------------------------

At 100 kHz on the first design, X (the second-stage gate, tied to G2) follows VIN to within 3% (+0.3 dB)
and VG to within 2% (+0.2 dB). The pass device keeps 0.018 V/V (-34.8 dB) between gate and source and the
drive device xdrive 0.032 V/V (-29.8 dB), while VOUT carries 0.215 V/V (-13.3 dB). The split-supply run
shows which VIN pin sets this.

.. list-table::
   :header-rows: 1

   * - Path from VIN
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - Source of xdrive
     - -13.5
     - -10.8
     - -13.8
   * - Gate diode and pass device together
     - -46.4
     - -42.1
     - -47.2
   * - First stage and its bias diode
     - -47.1
     - -46.5
     - -43.1
   * - Bias block
     - -66.0
     - -65.1
     - -63.4
   * - All
     - -13.3
     - -10.6
     - -13.6

The gate diode alone gives -12.6 dB and the pass device alone -12.4 dB at tt, but in opposite phase, so
the diode does its job and VG tracks VIN. The whole figure comes from xdrive, whose source is on VIN.

xdrive only keeps its current if X moves with VIN. At 100 kHz the 16 pF Miller capacitor ties X to VOUT,
which is quiet, so the first stage must push 2 pi f Cc = 10 uA into X for every volt of ripple. It does so
only in answer to an error at FB, which gives::

   VOUT / VIN = 2 pi f Cc / (gm1 beta) = f / f1, with f1 = gm1 beta / (2 pi Cc)

where gm1 is the transconductance of one side of the input pair and beta = 0.5 is the divider ratio. f1 is
497, 394 and 581 kHz at tt, ss_cold and ff_hot, which predicts 13.9, 11.9 and 15.3 dB against 13.3, 10.6
and 13.6 dB. The rejection falls at 19.8 dB a decade from -33.1 dB at 10 kHz to -13.3 dB at 100 kHz, as the
formula expects.

The loop gain at 100 kHz is 48.1 dB at 450 uA and 36.4 dB at 10 uA (tt), but it does not enter the figure,
because the ripple enters at the second-stage input, where the stability testbench breaks the loop. Only
gm1 / Cc does. For 30 dB, f1 would have to reach about 3.2 MHz, 6.8 times its value at tt and 9.4 times
at ss_cold, which puts it among the loop's unity-gain frequencies of 1.9 to 8.6 MHz. More first-stage
gain is therefore not a route to 30 dB, and each attempt below instead takes VIN out of the second stage's
input.

Attempt 1: filtered supply for xdrive
-------------------------------------

xdrive was moved from VIN onto a rail made by a native follower (nfet_03v3_nvt, 10/0.5) whose gate sits on
VIN through 4 MOhm of res_xhigh_po and 8 pF to VSS, which filters above 5 kHz. The rail was expected to
carry about -26 dB of the ripple.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - First design
   * - psrr_db
     - 16.7
     - 23.2
     - 14.1
     - 13.3, 10.6, 13.6
   * - Worst phase margin (deg)
     - 62.3
     - 67.2
     - 62.9
     - 62.1, 65.2, 62.8
   * - Undershoot (mV)
     - 55.8
     - 81.3
     - 54.8
     - 50.0, 56.2, 53.1
   * - Output noise (uVrms)
     - 71.9
     - 71.5
     - 77.0
     - 68.9, 64.9, 76.1

The output level stayed within 1.1985 to 1.2013 V and the quiescent current did not change. The native
device runs at only 7 to 79 mV gate to source at a few microamperes, so its drain-source voltage is as small
and it sits in triode. The rail then follows VIN (-3.5 dB at tt, -13.4 dB at ss_cold, -0.5 dB at ff_hot).
A regular or low-threshold follower would drop 0.6 to 0.8 V, which leaves xdrive no headroom at ss_cold.
The attempt was dropped.

Attempt 2: second-stage pair against VREF_F
-------------------------------------------

xdrive was replaced by a pfet_01v8_lvt pair in its own well on a tail copied from IBIAS. One side has its
gate on X and its drain on the drive diode, as before. The other has its gate on VREF_F and its drain on VSS.
The drive current then depends on X against VREF_F and on the tail current, and not on VIN. With 8/1 devices
and a 12 uA tail the figures were 31.4, 24.1 and 32.1 dB. At ss_cold the pair needs 0.71 V from gate to
source, which left the tail 0.31 V and out of saturation. A 24 uA tail and 64/1 devices give the figures
below.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - psrr_db
     - 36.9
     - 31.7
     - 36.1
   * - Worst phase margin (deg)
     - 60.1
     - 64.0
     - 60.3
   * - Undershoot (mV)
     - 50.9
     - 62.3
     - 51.2
   * - Output level (V)
     - 1.1984 to 1.2008
     - 1.1985 to 1.2009
     - 1.1975 to 1.2012
   * - Output noise (uVrms)
     - 141.8
     - 156.7
     - 154.8

The quiescent current rises to about 94.5 uA at 10 uA and 94.0 uA at 450 uA (operating point), and the wake-up
takes 3.73, 5.36 and 4.73 us after LDO_EN against 3.63, 5.72 and 4.18 us. The noise row fails. Of the
134 uVrms that .noise finds at tt, the devices of the bias block give 87 (xpair_unit), 45 and 44 (the two
mirror devices) and 42 uVrms (the output sink). The tail copies the bias current twelve times, and the pair hands the
drive branch its share of the bias noise, which the symmetric first stage had rejected as common mode. The
same path carries the bias current's supply sensitivity of 0.65 uA/V. The attempt was not kept.

Attempt 3: second-stage pair with a filtered tail gate
------------------------------------------------------

Attempt 3 keeps the pair of attempt 2 and feeds the tail gate from IBIAS through 8 MOhm of res_xhigh_po,
with 0.5 pF to VIN beside the tail's own gate capacitance. Above about 20 kHz the tail gate holds its
source-gate voltage and no longer follows the bias current. A pfet_01v8 switch shorts the resistor while
LDO_EN is low. The bias is enabled 1 us before LDO_EN, so the tail gate has settled when the regulator
starts.

Two sizings came first. With 4 MOhm and 8 pF the rejection was 42.4, 36.4 and 39.5 dB, but the 8 pF hung
on IBIAS while LDO_EN was low, the 2 uA bias could not charge it in 1 us, and VOUT stayed below 35 mV for
12 us after LDO_EN at tt and ss_cold. With 0.5 pF and the resistor legs over the substrate, the tail gate
still carried 55% of the IBIAS ripple at 100 kHz, because the legs couple it to VSS (33.4 dB at ss_cold).
The legs now sit in an n-well on VIN, which gives the figures below.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - psrr_db
     - 42.5
     - 36.3
     - 40.0
     - at least 30
   * - Phase margin at 10, 70, 450 uA (deg)
     - 60.1, 61.6, 73.3
     - 64.0, 64.9, 76.8
     - 60.3, 61.9, 72.9
     - at least 45
   * - Gain margin, worst (dB)
     - 17.4
     - 18.4
     - 17.3
     -
   * - Undershoot (mV)
     - 50.9
     - 62.3
     - 51.2
     - at most 100
   * - Output level (V)
     - 1.1984 to 1.2008
     - 1.1985 to 1.2009
     - 1.1975 to 1.2012
     - 1.164 to 1.236
   * - Output level with mismatch, 3 sigma (V)
     - 1.1865 to 1.2119
     - 1.1868 to 1.2135
     - 1.1848 to 1.2104
     - 1.164 to 1.236
   * - Output noise, testbench (uVrms)
     - 70.4
     - 68.2
     - 78.2
     - at most 120
   * - Output noise with the tail filter resistor (uVrms)
     - 71.1
     - 69.4
     - 78.8
     - at most 120
   * - Wake-up from LDO_EN to 1% (us)
     - 3.73
     - 5.41
     - 4.73
     -

The worst phase margin with mismatch at tt and 10 uA is 56.8 deg (58.8 deg on the first design). The
quiescent current at tt is about 94.5 uA at 10 uA and 94.0 uA at 450 uA, against at most 100 uA. The first
design's gain margin was 21 to 22 dB. The tail filter resistor adds 9.8, 13.0 and 10.2 uVrms, which the
noise testbench does not see because the kit's res_xhigh_po is noiseless in .noise. In power-down the
analog blocks draw 61 nA from VIN at ff_hot against 36 nA before.

At ss_cold the rest of the ripple now comes from the gate diode and pass device together (-40.4 dB) and
from the first stage with the tail (-43.9 dB). A load step from 10 to 450 uA moves X by 0.15 V, and the
pair's gate capacitance on VREF_F carries 0.16 mV of that onto the filtered reference, which then decays
with the reference filter's time constant.

Attempt 3 met 30 dB at every corner on the schematic and held every row that was run there, with a
quiescent current of about 94.5 uA at tt estimated from the operating point.

What was adopted
----------------

The error amplifier now carries attempt 3, changed where the drawn core, the noise at 1 MHz, the wake-up
and the quiescent budget needed it (design notes, Second stage and supply rejection).

.. list-table::
   :header-rows: 1

   * - Part
     - Attempt 3
     - Adopted
   * - Second-stage pair
     - 64/1 a side, pfet_01v8_lvt
     - the same, in its own n-well tied to its tail
   * - Tail
     - 24 uA
     - 20 uA, ten copies of the IBIAS diode
   * - Drive diode and VG sink
     - nfet_01v8, 1:4
     - nfet_01v8_lvt, 1:4, for the pair's headroom at ff_hot
   * - Tail gate filter
     - 8 MOhm, 0.5 pF
     - 8 MOhm in an n-well on VIN, 1 pF to VIN, quiet_bias drawn between the VIN and IBIAS tracks
   * - Filter switch
     - pfet_01v8, shorted while LDO_EN is low
     - 2/0.35 pfet_01v8_lvt, shorted while BYPASS is high, so the tail follows IBIAS through the whole
       wake-up
   * - Gate ratio of the pass device
     - 1:20
     - 1:25, which saves 5 uA at full load
   * - Miller capacitor
     - 16 pF
     - 20 pF, for the noise density at 1 MHz, with a release catch for the load release

The figures below are from ``signoff sim`` runs on commit 846bfcc with the core simulated as its
extraction. The filter, bias and discharge were schematics, and the sequencer was not in these runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Rejection at 100 kHz (dB)
     - 37.8
     - 32.4
     - 40.8
   * - Rejection at 1 MHz (dB)
     - 27.2
     - 24.2
     - 28.5
   * - Output step for 100 mV on VIN from 1.62 V, 450 uA (mV)
     - 2.43
     - 3.26
     - 1.96
   * - The same from 1.88 V (mV)
     - 1.86
     - 2.32
     - 1.55
   * - Output noise, 10 kHz to 1 MHz (uVrms)
     - 59.4
     - 55.3
     - 64.6
   * - Output noise density at 1 MHz at the oscillator's current (nV/rtHz)
     - 41.2
     - 36.3
     - 47.8

The rejection is 45 to 48 dB up to 10 kHz at the three corners, falls to the figures above, and stays
between 23 and 28 dB from 1 to 10 MHz, with its lowest point (23.4 dB at ss_cold) near 6 MHz.

Carrier shift from a line step
------------------------------

The row carrier_line holds the carrier shift that a 100 mV supply step with 1 us edges gives through
the oscillator's pushing, K times the output excursion, to at most 50 kHz. With the error amplifier of What
was adopted it was met at tt (36.3 kHz) and ff_hot (19.6 kHz, stepping from 1.88 V) and missed at
ss_cold, where K is largest (22.5 MHz/V) and the loop gain near 100 to 300 kHz smallest. These attempts
were recorded on the extracted core with the pushing testbench at ss_cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - carrier_line_khz at ss_cold
     - Result
   * - 1. Tail filter at 2 pF, quiet_bias between VIN and IBIAS, the tail and its switch in the filter's well
     - 60.5
     - kept in part; the capacitor later went back to 1 pF for the wake-up
   * - 2. Tail filter capacitor at 4 pF
     - 54.7
     - dropped, because IBIAS then slewed too slowly at wake-up
   * - 3. Pass device widened from 400 to 480 um
     - 55.1
     - dropped, no gain and 2 deg less phase margin
   * - A 14 uA first stage
     - 49.7
     - dropped, 44.5 deg of phase margin at ff_hot and 10 uA, under the locked 45 deg

With every drawn block extracted the design of that time read 73.4 kHz at ss_cold (3.26 mV at
22.5 MHz/V). The figure followed the loop gain near 100 to 300 kHz, which the phase margin at 10 uA
bounded from above and the carrier noise at 1 MHz, which had 0.3 dB of margin at ss_cold, bounded from
below. The loop levers below met it.

Loop levers at the oscillator's load
------------------------------------

The light-load margin, the line step and the carrier noise pull the loop's gain in opposite directions,
so the levers were taken one at a time and each was kept or dropped on its figures. Unless a
``signoff sim`` run is named, the figures come from ngspice decks built on the same cells, the extracted
filter, bias and discharge and the kit models of each corner, which are not kept. "Schematic" or
"extracted" names the core that they simulated. The line step is the larger excursion of a 100 mV VIN
step up and back down with 1 us edges at ss_cold and 450 uA, and the quiescent current is the operating
point's VIN current less the load, which reads about 6 uA above the system testbench's figure because the
testbench subtracts the sink's own current.

.. list-table::
   :header-rows: 1
   :widths: 34 44 22

   * - Change
     - Figures
     - Result
   * - 1. First-stage tail of 3 uA fixed, 9 uA more while BYPASS is high, and a 1:50 copy of the pass
       current (lever 1), schematic
     - phase margin at ff_hot and 10 uA 55.2 to 69.8 deg; line step 2.38 to 1.95 mV; rejection at 100 kHz
       35.2 to 37.3 dB; quiescent current at tt +1.9 uA at 450 uA and -19.0 uA at 10 uA; but the load
       release reached 1.269 V and the undershoot 86.5 mV at ss_cold
     - kept, with lever 3 for the release
   * - 2. C_ff of 10 pF across the divider's top half, with 1 (lever 3), schematic
     - phase margin at ff_hot and 10 uA 69.8 to 63.7 deg; line step 1.95 to 1.66 mV; device noise at 1 MHz
       at ff_hot 47.4 to 34.6 nV/rtHz and over the band 64.3 to 50.6 uVrms; load release 1.254 V and
       undershoot 75.2 mV at ss_cold
     - kept
   * - 3. Miller capacitor 20 to 16 pF, with 1 and 2, schematic
     - line step 1.66 to 1.43 mV; phase margin at ff_hot and 10 uA 63.7 to 61.4 deg
     - kept
   * - 4. Tracking at 1:33 instead of 1:50, schematic
     - line step 1.33 mV; quiescent current at tt and 450 uA +10.3 uA
     - dropped, over the quiescent aim
   * - 5. An ideal current in place of the bias output, so nothing on IBIAS follows VIN (lever 2), on the
       first design
     - rejection at 100 kHz at ss_cold +0.1 dB on the schematic and +0.2 dB on the extracted core
     - dropped, so tildo_bias keeps its output device
   * - 6. The extraction's supply path (lever 2), found by deleting the extracted capacitors of one net at
       a time from the first design's core
     - only quiet_bias's capacitors mattered: without them the rejection at ss_cold rose from 32.0 to 35.0
       dB (the schematic's 35.2). quiet_bias had 23.5 fF to VSS and 55 fF to VIN on 1 pF, so the
       second-stage tail's source-gate voltage followed VIN by about 3%. The drawing now turns the filter
       legs so that their ends lie beside the tail, runs an n-well on VIN under the channels either side
       of the filter row, and raises the filter capacitor to the top of its row, so its plate reaches the
       channel without a long stub. quiet_bias then has 5.6 fF to VSS, and the extraction costs 0.97,
       0.76 and 0.57 dB at ss_cold, tt and ff_hot (39.97 against 39.00, 42.92 against 42.16, 43.78
       against 43.21 dB), against 3.2 dB before
     - kept
   * - 7. The drive node's wiring, found the same way at ff_hot and 10 uA
     - on the first design's extraction the drive node's 67 fF of wiring cost 5.5 deg and VG's 2.1 deg of
       the 8.5 deg that the extraction lost (55.7 against 47.2 deg). The drive branch now sits at the
       spine end of its rows, and every row above the capacitors is pushed against the spine, which
       leaves the drive node 33 fF
     - kept
   * - 8. Gate ratio 1:25 to 1:28.6 (lever 4), schematic
     - quiescent current -2.5 uA at 450 uA; line step 1.38 to 1.33 mV; undershoot 70.2 to 67.2 mV;
       phase margin at ff_hot and 10 uA -2.1 deg
     - kept
   * - 9. Second-stage tail 20 to 16 uA, schematic
     - quiescent current -4.0 uA; line step +6%; noise at 1 MHz at ss_cold 28.4 to 30.4 nV/rtHz
     - dropped, for the noise
   * - 10. First-stage up branch at half current (copy 6/12, pull-up 8/4), schematic
     - quiescent current -3.4 uA; the output moved by up to +15 mV (ss_cold, 10 uA) from the mirror's
       ratio error; noise at 1 MHz +5%
     - dropped
   * - 11. Miller capacitor 16 to 15 pF and the release catch 100 to 120 units, schematic
     - line step -4.4%; load release at tt 1.2487 to 1.2454 V; phase margin at ff_hot and 10 uA -0.9 deg
     - kept
   * - 12. Tracking at 1:53 instead of 1:50
     - quiescent current -1.5 uA at 450 uA, for the quiescent aim of 88 uA
     - kept

The adopted design gives, in the CI run on a clean clone of commit 1c3699c with every drawn block
extracted: carrier_line 34.6 kHz at ss_cold (19.4 at tt, 11.9 at ff_hot), carrier_noise -126.19 dBc/Hz,
rejection at 100 kHz 39.5 dB, phase margin at least 52.0 deg and at least 48.1 deg in the 90 mismatch
samples at 10 uA, and the load release at most 1.2464 V. The row left the pending list. The boost of
change 1 was later raised to 27 uA and ended by a timer a few us into SETTLE, so that its offset step does
not land on the release (design notes, Release step from the wake-up boost). The design notes (Loop margins
at the oscillator's load) give the operating point and the noise breakdown.
