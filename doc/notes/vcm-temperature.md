# Plate common mode too high at ss_cold

vcm came from two stacked NMOS diodes and read 0.77 V at tt but 0.88 V at ss_cold, where the PMOS
loads need the plates below vdd - 0.2 V = 0.88 V.

Fix: vcm is now a resistor tap of the regulated switch rail vsw, which held 1.00 V at all three
corners at 1.2 V nominal supply in an operating-point run of the bias alone in a work folder
(schematic), so vcm stays at 0.72 V there. The rail still moves by about 0.1 V over 1.08 to 1.32 V.
