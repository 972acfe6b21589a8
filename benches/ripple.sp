* ripple: a fixed 125 ps bench pulse read on a clean supply and under 50 mVpp 250 MHz ripple at two phases
.include circuits/core.spice
.include circuits/control_cosim.spice

xcore clk pulse pulseb en wake_c eq_c win_c clk_ctrl dpair0 dpair1 plate_p plate_n vdd 0 core
xctl clk_ctrl rst_n en start 0 0 0 0 0 0 0 dpair0 dpair1 wake_c eq_c win_c
+ code0 code1 code2 code3 code4 code5 code6 valid vdd 0 control

* SUPPLY RIPPLE
* Clean for the first conversion, then a 250 MHz square of 50 mVpp around the same DC level. The
* second and third windows open 310 ns apart, so they meet the ripple half a period apart.
vdc vdd rip {vdd}
vrip rip ripo pulse(0 50m 276n 50p 50p 1.95n 4n)
voff ripo 0 pwl(0 0 276n 0 276.05n -25m)

* DRIVERS
* Bench sources reach the sensor through inverter pairs.
vck ckr 0 pulse(0 1.2 0 30p 30p 470p 1n)
xck1 ckr ckm vdd 0 inv wn=1u wp=2u
xck2 ckm clk vdd 0 inv wn=2u wp=4u
* The pulse drivers sit on a fixed 1.2 V bench supply, so the pulse width does not follow the steps.
vbench vbench 0 1.2
vpu pur 0 pulse(0 1.2 0.22n 20p 20p 105p 1n)
xpu1 pur pum vbench 0 inv wn=1u wp=2u
xpu2 pum pulse vbench 0 inv wn=2u wp=4u
vpb pbr 0 pulse(1.2 0 0.22n 20p 20p 105p 1n)
xpb1 pbr pbm vbench 0 inv wn=1u wp=2u
xpb2 pbm pulseb vbench 0 inv wn=2u wp=4u
vrs rsr 0 pwl(0 0 2.2n 0 2.25n 1.2)
xrs1 rsr rsm vdd 0 inv
xrs2 rsm rst_n vdd 0 inv
ven en vdd 0
vst str 0 pwl(0 0 9.2n 0 9.25n 1.2 270n 1.2 270.05n 0 320.2n 0 320.25n 1.2 581n 1.2 581.05n 0 630.2n 0 630.25n 1.2)
xst1 str stm vdd 0 inv
xst2 stm start vdd 0 inv

* OUTPUT LOADS
cc0 code0 0 5f
cc1 code1 0 5f
cc2 code2 0 5f
cc3 code3 0 5f
cc4 code4 0 5f
cc5 code5 0 5f
cc6 code6 0 5f
cva valid 0 5f

.ic v(xcore.eq)={vdd} v(xcore.eqb)=0
.option method=gear reltol=1e-3

.control
set num_threads=1
save v(vdd) v(start) v(clk_ctrl) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(plate_p) v(plate_n) v(xcore.xstr.win) v(xcore.gc)
* The plain operating point does not always converge here, so a transient one is the fallback.
optran 0 1 1 50p 10n 0
tran 5p 890n 0 10p
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(vdd) v(start) v(clk_ctrl) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(plate_p) v(plate_n) v(xcore.xstr.win) v(xcore.gc)
.endc
.end
