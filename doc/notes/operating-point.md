# Operating point of the whole-circuit benches

At ss_cold the plain operating point of the core did not converge: gmin stepping and source stepping
both failed, and so did ngspice's own transient fallback. The core's blocks converge one by one, so
the trouble is in their interaction through the dynamic flip-flops and the high-impedance plates.

The benches now give ngspice a transient operating point as the last fallback (`optran`). A first
setting turned gmin and source stepping off (`optran 0 0 0 ...`). In the whole run of commit 558276e
that left the supply and ripple benches with no value at tt and ss_cold, and the power bench with
its analog core off (0.04 uW in the array against 36 uW before), although its conversion still ran.
The supply, ripple and power benches now use `optran 0 1 1 ...`, which keeps both steppings ahead of
the transient fallback. The convert bench keeps `optran 0 0 0 ...`, with which it converted at all
three corners in that run, but its ff_hot reading (+16.9 ps after the trim) is 20 ps away from the
first whole run without a fallback, so its start state needs a check of its own.

The convert bench's transient start is fragile. With the pulse former's output stage sized for its
real load (work-folder runs of 2026-12-21), the transient operating point stopped with "timestep too
small" at tt, ss_cold and ff_hot, and `optran 0 1 1 ...` found a DC solution by stepping at tt and
ff_hot but not at ss_cold, where the analog and event-driven solutions kept alternating at the
control's en input. Step sizes of 30 to 200 ps, supply ramps of 2 and 5 ns and node sets on the
pulse former each started one or two corners, never all three.
