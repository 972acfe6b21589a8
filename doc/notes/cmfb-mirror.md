# Common-mode loop: weak mirror, then a low phase margin

With a 1/4 um PMOS diode the mirror needed more than 1 V of gate drive at 5 uA, the tail fell into
triode and the plates settled at 0.43 V at the largest plate current. Widening the diode and loads
at L = 2 um fixed the level but put the mirror pole at about 30 MHz, next to the 20 MHz crossover,
and the phase margin fell to 32 degrees.

Fix: diode 2/0.5 um and loads 4/0.5 um (ratio 2 for loop gain), a wider sense pair, and vcm lowered
to 0.72 V. The cmfb bench (schematic) gave a phase margin of 75.6 to 76.9 degrees over tt, ss_cold and ff_hot in the run of .ci/run on a clean clone of commit 558276e.
