.. ==========================================================================
.. pierce.rst    Pierce amplifier start-up testbench
.. ==========================================================================

Pierce oscillator amplifier
===========================

1. Design
---------

The Pierce amplifier is built from the library's primitives at schematic level on SKY130 and on IHP
SG13G2. A peak detector lowers the core current as the amplitude grows, which regulates the amplitude.
The crystal is a motional model (Lm, Cm, Rm, C0) with its load capacitors, frequency and Q, stated with
their source in benches/pierce/crystal.sp. Nothing described here has been built or simulated yet.

2. Testbenches
--------------

The negative resistance is read from an AC run of the amplifier with the crystal removed. The start-up
transient begins at power-up with the regulation loop closed and a small motional-current initial
condition, at about 40 steps a cycle, and sets ``minutes``. The printed figures are listed in the next
table with the stretch row that reads each one.

===================  ====  ======================================================  ===================
Figure               Unit  Meaning                                                 Row
===================  ====  ======================================================  ===================
osc.rneg_ratio             magnitude of Re(Z) at the crystal frequency, over Rm    negative_resistance
startup.settled            1 when the rule of section 3 holds, otherwise 0         startup_settled
startup.time_ms      ms    power-up to 90% of the final amplitude                  startup_time
startup.amplitude_v  V     final peak-to-peak amplitude at the gate side           regulated_amplitude
startup.core_ua      uA    core current after the amplitude has settled            core_current
===================  ====  ======================================================  ===================

3. Settled rule
---------------

The testbench states a target amplitude window that lies below clipping. It prints startup.settled = 1
only if all of the following hold, and 0 otherwise:

- the final amplitude lies inside the window,
- the amplitude stays within 10% of its final value over the whole last quarter of the run,
- the core current at the end is below its value at start-up.

A flat amplitude alone does not show regulation, because a dead core rings down slowly at high Q, a
weak core can still be growing slowly at the end, and a core with an ineffective detector sits clipped
at the rails. Each of these fails at least one condition.

The run lasts 0.8 Q cycles (40,000 cycles and about 1.6 M steps at Q = 50,000). Over that run the
seeded ring-down of a dead core falls by 92%, and by 47% over the last quarter alone. At the limit
ratio of 5 the envelope grows by e every Q/(4 pi) cycles (about 4,000 at Q = 50,000), so the seed must
be at least 1% of the final amplitude for start-up to end within the first three quarters.

The testbench carries three cases of its own (a dead core, a core still growing at the end of the run
and a core with the detector cut), each of which must print startup.settled = 0. Until the testbench is
built, pierce_sky130:spec:startup_settled and pierce_sg13g2:spec:startup_settled are on signoff/pending.
