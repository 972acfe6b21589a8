* convert: one conversion of the sensor with its replica
.include circuits/core.spice
.include circuits/sensor.spice
.include circuits/control_cosim.spice

* TRIM
* Chosen once from this bench at tt on the schematic, run of 2026-12-20 with trim_word=-29: code 72, so
* k = 43, for a replica delay of 141.37 ps, and round(43 - 141.37/2) = -28. The same word holds at
* every corner.
.param trim_word=-28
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
* The bench starts idle with the plates equalized, as after a long pause.
.ic v(xs.xcore.eq)={vdd} v(xs.xcore.eqb)=0
.option method=gear reltol=1e-4
.csparam trimword={trim_word}

.control
set num_threads=1
save v(vdd) v(start) v(xs.clk_ctrl) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xs.plate_p) v(xs.plate_n) v(xs.xcore.xstr.win) v(xs.xcore.gc) v(xs.rep_in) v(xs.rep_out)
* The plain operating point does not converge at ss_cold, so a transient one is the fallback.
optran 0 0 0 50p 10n 0
tran 5p 275n 0 10p
set wr_singlescale
set wr_vecnames
wrdata convert.txt v(vdd) v(start) v(xs.clk_ctrl) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xs.plate_p) v(xs.plate_n) v(xs.xcore.xstr.win) v(xs.xcore.gc) v(xs.rep_in) v(xs.rep_out)
echo "trim_word = $&trimword"
.endc
.end
