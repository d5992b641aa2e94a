Design failures
===============

Each entry below is a design failure met while building the channel, with
its cause and its fix.

1. Stage-1 mirror flicker noise
-------------------------------

The first stage-1 cut had plain NMOS and PMOS mirrors. Its input noise,
without the source, integrated to 2.05 uV from 1 Hz to 1 kHz at 27 C, so the
channel could not meet the 2 uV noise row. The mirror devices contributed
about as much as the 4000 um2 pair. Each mirror device now sits on rppd
degeneration (10 kohm per 20 uA), which divides its flicker noise by
1 + gm Rs, and local cascode-bias replicas hold the mirror drains 0.6 V from
the rails so that the degeneration drop costs no headroom. The stage alone
then reads 1.47 uV.

2. Bias start-up current
------------------------

The first start-up pull-up in ``bias`` was one 0.5/50 um PMOS with its gate at
vss. It stayed in strong inversion at 3.3 V and drew 0.92 uA for the life of
the part. Three stacked 0.5/100 um devices gated by nbias now limit it to
60 nA to 100 nA, and the injection device turns off once nbias is up.

3. Reference systematic offset
------------------------------

The first reference follower (pair 40/2 um, mirror 8/4 um) put ``ref`` 1.4 mV
above mid-supply at typical and 2.0 mV at the fast corner. The mirror diode
sat 0.4 V away from the output, and the short pair turned that drain
difference into current. A 4 um pair and a long, narrow mirror whose Vsg
sits near vdd/2 balance the drains, and the offset is now under 1 mV.

4. Reference start-up
---------------------

A 21 pF filter on the divider tap settled in 23 us after the supply ramp and
took half the start-up budget. It was halved to 10.6 pF (pole near 60 kHz),
which settles in 16 us.

5. Operating point at the slow corner
-------------------------------------

At ss, 3.0 V, -40 C the Newton iteration of the channel's operating point
reached NaN within two iterations, then failed gmin and source stepping, and
the default 10 us transient fallback ended with ``ref`` 26 mV from its
settled value. Which run failed changed with unrelated details (the trim
reference length, a load capacitor), so no device was at fault. Every bench
now runs with the fallback extended to a 1 ms transient (``optran`` in the
sign-off configuration), which settles the whole channel, and its operating
points match those of the runs that converge by Newton within 0.02 mV. The
THD bench starts from power-up, because its DC solution at reltol 1e-6 did
not converge at all. The offset benches replace bisection by a DC servo on
the terminal source, so no operating point has a railed output.

6. Trim span when cold
----------------------

The first trim reference (1/8 um) gave a span of plus or minus 3.01 mV at
-40 C, with almost no margin. The trim voltage is Iu / gm1, and gm1 of the
weak-inversion pair follows Itail / (n UT), so the span falls with absolute
temperature. The reference device was shortened to 7.5 um, which gives
plus or minus 3.23 mV at the slow corner and an LSB of 140 uV at typical.
