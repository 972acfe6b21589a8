* supply: a fixed 150 ps bench pulse read at 1.08, 1.20 and 1.32 V in one transient
.include circuits/core.spice
.include circuits/control_cosim.spice

xcore clk pulse pulseb en wake_c eq_c win_c clk_ctrl dpair0 dpair1 plate_p plate_n vdd 0 core
xctl clk_ctrl rst_n en start 0 0 0 0 0 0 0 dpair0 dpair1 wake_c eq_c win_c
+ code0 code1 code2 code3 code4 code5 code6 valid vdd 0 control

* SUPPLY STEPS
* The steps fall between conversions and leave 40 ns for vcm and vsw. The unit current follows vdd
* more slowly, but the pulse and reference units share it, so its drift cancels in the reading.
vdd vdd 0 pwl(0 1.08 275n 1.08 280n 1.2 585n 1.2 590n 1.32)

* DRIVERS
* Bench sources reach the sensor through inverter pairs.
vck ckr 0 pulse(0 1.2 0 30p 30p 470p 1n)
xck1 ckr ckm vdd 0 inv wn=1u wp=2u
xck2 ckm clk vdd 0 inv wn=2u wp=4u
* The pulse drivers sit on a fixed 1.2 V bench supply, so the pulse width does not follow the steps.
vbench vbench 0 1.2
vpu pur 0 pulse(0 1.2 0.22n 20p 20p 130p 1n)
xpu1 pur pum vbench 0 inv wn=1u wp=2u
xpu2 pum pulse vbench 0 inv wn=2u wp=4u
vpb pbr 0 pulse(1.2 0 0.22n 20p 20p 130p 1n)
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

.ic v(xcore.eq)=1.08 v(xcore.eqb)=0
.option method=gear reltol=1e-3

.control
set num_threads=1
save v(vdd) v(start) v(clk_ctrl) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(plate_p) v(plate_n) v(xcore.xstr.win) v(xcore.gc)
* The plain operating point does not always converge here, so a transient one is the fallback.
optran 0 1 1 50p 10n 0
tran 5p 890n 0 10p
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(vdd) v(start) v(clk_ctrl) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(plate_p) v(plate_n) v(xcore.xstr.win) v(xcore.gc)
.endc
.end
