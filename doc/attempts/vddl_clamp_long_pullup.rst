vddl_clamp, long pull-up
========================

A pull-up stack long enough for the 20 nA budget, about 800 um of channel at the first cut's overdrive, with the
first cut's detector.

Figures of scratch runs of the clamp trip deck, which are not kept:

- The clamp took 2.5 us to react to VDDL falling from 1.2 V to 0.8 V, over the 2 us that the safe rows allow.
- The rising trip read 170 mV above the falling one on a 20 mV/us ramp.
- ok reached 1.9 V while VDDH came up with VDDL absent, because the 1.2 pF of gate on VDDL moves charge into the
  sense node whenever VDDL moves.

It was not kept. Design failures, "Long pull-up too slow for the clamp".
