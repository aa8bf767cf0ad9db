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

The table holds the runs on the cells of this tree, before the summer's degeneration went from 5 to
3.5 kohm. The ctle rows come from ``python3 benches/crossed.py --benches ctle --workers 1`` on the
CTLE with 6400-fin tails, the channel row from ``python benches/crossed.py --workers 2 --benches
ctle,channel``, the pi rows from ``python benches/crossed.py --workers 1 --benches pi`` on the mixer
with headroom, and the assist row from ``python benches/crossed.py --workers 1 --benches assist`` on
the same mixer (7.45, 5.50, 4.24 and 12.52 ps on the previous mixer). Every assist crossing had 0
vote mismatches. The slicer row at ss and 0 °C is from ``signoff sim signoff/gangtrack.toml slicer
--corner ss --at temp=0`` on the degenerated summer at 3.5 kohm (this tree); it gave 8.98 mV
(15.61 mV on the weak-inversion summer), a raw sigma of 9.87 mV and a trim range of 125.7 mV, with
one slicer still unbracketed. The other three slicer crossings are from ``SLICER_WORKERS=2 python
benches/crossed.py --workers 1 --benches slicer`` on the weak-inversion summer and were not run again
on the degenerated one.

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
     - 16.78
     - 13.14
     - 12.19
     - 17.92
   * - ctle, worst tail Vds over vdssat on PRBS7 (mV, above 0)
     - 45.5
     - 47.9
     - 14.8
     - 120.1
   * - assist, range (ps, at least 3.9)
     - 7.10
     - 7.45
     - 4.65
     - 11.97
   * - pi, INL (deg, at most 15)
     - 2.26
     - 4.31
     - 2.35
     - 3.17
   * - pi, step glitch (deg, at most 2.8)
     - 0.78
     - 0.86
     - 0.63
     - 1.83
   * - pi, spacing error of the four phases (ps, at most 1.95)
     - 1.31
     - 1.01
     - 0.96
     - 1.35
   * - pi, headroom of the unit sources and of the pairs of 16 or more units (mV)
     - 84.2, 82.4
     - 48.1, **-52.8**
     - **-13.3**, **-18.5**
     - 146.6, 108.2
   * - slicer, worst offset after trim (mV, at most 12)
     - 8.98
     - 2.34
     - 3.81
     - 5.41

Figures in bold miss their row or a design target. Each stands in ``signoff/pending`` under a key
that starts with ``crossed-``. The headroom has no row of its own, and a bold headroom is short of
vdssat. On every crossing a pair of one unit runs 73 to 117 mV below its vdssat, as at the locked
corners (see the design failures). A pi run costs 3.6 to 4.0 CPU minutes a crossing (its table and
step decks side by side), a slicer run 9.5 to 9.7 and a ctle run about half a minute.

The slicer bench also prints the raw offset sigma, which is 8.96 mV with ff and passives at +15 %
against the 9 to 13 mV of its row. That row sizes the threshold mismatch at the typical corner only,
and ``signoff sim --corner`` judges it at the crossing as well, so we do not count it as a miss.

CTLE peaking
------------

The peaking at 8 GHz is set mostly by the degeneration zero, 1/(2π·R3·C), which moved with the
product of the resistor and capacitor spreads while C1 made all of C. With 160 fF in C1 and both
spreads at -15 % the zero sat near 4.3 GHz instead of 2.3 GHz at the locked slow corner, and the
peaking was 10.74 dB with ss transistors and 11.86 dB with ff transistors at 105 °C and 0.665 V.
Heat and the low supply also lower the input pair's gm/Id from 20.5 to 14.5 at the second crossing.

The tails are now 6400 fins at l=20n, for their headroom (see the design failures), and their
junction capacitance, about 160 fF on each source node, carries about half of C. That half does not
move with the passives, so C1 is 88 fF and R3 328 ohm, and both crossings meet 12 dB (13.14 and
12.19 dB above). The locked corners read 15.66, 15.87 and 14.10 dB (``signoff sim ... ctle``,
schematic), against 15.20, 15.67 and 12.86 dB before. Note that the kit's cards set no junction
parameters, so the junction capacitance is the same at every corner in simulation.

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
open bus near its tails through 100 kohm, so no bus capacitance sits on an idle tail and no empty
bus flips. In the pi run of the table above every quadrant step moves 2.04 to 2.09 degrees at this
crossing, the reverse steps 1.98, and the steps next to them 2.46 (step deck, schematic), against
9.1 to 9.3 degrees before. The step glitch is 0.86 degrees. Two other ways were tried first (see the
design failures). Closing both switches of an empty bus left a step of 8.5 degrees, and an open bus
without the resistors sagged to 0.20 V at ss, so that the first unit back read 7.58 degrees in the
table. With 256-fin polarity switches the open bus also cleared this crossing, but the step glitch
was 2.88 degrees here (from 32 to 33) and 6.01 at ff with passives at +15 % (from 33 to 32), so the
switches are back at 128 fins.

The loaded pairs lose their headroom at this crossing. The fast devices' lower gate-source voltage
lifts the tails, so a pair of 16 or more units runs 52.8 mV below vdsat at the peak of its swing,
where at ss it keeps 11.3 mV. The unit sources keep 48.1 mV. With ss devices and passives at
-15 %, bias_gen's smaller resistor raises each unit from 25.9 to 32.1 uA (DC operating point at code
0, run by hand), so the tail sits at 0.209 V instead of 0.227 V and the switches drop more. The unit
sources then run 13.3 mV below vdsat and the full pairs 18.5 mV.

Slicer trim at ss and 0 °C
--------------------------

This section explains the 15.61 mV of the weak-inversion summer. On the degenerated summer the same
crossing gives 8.98 mV with one slicer still unbracketed (run named above), so the row is met there,
but the dependence of a summer output on the previous way's decision through the tap pair stays.

The trim range is not the limit. It is 125.5 mV, and the largest code found is 18 of 63. The miss comes
from the error slicer of way 3. The data decision of way 2 moves the way 3 summer output by 5.3 to
6.8 mV through the tap pair of that summer, even with the tap at code zero. The in-place trim runs of
that slicer therefore saw two input levels (-7.6 and -2.3 mV), and at code -19 its flip lay between
them. The run one code past its result saw the other level, so the flip counted as not bracketed
(trim_unbracketed = 1), and the bench took the in-place summer output (-2.28 mV) against the slicer's
threshold alone at code -18 (13.33 mV). That difference is the 15.61 mV.

With the tap pair's gates of the way 3 summer tied low in copies of the last two trim decks, the way 3
summer output was -4.88 and -4.90 mV whatever way 2 decided. The same dependence shows at every
crossing (2.2 to 7.0 mV at ss and ff with passives at -15 % and +15 %, and -2.4 to -5.5 mV, the other
sign, at ff and 105 °C). At those crossings one slicer is also left unbracketed, but its threshold in
place lies close to its threshold alone, so the figure stays small.
