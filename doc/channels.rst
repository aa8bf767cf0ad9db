Channels
========

The lane, its link model and the logic trained on that model were built and compared on one
channel, the base ladder ``channel/channel.sp``. A second ladder, ``channel/channel_long.sp``, has
the same loss at 8 GHz and another shape, so that the model's agreement with the transistor lane
can be shown once on a channel that nothing was tuned on. It is a longer line on a laminate of lower
loss tangent: more loss below 8 GHz, less above. It is run outside CI, and the locked limits are
checked on the base channel only.

Both ladders come from ``channel/gen_channel.py``, each from a named set of line constants in
``gangtrack/rlgc.py``, with the same 200 segments, the same 200 fF pads and the same 100 nF coupling
capacitors. ``make channel`` writes both. Each leg is an uncoupled 50-ohm line whose bulk delay is
removed, so both keep 400 ps of delay and every bench's timing stays as it is.

.. list-table::
   :header-rows: 1
   :widths: 12 30 16 22 14

   * - Name
     - Ladder, generator command
     - DC resistance (ohm)
     - Skin coefficient (ohm/sqrt(Hz))
     - Loss tangent
   * - base
     - ``channel/channel.sp``, ``python channel/gen_channel.py``
     - 3.0
     - 1.2023e-3
     - 0.06
   * - long
     - ``channel/channel_long.sp``, ``python channel/gen_channel.py --channel long``
     - 3.42
     - 1.3706e-3
     - 0.0463

Loss
----

The loss is pad to pad with 100-ohm differential ports, pads included. The ladder figures are ngspice
AC runs of the generated ladders and the closed-form figures are the RLGC line of the same constants,
both printed by ``python channel/gen_channel.py --plot doc/channel_loss.png``. The long channel has
about 0.25 dB more loss at 2 GHz and 0.57 dB less at 16 GHz than the base channel.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Frequency
     - base, ladder (dB)
     - base, closed form (dB)
     - long, ladder (dB)
     - long, closed form (dB)
   * - 2 GHz
     - 6.14
     - 6.09
     - 6.39
     - 6.34
   * - 4 GHz
     - 9.47
     - 9.48
     - 9.69
     - 9.70
   * - 8 GHz
     - 15.24
     - 15.25
     - 15.25
     - 15.26
   * - 16 GHz
     - 25.50
     - 25.36
     - 24.94
     - 24.78

.. image:: channel_loss.png
   :alt: Insertion gain of both ladders and their closed-form lines, and the difference between the
         two channels

Choosing the channel of a run
-----------------------------

The lane bench includes the ladder that ``GANGTRACK_CHANNEL`` names, a path relative to the
repository that defaults to ``channel/channel.sp``. The same setting chooses the ladder of the
model's channel block and of its CTLE pulse block, and the closed-form line that the channel block
compares it with, so the model that trains the logic and the transistor lane always see the same
channel. It is read in one place, ``gangtrack/channels.py``. A path that is not one of the generated
ladders, or whose file is missing, stops the bench before its block runs. The signoff command passes
its environment to a command bench, so ``make lane-channel2`` runs::

   GANGTRACK_CHANNEL=channel/channel_long.sp signoff sim signoff/gangtrack.toml lane --corner tt --out build/lane_channel2_tt

Lane on the long channel
------------------------

``make lane-channel2`` was run once at tt, on the tree of this branch with main merged at 02:50 UTC
(merge commit d87221d and the fix of the model's CTLE PRBS block after it). Every deck of the run,
the model's channel, CTLE pulse and summer PRBS blocks and the lane's main and margin runs, included
``channel/channel_long.sp``. The model's channel block read 15.49 dB at 8 GHz into rx_term
(schematic, ngspice AC). The logic, trained on the model, locked at PI code 126 with tap 30, level 29,
data trims -4, 14, 7, 1 and error trims -3, 4, -4, -9, kp 15, rdac 8, cp_up 4 and cp_dn 1, with 0
errors in 8,192 bits of its own bench on the model.

The bench then failed, so it gave none of the figures below. The main run reached its 20 ns stop,
but the demux delivered only 272 bits, and after the 48 bits that the bench skips only 224 were left
against the 254 it needs (``lane: 224 bits to compare after skipping 48, need 254``). In the main
run's waveforms the four slicer clocks run regularly only from 3.3 to 3.7 ns and clk2g only from
3.69 ns, where the bench counts on clocks from the supply ramp. The clock chain does not see the
channel, so we take this for a start-up of the merged clock cells, but the lane on the base channel
was not run on the same tree to show it, and its cause was not found.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, ``make lane-channel2`` at tt
     - Value
     - Source
   * - bit_errors, bits_compared
     - not measured, 224 of 254 bits
     - schematic
   * - eye_height_mvpp
     - not measured
     - schematic
   * - eye_error_pct
     - not measured
     - model against schematic
   * - margin_error_pct
     - not measured
     - model against schematic
   * - lock_offset_codes
     - not measured
     - schematic
   * - error_ones_on_ones
     - not measured
     - schematic
   * - Controls from the logic: PI, tap, level
     - 126, 30, 29
     - model (logic trained on it)
