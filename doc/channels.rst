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

``make lane-channel2`` was run once at tt on commit af40514 (the degenerated summer at 3.5 kohm, the
lane started at its operating point), with nothing of the lane, the model or the logic tuned on this
ladder. Every deck of the run, the model's channel, CTLE pulse and summer PRBS blocks and the lane's
main and margin runs, included ``channel/channel_long.sp``. The logic, trained on the model of the
run's own block runs, locked at PI code 126 with tap 38 and level 36, and the transistor lane on those
controls (mismatch seed 1) gave the figures below, beside those of the base channel from the run of
``signoff sim signoff/gangtrack.toml lane --corner tt`` on commit 1c8cc44 (the same cells). The
agreement rows hold on the long channel as on the base one, and its two misses, the lock offset and
the share of ones over the level, miss by about as much on both.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt (lane bench, schematic; model against schematic for the errors)
     - long channel
     - base channel
     - Target
   * - bit_errors / bits_compared
     - 0 / 272
     - 0 / 272
     - 0, at least 254
   * - eye_height_mvpp, worst way
     - 157.5
     - 155.8
     -
   * - eye_error_pct
     - 16.8
     - 17.4
     - at most 20
   * - margin_error_pct
     - 10.1
     - 6.1
     - at most 20
   * - lock_offset_codes
     - -3.69
     - -4.71
     - at most 1 (design review R2)
   * - error_ones_on_ones
     - 0.656
     - 0.649
     - 0.35 to 0.65
   * - window_error_ps
     - 2.85
     - 3.06
     - at most 3
   * - Controls from the logic: PI, tap, level
     - 126, 38, 36
     - 124, 42, 37
     -
   * - Energy (pJ/b)
     - 0.296
     - 0.296
     - at most 1.2

The earlier attempt, on a tree before the PI mixers' bias start-up was fixed, stopped with 224 of the
254 bits it needs, because the four slicer clocks ran regularly only from 3.3 ns (design failure
"PI clocks started 3 ns late").
