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

## Further attempts

Work-folder runs on the schematic, 2026-12-22. A deck of the pulse gate and the array with the real
bias, plates held at 0.72 V, fed with ideal complementary pulses with 30 ps edges, measures the
crossing of ga and gab and the steered width over four cycles. A second deck runs the pulse_edges
instances for 10 ns and measures cycles 6 to 9, so its figures at ss_cold and ff_hot stand before
the rail has settled and serve only to rank candidates.

- What loses the short pulse, from the ideal-pulse deck at tt. The drivers' weak fall and the pulse
  gate's PMOS stages make both break paths slow (ga falls in about 80 ps), so a pulse shorter than
  about 70 ps ends before the dump gate has left the rail. Each driver's input swing couples through
  its PMOS into the gate that is about to fall and lifts it to 1.16 V, above vsw, which raises the
  steering node; the plate switch then takes the current only once ga has settled at vsw and the
  node has come back down. A 70 ps pulse steered 5 ps.
- The dump drains sit at vdd. With them held at 0.72 V in the deck, ideal gates with 10 ps edges
  steer 4.2 ps less than a 40 ps pulse and 0.8 ps less than a 250 ps pulse, against 17 and 34 ps
  less with the dump at vdd: the switch's drain, at 1.2 V on the dump side and 0.72 V on the plate
  side, moves the steering node by 30 mV between states, and the unit current, with about 0.12 V
  across the cascode, settles from that step over more than 0.2 ns. This is the design review's
  fault of the steering node between states, whose fix is not built (pending row
  unit_headroom_dump); it is most of the fixed loss per pulse.
- The pulse gate with its first stage at 4/8 um, the NOR driver at 24/8/2 um, the NAND driver at
  6/4/4 um, folded devices and the same wire load on all four lines: with ideal pulses and the dump
  drains at 0.72 V the knee moved from about 85 to about 65 ps at tt. Behind the pulse former as
  committed the short delay still steered nothing, because the pulse former's output stage then
  drove twice its load.
- The pulse former's output made balanced and tapered (xai 1.2/1.2 um, xbb 2.4/1.6 um, NAND 4/4/4
  um, xo 2.4/4 um, xob1 1.6/2 um, xob2 2/4.4 um) with that pulse gate: the short delay reached the
  switches at all three corners and the steered width minus delay was +14.6, +18.4 and +16.4 ps for
  the short, replica and long delays at tt. But the pulse node came out 29 to 38 ps longer than the
  delay, because nothing takes back the end path's extra inverter (xbb) once xo's rise is fast, and
  the short delay reached the switches only on that longer pulse. Not landed: pulse_offset_long, met
  now, would miss.
- Taking back that stage: an inverter pair in the start path took back 53 ps, one stage too many; an
  always-on pass gate between xai and the NAND took back 50 ps or more; 6 fF on a took back 26 ps; a
  0.3/0.6 um dummy gate on the start mux's first inverter gave +3.4, +15.0 and +20.0 ps at the pulse
  node. With each of them the short delay steered 5 ps or less again. A 0.6/0.9 um pass gate before
  the start mux, with its twin as a load on rep_out, gave +9.4, +14.6 and +19.7 ps and steered the
  short delay within 3.1 ps of the long one, but the two pass gates' load stretched the short delay
  to 88 ps; at 0.3/0.45 um the short delay, 81 ps, steered 55 ps less than its delay.

Identical muxes give the start and end steps the same direction, so the NAND needs one more
inversion on the end path, and only a non-inverting stage of one inverter's delay can match it. None
tried here adds that delay without slowing the start step's edge. Behind the pulse former's real
edges, every pulse gate tried steers little or nothing of a pulse node below about 80 ps at tt,
against 40 ps for the span's low end: the switch gates reach vsw some 40 ps after their drivers'
inputs move, while ideal gates with 10 ps edges steer a 40 ps pulse to within 4.2 ps once the dump
drains sit at the plate's level. The pulse path needs a faster switch drive, a non-inverting stage
in place of xbb's delay, pulseb on a path as deep as pulse, and the unit's steering node held
between states.

## Status

The pulse former's output stage is sized for its real load. Pulses below about 120 ps at tt, and the
replica's 100 ps at ff_hot, still lose charge in the pulse gate, drivers and units; those rows stay in
`signoff/pending`.
