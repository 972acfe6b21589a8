# Window edges at ss_cold and a glitch on win

In the convert bench at ss_cold (schematic, work-folder run and the clean-clone run of commit
558276e) the retimed window read 251 cycles instead of 250. clk_ctrl toggles on the falling 1 GHz
edge, and at ss_cold the divider, its buffers and the first retiming flip-flop take most of the half
cycle, so the 1 GHz stage samples the first stage at the edge of its setup window. Not fixed yet;
it is listed as window_retiming in signoff/pending.

The same runs showed an 8 ps glitch on win just before its real rising edge, from the TSPC output
stage. The reading code first took the glitch as the window's start and refused the transient. Fix:
the window edges are now taken only where win stays on its new side for at least 0.2 ns, with a unit
test of a glitch. Whether the glitch can steer charge is not checked yet.
