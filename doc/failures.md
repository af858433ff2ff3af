# Design failures

Each entry names the failure as it was first simulated, its cause and the fix. Figures are schematic simulations at the corner named.

## Reference followers

**REFN follower phase margin of 18 degrees (tt).** The replica's copy of the drain load formed a positive-feedback path from the drain node through the load to the follower gate. It cancelled the drain load inside the loop band and moved the crossover up. The copy's gate is now fed through a 93 kohm and 2 pF filter, so it tracks only slow corner shifts. The margins rose to 68 degrees (REFN) and 83 degrees (REFP).

**REFP 5 to 7.5 mV away from REFP_SET (tt).** The follower's drain sat 0.18 V away from the replica's, and the threshold moved with it. The follower and replica were lengthened to 30/1, the drain-load diodes to L = 2, and the feedback device was sized so that the drain node stays near the follower gate.

**REFP recovery of 36 ns with 20% overshoot (tt).** The phase margin was 55 degrees. The follower current was doubled to about 108 uA and the drain-load resistor halved, for 64 degrees and 20.5 ns.

**REFP loop dead at ss_cold.** The drain sinks went into triode at 1.71 V with a 0.45 V level shift (loop gain 0.17, saturation margin -55 mV). The shift was cut to 0.33 V, the sink units were given a lower Vdsat (4/2), and the feedback device was widened to 32/0.5.

**REFP 4.4 mV high after that fix (tt).** Two 8/2 sinks against a 4/2 diode mirrored 2.17 times, not 2, so the replica did not carry exactly half of the follower's current. Every sink is now a separate 4/2 unit, ten for the drain and four for the replica, and the error fell to 2.4 mV.

**Level-shift switch dropping 57 mV (tt).** A pfet_01v8 barely conducts at a gate drive of 1.17 V, since its threshold is near 1 V at long L. The switch is now a pfet_01v8_lvt, and so is every bias PMOS for the same reason.
