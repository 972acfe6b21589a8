# The bias moves between the operating point and the window

## What the convert bench shows

Once the convert bench started from a converged DC operating point, its post-processing could
compare vbn, vsw and vcm at the operating point with their mean over the cycle before the window
opens. Convert bench at tt on the schematic, in the clean-clone CI run of commit e387629
(2026-12-21), each value the mean over the cycle that ends at the time named:

| Node | Operating point | 10 ns (clock running, mirror off) | Window opens (14.6 ns) | 260 ns |
|---|---|---|---|---|
| vbn | 0.5109 V | 0.5109 V | 0.5514 V (+7.9 %) | 0.5148 V (+0.8 %) |
| vsw | 1.0014 V | 1.0018 V | 0.9930 V (-0.8 %) | 0.9652 V (-3.6 %) |
| vcm | 0.7202 V | 0.7406 V (+2.8 %) | 0.7414 V (+2.9 %) | 0.7001 V (-2.8 %) |

In the same run vbn moved by 6.0 % at ss_cold and 10.5 % at ff_hot. Every convert run is
therefore refused, and function_tt, trimmed_error and conversion_cycles have no value from it.

## Causes

- vbn: waking the mirror kicks it, the fault that the design review names. M_s2 holds each M_cs
  drain at vss while the units are off, so M_cs sits in its linear region; at wake its drain rises
  to about 0.2 V, it saturates and returns part of its channel charge to the gate line. vbn rises by
  about 45 mV within 2 ns and then settles over more than 200 ns, far longer than the two cycles
  between wake and the window.
- vcm: the comparator's kickback, through the equalizing switches, pumps the high-impedance vcm node
  (52 kohm with 1 pF) by 20 mV as soon as the clock runs, before any conversion.
- vsw: the switch drivers' load pulls the regulated rail down by about 36 mV over the window at
  tt (same run), and by about 150 mV at ss_cold (work-folder convert run of the same circuits).

## Status

Not mended. The design review's fixes for the wake kick (decoupling, a compensating charge or an
earlier wake within the cycle budget) and a stiffer vcm are not built; the rows are listed in
`signoff/pending`. The convert runs still print every figure before they are refused.
