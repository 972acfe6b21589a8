# Plate common mode too high at ss_cold

vcm came from two stacked NMOS diodes and read 0.77 V at tt but 0.88 V at ss_cold, where the PMOS
loads need the plates below vdd - 0.2 V = 0.88 V.

Fix: vcm is now a resistor tap of the regulated switch rail vsw, which is tied to vss and holds
1.00 V at all three corners, so vcm stays at 0.72 V.
