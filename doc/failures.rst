Design failures
===============

Each entry is a failure met while building the lane, with its cause and the fix that stands now.

Channel model
-------------

Skin-effect fit off by 0.9 dB at 8 GHz
   Four skin branches at fixed log-spaced corners, fitted by non-negative least squares, cannot
   follow the square-root law with one corner a decade. The fit now frees the corners, adds a fitted
   series inductance and uses five branches of each kind, which leaves 0.14 dB at 16 GHz.

Dielectric ripple of 0.1 dB between 8 and 16 GHz
   The dielectric branches had fixed Debye corners. Their corners are now fitted with a square-root
   weighting, which removed the ripple.

Generated ladder not reproducible
   The fitter stopped at its default tolerance, so a rerun moved values in the fifth digit and the
   generated file no longer matched its generator. The tolerance is now 1e-13.

Behavioural lane
----------------

Supply node read as the parameter vdd
   On the lane's instance line of 123 nodes ngspice replaced the node name ``vdd`` with the
   parameter of the same name from the corner header, so everything inside rx_slice sat at 0 V and
   the operating point was singular. A short instance line does not show it. The bench now names
   its supply node ``supply``.

Summer outputs floating at the operating point
   Outside precharge the behavioural summer's output nodes had only capacitors and current sources,
   so the DC matrix was singular. A 1 Gohm leak to the supply now holds them.

Voltage-controlled capacitor stalled the transient
   A behavioural capacitor written as ``c='expression'`` (and as ``i = C(v) * ddt(v)``) stopped the
   transient at the first clock edge. The varactor stand-in is now a fixed capacitor with a sensed
   current plus a controlled current in proportion to it.
