Crossed corners
===============

The locked corners pair slow transistors with a low supply, high temperature and high passives, and
fast ones with the opposite. The specification's ranges also allow the crossings below, so each block
bench was run once at each of them, outside CI, by ``make crossed`` (``benches/crossed.py``, which
calls ``signoff sim`` with ``--at`` on the corner's own settings). Every figure is a schematic
simulation in ngspice 45 with junction geometry on every device; the logs are under
``build/crossed``. The locked corners stay as they are.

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
     - 16.79
     - **11.86**
     - **10.74**
     - 17.96
   * - assist, range (ps, at least 3.9)
     - 7.45
     - 5.50
     - 4.24
     - 12.52
   * - pi, INL (deg, at most 15)
     - 2.53
     - **bench stopped**: the step from 31 to 32 moved 10.2 degrees
     - 4.11
     - 3.26
   * - slicer, worst offset after trim (mV, at most 12)
     - **15.54**
     - 2.34
     - 3.81
     - 5.34

Figures in bold miss their row or stopped the bench. Each stands in ``signoff/pending`` under a key
that starts with ``crossed-``. The assist row was run again after the varactor change and is met at
every crossing; the other rows are from the cells before that change.

The CTLE loses peaking both where fast transistors run hot at the low supply (11.86 dB) and where
slow transistors meet low passives (10.74 dB); the causes have not been analysed yet. A peaking code
on the degeneration, adapted with the tap, is the fix we expect to try first.

The assist's range fell to 1.49 and 1.32 ps wherever the PI output common mode was low for the
varactors, as at the locked slow corner. With the varactor gates AC-coupled and held at the supply
the C-V no longer follows that common mode, and the range is 4.24 ps at the worst crossing (ss with
passives at -15 %, ``make crossed`` with ``--benches assist``).

At ff, 105 °C and 0.665 V the PI mixer's code step from 31 to 32, across a quadrant boundary, moved
the phase by 10.2 degrees, and the bench stopped on that check. This has not been analysed yet.

The slicer trim at ss and 0 °C left one slicer at 15.54 mV, and the bench counted one slicer whose
flip was not bracketed by its last two codes (trim_unbracketed = 1).
