# Short pulses lost in the pulse gate

A 60 ps bench pulse steered almost no charge at tt. The window gate was a NAND with an inverter and a
pass gate behind it, all near minimum size and loaded by four switch drivers, so its output moved
only a third of the swing before the pulse ended and the switch gate never rose.

Fix: the window gate now sits in series inside each switch driver (a NOR and a NAND on the vsw
rail), static during the window. The pulse former's complementary outputs pass one stage only.
