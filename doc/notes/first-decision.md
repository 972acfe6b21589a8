# First decision taken on equal plates

The first whole-sensor conversion at tt showed a reference in the window's second cycle. The
decision for that cycle comes from the comparator firing at the start of the first window cycle,
before the first pulse, when the plates were still equal to within 0.6 mV. Holding only the first
window cycle's reference was not enough.

Fix: the decision gate in the steering block now uses the window two cycles late, so the first two
window cycles carry no reference and the first decision is taken after the first pulse. A 40-cycle
core run at tt shows the first reference in the third cycle.
