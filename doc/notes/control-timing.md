# Control missed 500 MHz at the slow library

The first mapping of the control with plain `abc -D 2000` missed the 2 ns period by 0.08 ns at the
slow library (1.08 V, 125 C) in OpenSTA, through the decision counter's increment. The control is now
mapped with the flow's own delay-driven ABC script, and dpair is gated by busy before the adder.
Worst slack in the same OpenSTA run is +0.38 ns, without wires or a clock tree. The flow's routed
slack is still to come.
