* convert: one conversion of the sensor with its replica
.include circuits/core.spice
.include circuits/sensor.spice
.include circuits/control_cosim.spice

* TRIM
* Chosen from this bench at tt on the schematic, signoff sim of 2026-12-22 with trim_word=4 on the
* regulator with the 6 pF rail MIM: residue-corrected reading +1.94 ps (0.97 LSB) above the 141.46 ps
* replica, so 4 + 1 = 5. The same word holds at every corner.
.param trim_word=5
.param trimu={trim_word < 0 ? trim_word + 128 : trim_word}

xs vdd 0 vdd_rep clk rst_n en start t0 t1 t2 t3 t4 t5 t6 code0 code1 code2 code3 code4 code5 code6 valid sensor

* SUPPLIES
vdd vdd 0 {vdd}
vrep vdd_rep 0 {vrep}

* CLOCK AND CONTROLS
* 1 GHz with 30 ps edges through 100 ohm, as a clock tree's last buffer would drive it.
vck ckr 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
rck ckr clk 100
vrs rsr 0 pwl(0 0 2.2n 0 2.25n {vdd})
rrs rsr rst_n 1k
ven enr 0 {vdd}
ren enr en 1k
vst str 0 pwl(0 0 9.2n 0 9.25n {vdd})
rst str start 1k
vt0 t0 0 {vdd*floor(trimu/1 - 2*floor(trimu/2))}
vt1 t1 0 {vdd*floor(trimu/2 - 2*floor(trimu/4))}
vt2 t2 0 {vdd*floor(trimu/4 - 2*floor(trimu/8))}
vt3 t3 0 {vdd*floor(trimu/8 - 2*floor(trimu/16))}
vt4 t4 0 {vdd*floor(trimu/16 - 2*floor(trimu/32))}
vt5 t5 0 {vdd*floor(trimu/32 - 2*floor(trimu/64))}
vt6 t6 0 {vdd*floor(trimu/64 - 2*floor(trimu/128))}

* OUTPUT LOADS
cc0 code0 0 5f
cc1 code1 0 5f
cc2 code2 0 5f
cc3 code3 0 5f
cc4 code4 0 5f
cc5 code5 0 5f
cc6 code6 0 5f
cva valid 0 5f

* START STATE
* The bench starts idle with the plates equalized, as after a long pause, from a DC operating
* point. The clock is low there, so cki is low and clk_ctrl high, and the dynamic nodes of the
* steering block's flip-flops, the pulse former's toggle and the comparator's latch have no DC
* path. They are held at the idle state during the operating point and released at time zero.
.ic v(xs.xcore.eq)={vdd} v(xs.xcore.eqb)=0 v(xs.xcore.wakeb)={vdd}
.ic v(xs.xcore.xstr.winb)={vdd} v(xs.xcore.xstr.wdb)={vdd}
.ic v(xs.xcore.xstr.dq1b)={vdd} v(xs.xcore.xstr.s1b)={vdd}
.ic v(xs.xcore.xstr.xr1w.x)={vdd} v(xs.xcore.xstr.xr1w.y)=0
.ic v(xs.xcore.xstr.xr1e.x)=0 v(xs.xcore.xstr.xr1e.y)={vdd}
.ic v(xs.xcore.xstr.xr1n.x)={vdd} v(xs.xcore.xstr.xr1n.y)=0
.ic v(xs.xcore.xstr.xp0.x)={vdd} v(xs.xcore.xstr.xp0.y)=0
.ic v(xs.xcore.xstr.xp1.x)={vdd} v(xs.xcore.xstr.xp1.y)=0
.ic v(xs.xcore.xstr.xdiv.x)=0 v(xs.xcore.xstr.xdiv.y)={vdd}
.ic v(xs.xcore.xcmp.outp)={vdd} v(xs.xcore.xcmp.outn)=0
.ic v(xs.xpg.q)=0
.option method=gear reltol=1e-4
.csparam trimword={trim_word}

.control
set num_threads=1
save v(vdd) v(start) v(xs.clk_ctrl) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xs.plate_p) v(xs.plate_n) v(xs.xcore.xstr.win) v(xs.xcore.gc) v(xs.rep_in) v(xs.rep_out) v(xs.xcore.vbn) v(xs.xcore.vsw) v(xs.xcore.vcm)
* Newton iteration, gmin and source stepping, and no transient fallback: a failed operating point
* fails the run.
optran 1 1 1 0 1n 0
tran 5p 275n 0 10p
set wr_singlescale
set wr_vecnames
wrdata convert.txt v(vdd) v(start) v(xs.clk_ctrl) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xs.plate_p) v(xs.plate_n) v(xs.xcore.xstr.win) v(xs.xcore.gc) v(xs.rep_in) v(xs.rep_out) v(xs.xcore.vbn) v(xs.xcore.vsw) v(xs.xcore.vcm)
echo "trim_word = $&trimword"
.endc
.end
