Crossed corners
===============

The locked corners pair slow transistors with a low supply, high temperature and high passives, and
fast ones with the opposite. The specification's ranges also allow the crossings below, so each block
bench is run once at each of them, outside CI, by ``make crossed`` (``benches/crossed.py``, which
calls ``signoff sim`` with ``--at`` on the corner's own settings). A crossing keeps the rest of its
locked corner, so ss at 0 °C still has 0.665 V and passives at +15 %. Every figure is a schematic
simulation in ngspice 45 with junction geometry on every device. The logs and decks of each crossing
are kept under ``build/crossed/BENCH_CROSSING``. The locked corners stay as they are.

Figures
-------

The figures come from ``python3 benches/crossed.py --workers 5`` (``make crossed`` with five benches
at once) on commit 41d91d2, except the pi rows, which come from ``python3 benches/crossed.py
--benches pi --workers 1`` on this tree, whose pi bench reads the phase spacing only on codes reached
by one step or held (see the design failures). The cells are the same in both. Every assist crossing
had 0 vote mismatches and 0 way mismatches.

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 21 21

   * - Bench, row
     - ss at 0 °C
     - ff at 105 °C, 0.665 V
     - ss, passives -15 %
     - ff, passives +15 %
   * - channel, loss at 8 GHz (dB)
     - 15.42
     - not run: the deck has no supply
     - not run: the ladder has no scaled resistor
     - not run: the ladder has no scaled resistor
   * - ctle, peaking (dB, at least 12)
     - 16.82
     - 13.16
     - 12.22
     - 17.96
   * - ctle, worst tail Vds over vdssat on PRBS7 (mV, above 0)
     - 45.4
     - 47.8
     - 14.8
     - 120.0
   * - ctle, worst input pair Vds over vdssat on PRBS7, first and second stage (mV, above 0)
     - **-59.9**, **-65.1**
     - **-101.1**, **-51.2**
     - **-80.2**, **-24.6**
     - **-66.8**, **-85.8**
   * - assist, range (ps, at least 3.9)
     - 7.31
     - 7.62
     - 4.78
     - 12.16
   * - assist, phase of one clean vote (ps, budget 0.5)
     - 0.36
     - **0.66**
     - 0.41
     - **0.61**
   * - pi, INL (deg, at most 15)
     - 1.84
     - 3.11
     - 1.67
     - 2.57
   * - pi, step glitch (deg, at most 2.8)
     - 0.36
     - 0.27
     - 0.48
     - 0.63
   * - pi, spacing error of the four phases on codes reached by one step or held (ps, at most 1.95)
     - 1.09
     - 0.82
     - 0.99
     - 1.19
   * - pi, the same in the third cycle after a 32-code jump (ps)
     - 3.30
     - 0.29
     - 1.14
     - 1.11
   * - pi, headroom of the unit sources and of the pairs of 16 or more units (mV)
     - 84.2, 80.1
     - 48.1, **-53.6**
     - **-13.4**, **-20.3**
     - 146.6, 107.4
   * - slicer, worst offset after trim (mV, at most 12)
     - 5.13
     - 2.93
     - 2.93
     - 4.69
   * - slicer, slicers left unbracketed by the trim search
     - 3
     - 1
     - 1
     - 3

Figures in bold miss a design target. No row of the specification is missed at any crossing. Each
bold figure stands in ``signoff/pending``, the PI headroom under a key that starts with ``crossed-``,
the CTLE pairs and the vote's phase in the rows of the locked corners (``ctle-pair-headroom`` and
``cpump-phase-per-vote``). A bold headroom is short of vdssat. On every crossing a pair of one unit
runs 73 to 117 mV below its vdssat, as at the locked corners (see the design failures). In this run
a ctle crossing cost about half a CPU minute, an assist crossing 2.9 to 3.9, a pi crossing 2.8 to 4.1
and a slicer crossing 4.0 to 4.7.

The phase spacing after a 32-code jump has no target. The CDR moves the code one step an update, and
at ss and 0 °C ck0's period after the jump from 95 to 127 reads 254.1, 251.8, 250.6 and 250.2 ps
before it settles, so the third cycle still carries the drift.

The slicer bench also prints the raw offset sigma, which is 8.89 mV with ff and passives at +15 %
against the 9 to 13 mV of its row. That row sizes the threshold mismatch at the typical corner only,
and ``signoff sim --corner`` judges it at the crossing as well, so we do not count it as a miss.

CTLE peaking
------------

The peaking at 8 GHz is set mostly by the degeneration zero, 1/(2π·R3·C), which moved with the
product of the resistor and capacitor spreads while C1 made all of C. With 160 fF in C1 and both
spreads at -15 % the zero sat near 4.3 GHz instead of 2.3 GHz at the locked slow corner, and the
peaking was 10.74 dB with ss transistors and 11.86 dB with ff transistors at 105 °C and 0.665 V.
Heat and the low supply also lower the input pair's gm/Id from 20.5 to 14.5 at the second crossing.

The tails are now 6400 fins at l=20n, for their headroom (see the design failures), and their junction
capacitance, about 160 fF on each source node, carries about half of C. That half does not move with
the passives, so C1 is 88 fF and R3 328 ohm, and both crossings meet 12 dB (13.16 and 12.22 dB in the
table above). The locked corners read 15.66, 15.87 and 14.10 dB (``signoff sim ... ctle``, schematic),
against 15.20, 15.67 and 12.86 dB before. Note that the kit's cards set no junction parameters, so the
junction capacitance is the same at every corner in simulation.

An earlier mend, C1 at 210 fF with the old tails, met every crossing (12.54 dB at the worst) but
raised the locked peaking to 17.05, 17.02 and 15.07 dB, and the lane then made 3 bit errors at ss.
On the present CTLE with the weak-inversion summer, before the clocking and start-up changes of this
tree, the ss lane (``signoff sim ... lane --corner ss``) made no bit error in 272, with a 68.8 mVppd
eye.

PI code step at ff, 105 °C and 0.665 V
--------------------------------------

On the previous mixer the pi bench stopped here. The step was a settled phase step in the mixer
core, not a glitch and not the decoder. It was the same at every quadrant boundary (31 to 32, 63 to
64, 95 to 96 and 127 to 0 each moved 9.1 to 9.3 degrees in the step deck, and the reverse steps as
much), and the table deck, which drives the core's steering lines from the ideal map, showed 7.95
degrees at 31 to 32 with an INL of 7.21 degrees and a DNL of 6.1. With the steering lines held at
DC, removing the last I unit moved ck0 by 2.45 degrees and flipping the polarity switches of the now
empty I bus moved it another 6.77 degrees.

An empty bus therefore still carried a weight, and the polarity flip reversed it. A DC operating
point put only 0.07 uA on the empty bus, so the weight was dynamic, from the bus capacitance on the
tail of the pair it fed. Adding 100 fF to the I bus raised the flip step from 6.77 to 8.87 degrees, and
halving the six row switches to 128 fins lowered it only to 5.58. The weight grew with temperature,
since the table's step from 31 to 32 at ff, 0.665 V and passives at -15 % was 4.96, 6.86 and 7.95
degrees at 25, 65 and 105 °C.

The present mixer opens both polarity switches of a bus while it holds no array unit, and holds the
open bus near its tails through 100 kohm, so no bus capacitance sits on an idle tail and no empty bus
flips. In the pi run of the table above every quadrant step moves 1.95 to 2.01 degrees at this
crossing and the reverse steps 1.96 to 2.01, where one code is 2.81 degrees (the run's step deck, read
by hand), against 9.1 to 9.3 degrees before. The step glitch is 0.27 degrees. Two other ways were
tried first (see the design failures). Closing both switches of an empty bus left a step of 8.5
degrees, and an open bus without the resistors sagged to 0.20 V at ss, so that the first unit back
read 7.58 degrees in the table. With 256-fin polarity switches the open bus also cleared this
crossing, but the step glitch was 2.88 degrees here (from 32 to 33) and 6.01 at ff with passives
at +15 % (from 33 to 32), so the switches are back at 128 fins.

The loaded pairs lose their headroom at this crossing. The fast devices' lower gate-source voltage
lifts the tails, so a pair of 16 or more units runs 53.6 mV below vdsat at the peak of its swing,
where at ss it keeps 9.8 mV (``signoff sim ... pi --corner ss`` on this tree). The unit sources keep
48.1 mV. With ss devices and passives at -15 %, bias_gen's smaller resistor raises each unit from 25.9
to 32.1 uA (DC operating point at code 0, run by hand), so the tail sits at 0.209 V instead of 0.227 V
and the switches drop more. The unit sources then run 13.4 mV below vdsat and the pairs of 16 or more
units 20.3 mV.

Slicer trim at ss and 0 °C
--------------------------

At this crossing and at ff with passives at +15 % the trim search leaves three slicers unbracketed,
and one at the other two crossings, though every worst offset stays under 5.2 mV (table above). The
cause was traced on the weak-inversion summer, before the degeneration, where this crossing gave
15.61 mV, as follows. It has not been traced again on the present summer.

The trim range was not the limit. It was 125.5 mV, and the largest code found was 18 of 63. The miss
came from the error slicer of way 3. The data decision of way 2 moved the way 3 summer output by 5.3 to
6.8 mV through the tap pair of that summer, even with the tap at code zero. The in-place trim runs of
that slicer therefore saw two input levels (-7.6 and -2.3 mV), and at code -19 its flip lay between
them. The run one code past its result saw the other level, so the flip counted as not bracketed
(trim_unbracketed = 1), and the bench took the in-place summer output (-2.28 mV) against the slicer's
threshold alone at code -18 (13.33 mV). That difference is the 15.61 mV.

With the tap pair's gates of the way 3 summer tied low in copies of the last two trim decks, the way 3
summer output was -4.88 and -4.90 mV whatever way 2 decided. The same dependence showed at every
crossing (2.2 to 7.0 mV at ss and ff with passives at -15 % and +15 %, and -2.4 to -5.5 mV, the other
sign, at ff and 105 °C). At those crossings one slicer was also left unbracketed, but its threshold in
place lay close to its threshold alone, so the figure stayed small.
