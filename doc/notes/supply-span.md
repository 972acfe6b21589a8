# Reading moves with the supply

The supply bench read a fixed 150 ps pulse as 167.6, 152.0 and 143.6 ps at 1.08, 1.20 and 1.32 V
(tt, one transient, bench run in a work folder with the schematic), a span of 24 ps against the
specification's 2 ps. After the pulse inputs of the steering block got their own inverters, the
first whole signoff run read 155.9, 147.9 and 150.1 ps at tt (8.1 ps) and 10.5 ps of span at ff_hot.

The unit current follows vdd through the rppd reference, by about 16 % over the range, and the
reference charge follows it. The pulse charge does not: a 9 ns bench of units A, B and C with the
plates held at 0.75 V gave 2.87, 3.06 and 3.13 fC per pulse against 8.25, 9.83 and 11.2 fC per
reference period. Part of the pulse charge is switching charge on the steering pair's common node,
whose level in the dump state follows vdd through the dump switch's drain at vdd.

Attempts so far, each run with that 9 ns bench at tt:
- A dump cascode with its gate on vsw, so the dump side sits near the plate level. The spread of
  the effective width over the supply fell from 35 to 18 ps with the dump at 0.45 V, but the offset
  grew by 70 ps, and with the cascode widened and vcm lowered to 0.62 V the spread was 35 ps again.
- The unit current taken from the regulated rail instead of vdd. The rail's own reference is fed
  from vdd, so it moved by 0.11 V over the range, and closing that loop through the unit current
  let the rail settle at 0.54 to 0.88 V depending on the corner.

Both were taken back. The row stays in signoff/pending. A rail reference that holds against vdd, and
a steering node that sits at one level in both states, are the two parts of the next attempt.
