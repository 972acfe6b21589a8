# Comparator decision memory and the slow corner

The first StrongARM held its last state for a 1 mV input: the NAND latch's input device loaded outp
and outn differently after a 1 than after a 0. The outputs were moved to the lower stack devices,
an equalizer across outp and outn completes the reset, and two inverters per side isolate the
latch. The comparator bench repeats a decision on purpose, which catches any remaining memory.
The isolation costs about 70 ps at tt and 100 ps at ss_cold.

At ss_cold (1.08 V, -40 C) the NMOS and PMOS thresholds add up to about the supply, so both
outputs stall near 0.5 V in weak inversion. A 1 mV input takes about 0.75 ns, beyond the 0.5 ns
evaluation phase, and more width does not help. The row stays open in signoff/pending. A
preamplifier, or a plate common mode above 0.7 V at ss_cold, is the next step.

In ngspice's control language `>` and `<` inside `let` are taken as file redirection, so the
benches compare with `gt` and `lt`.
