# Pulse former: latch too slow, then unequal edge paths

Identical edge detectors that set and reset a latch could not form pulses shorter than about
80 ps, because the end edge reached the latch before it had set. The pulse former now compares
each replica pin with a reference level in two identical pass-gate XNORs and combines them in one
NAND, so only the output stage carries the narrow pulse.

Three smaller faults were met on the way: an XNOR compared against the toggle flip-flop's own
output had not settled when rep_in moved (3 to 5 ps between rising and falling cycles), the two
XNORs' pass gates had drivers of different strength (3 ps), and a NOR output with two series PMOS
rose too slowly (5 to 8 ps between short and long delays).

Still open: the start path has one inversion fewer than the end path, so their balance is set by
sizing alone. The output stage is now sized for the pulse gate; with that load the pulse node reads
10.5 ps short at 73 ps and 1.2 ps long at 245 ps at tt on the schematic (clean-clone CI run of commit
e387629), as the note "Short pulses steer no charge" describes.
