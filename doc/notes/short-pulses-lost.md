# Short pulses steer no charge

The pulse former's output inverter xo is sized for a light load, one 0.6/1.2 um inverter, and its
bench never saw anything else. In the sensor it drives the pulse gate's 2/4 um inverter, about three
times that gate, so its deliberately slow rise (which takes back the end path's extra stage) becomes
too slow. A pulse below about 140 ps at tt does not cross the pulse gate's threshold, and the switch
gates do not move. The complement path (xob1, xob2) has the same light sizing and ends about 80 ps
after the true path at tt.

The pulse former bench now loads the pulse former with the real pulse gate, the switch drivers on
vsw from the real bias, and units A, B and C with their plates held at 0.72 V. It takes the steered
width from the plate currents against unit C's whole period, runs a short test delay, the replica
and a long test delay in one transient, and measures cycles 20 to 23, once the switch rail has
settled under the drivers' load. The pulse gate is its own subcircuit, so the bench uses exactly the
circuit of the steering block.

## The fault in the bench

`signoff sim signoff/sensor.toml pulse_edges --corner tt` on the circuit as committed (schematic,
2026-12-21). Steered width minus delay:

| Instance | Delay | Steered width minus delay | Pulse node width minus delay |
|---|---|---|---|
| Short | 72.9 ps | -72.9 ps (none steered) | -31.4 ps |
| Replica | 140.7 ps | -74.8 ps | |
| Long | 244.6 ps | -45.2 ps | -16.0 ps |

At ff_hot the replica's 100.4 ps steered 19.6 ps. With the light test load the same pulse former had
given -7.1 ps and +0.4 ps at the pulse node. Fed with ideal, aligned complementary pulses with 20 ps
edges, the same pulse gate, drivers and units steered 42.5 ps of an 80 ps pulse, 108.8 ps of 120 ps
and 201.4 ps of 220 ps at tt (work-folder runs), so the drivers and units alone need about 100 ps at
tt, and most of the loss above that comes from the pulse former's output stage.

## Attempts

Work-folder runs of the same bench at tt unless noted.
- A light first stage in the pulse gate followed by three tapered inverters, with the old output
  stage. The pulse node reached full swing, but its slow rise was lost again by the second taper
  stage.
- Balanced output inverters with four stages to the NOR driver and three to the NAND driver. The
  NAND side ran 30 to 40 ps ahead, both switches were off at the start of each pulse, and once vsw had
  sagged by 37 mV under the drivers' load a 73 ps pulse steered nothing.
- The pulse formed in the switch drivers from a start and a stop step, with the window gated on each
  step. Linear at tt, but at ss_cold the plate switch fell so late that the pulse ran into the next
  cycle, and at ff_hot the short and long delays differed by 21 ps.
- A symmetric XOR of rep_in and rep_out with aligned true and complement receivers. Its series stacks
  did not reach full swing for an 86 ps pulse.
- The output stage kept in structure and ratios and sized for its real load: the NAND (2, 2.8, 0.8,
  3.2 um), xai and xbi (0.8/1.6 um), xbb (2/0.8 um), xo (4.4/2.5 um), xob1 (1.6/1.6 um) and xob2
  (2/6.6 um). This one works in the bench. Replica less long came to +2.0 ps at tt and -2.0 ps at
  ss_cold, the long delay read -3.9 ps at tt and +3.7 ps at ss_cold, and the pulse node read +1.1 ps
  at tt with the long delay. A short instance at tt steered linearly down to about 120 ps and lost
  30 ps at 107 ps. The pulse former's supply current in the bench rose from about 120 to 190 uW.

Two more, on the stage that the output stage drives, with the last candidate in place
(work-folder `signoff sim` runs of the bench at tt, schematic, 1 ps maximum step):
- The pulse gate's inverters xbp and xbn at 3/6 um instead of 2/4 um. Fed with ideal pulses, the
  pulse gate then steered 36.5 ps of a 70 ps pulse instead of 3.8 ps, but in the bench, behind the
  pulse former, the short instance still steered nothing, the pulse node lost 18.5 ps at 73 ps, and
  replica less long rose to +3.2 ps.
- The same with xo, xob1 and xob2 half as wide again: the pulse node lost 29.7 ps at 73 ps, and the
  short instance steered nothing.

Fed with ideal complementary pulses with 30 ps edges, the pulse gate, drivers and units of the circuit
as it stands steer nothing of a 70 ps pulse (50 % width) at tt and track from about 90 ps up: the switch
gates take about 50 ps to rise and 100 ps to fall on vsw (work-folder runs on the schematic,
2026-12-21). The low end of
the span needs a faster pulse path, not another resizing.

## Fix

The output stage sized for its real load (the candidate above) is in the circuit. It could not land
at first because the convert bench's transient start failed with it; the convert bench now starts
from a DC operating point with its dynamic nodes held (note "Operating point of the whole-circuit
benches"), and the trim word was chosen again from it at tt (4, from -28).

The pulse_edges bench at each corner on the schematic, 2 ps maximum step, in the clean-clone CI run
of commit e387629 (2026-12-21):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Short, replica, long delay | 72.9, 140.8, 244.6 ps | 117.6, 228.5, 237.2 ps | 52.4, 100.6, 238.2 ps |
| Pulse node minus delay, short | -10.48 ps | -11.70 ps | -14.72 ps |
| Pulse node minus delay, long | +1.15 ps | -0.85 ps | -3.68 ps |
| Steered minus delay, short | -72.9 ps | -117.5 ps | -52.4 ps |
| Steered minus delay, replica | -1.8 ps | +1.8 ps | -30.3 ps |
| Steered minus delay, long | -3.9 ps | +3.8 ps | -44.5 ps |
| Replica less long | +2.01 ps | -2.02 ps | +14.16 ps |
| Pulse former supply | 189 uW | 152 uW | 239 uW |

With trim word 4, the convert bench reads +2.54 ps at tt, +2.54 ps at ss_cold and -15.10 ps at ff_hot
on the schematic (same CI run), against +0.6 and -31.4 ps at tt and ss_cold before. Those
runs are refused, because the bias is not settled when the window opens (note "The bias moves
between the operating point and the window").

## Status

The pulse former's output stage is sized for its real load. Pulses below about 120 ps at tt, and the
replica's 100 ps at ff_hot, still lose charge in the pulse gate, drivers and units; those rows stay in
`signoff/pending`.
