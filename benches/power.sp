* power: sensor supply power over one conversion, with the control as kit cells
* The sensor's blocks are placed here one by one, each behind its own 0 V source, to print the power
* of every supply branch. The replica is on vdd_rep and is not counted.
.include build/control/control_cells.spice

* BLOCKS
xbias en vbn vcas vcm vsw vd_bias 0 bias
xarr vbn vcas wake wakeb ga gab gb gbb gc gcb plate_p plate_n vd_array 0 array
xcap plate_p plate_n 0 intcap
xcmfb plate_p plate_n vcm vbn chop chopb eq eqb vd_cmfb 0 cmfb
xcmp plate_n plate_p clk_cmp dec decb vd_comparator 0 comparator
cdb decb 0 2f
xstr clk pulse pulseb dec wake_c eq_c win_c clk_cmp clk_ctrl dpair0 dpair1 wake wakeb eq eqb
+ ga gab gb gbb gc gcb chop chopb vsw vd_steer 0 steer
xpg clk rep_in rep_out pulse pulseb vd_pulsegen 0 pulsegen
xrep rep_in rep_out vdd_rep 0 replica
xctl clk_ctrl rst_n en start 0 0 0 0 0 0 0 dpair0 dpair1 wake_c eq_c win_c
+ code0 code1 code2 code3 code4 code5 code6 valid vd_control 0 control

* SUPPLY BRANCHES
vdd vdd 0 {vdd}
vrep vdd_rep 0 {vrep}
vbias vdd vd_bias 0
varray vdd vd_array 0
vcmfb vdd vd_cmfb 0
vcomparator vdd vd_comparator 0
vsteer vdd vd_steer 0
vpulsegen vdd vd_pulsegen 0
vcontrol vdd vd_control 0

* CLOCK AND CONTROLS
vck ckr 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
rck ckr clk 100
vrs rsr 0 pwl(0 0 2.2n 0 2.25n {vdd})
rrs rsr rst_n 1k
ven enr 0 {vdd}
ren enr en 1k
vst str 0 pwl(0 0 9.2n 0 9.25n {vdd})
rst str start 1k

* OUTPUT LOADS
cc0 code0 0 5f
cc1 code1 0 5f
cc2 code2 0 5f
cc3 code3 0 5f
cc4 code4 0 5f
cc5 code5 0 5f
cc6 code6 0 5f
cva valid 0 5f

.ic v(eq)={vdd} v(eqb)=0
.option method=gear reltol=1e-3
.csparam supply={vdd}

.control
set num_threads=1
save v(start) v(clk_ctrl) v(valid) i(vbias) i(varray) i(vcmfb) i(vcomparator) i(vsteer) i(vpulsegen) i(vcontrol)
* The plain operating point does not always converge here, so a transient one is the fallback.
optran 0 1 1 50p 10n 0
tran 5p 270n 0 10p
meas tran tstart when v(start)=0.6 rise=1
meas tran tsample when v(clk_ctrl)=0.6 rise=1 from=$&tstart
meas tran tvalid when v(valid)=0.6 rise=1
meas tran i_bias avg i(vbias) from=$&tsample to=$&tvalid
meas tran i_array avg i(varray) from=$&tsample to=$&tvalid
meas tran i_cmfb avg i(vcmfb) from=$&tsample to=$&tvalid
meas tran i_comparator avg i(vcomparator) from=$&tsample to=$&tvalid
meas tran i_steer avg i(vsteer) from=$&tsample to=$&tvalid
meas tran i_pulsegen avg i(vpulsegen) from=$&tsample to=$&tvalid
meas tran i_control avg i(vcontrol) from=$&tsample to=$&tvalid
let total = 0
let bias_uw = i_bias*supply*1e6
let total = total + bias_uw
echo "bias_uw = $&bias_uw"
let array_uw = i_array*supply*1e6
let total = total + array_uw
echo "array_uw = $&array_uw"
let cmfb_uw = i_cmfb*supply*1e6
let total = total + cmfb_uw
echo "cmfb_uw = $&cmfb_uw"
let comparator_uw = i_comparator*supply*1e6
let total = total + comparator_uw
echo "comparator_uw = $&comparator_uw"
let steer_uw = i_steer*supply*1e6
let total = total + steer_uw
echo "steer_uw = $&steer_uw"
let pulsegen_uw = i_pulsegen*supply*1e6
let total = total + pulsegen_uw
echo "pulsegen_uw = $&pulsegen_uw"
let control_uw = i_control*supply*1e6
let total = total + control_uw
echo "control_uw = $&control_uw"
let average_mw = total/1000
echo "average_mw = $&average_mw"
.endc
.end
