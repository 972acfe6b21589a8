# Operating point of the whole-circuit benches

## Cause

At a DC operating point the clock is low. The steering block's flip-flops are true single-phase
clock cells: with their clock low the output node (qb) of each 1 GHz flip-flop is held by nothing,
and the divider and the clk_ctrl flip-flops, whose clock is then high, leave their first two nodes
floating. The pulse former's toggle (q) and the comparator's latch (outp, outn, with clk_cmp high and
both plates equal) are in the same state. These nodes have no DC solution of their own, so the
plain operating point did not converge at ss_cold, and ngspice fell back to a transient operating
point.

That transient start was chaotic. With gmin and source stepping off (`optran 0 0 0 ...`), the convert
bench started at ss_cold with both plates at -0.40 V, and moving the pulse gate's devices into their
own subcircuit, with no change to any device, moved the tt reading from +0.6 ps to +22.6 ps and left
the reference switch idle at ss_cold (clean-clone CI run of commit 2135983). With the pulse former's
output stage sized for its real load, the same start failed at every corner.

## Fix

The convert bench holds those dynamic nodes at the idle state with `.ic` during the operating point
(clk low, cki low, clk_ctrl high, plates equalized, no reference), and releases them at time zero.
It runs `optran 1 1 1 0 1n 0`: Newton iteration, gmin stepping and source stepping, and no transient
fallback, so a failed operating point fails the run. On the schematic the operating point then
converged by dynamic gmin stepping in 2 to 5 s at tt, ss_cold and ff_hot, with both plates at vcm
(0.720, 0.722 and 0.723 V) (work-folder runs of the convert decks of commit 2135983 with the nodes
held, 2026-12-21). In the clean-clone CI run of commit e387629 the convert bench started the same
way, by dynamic gmin stepping, at all three corners.

The post-processing prints vbn, vsw and vcm at the operating point and over the cycle before the
window opens, and refuses the run when one has moved by more than 1 %.

## Still open

The supply, ripple and power benches still start from ngspice's transient fallback with both
steppings on (`optran 0 1 1 ...`); they are listed in `signoff/pending`. With the settled start, the
convert bench shows that the sensor is not settled when the window opens (the note "The bias moves between
the operating point and the window").
