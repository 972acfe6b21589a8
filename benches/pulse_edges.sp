* pulse_edges: pulse former into the real pulse gate, drivers and units at a short, the replica's and a long delay
.param clong={vdd < 1.1 ? 2f : (vdd > 1.3 ? 28f : 14f)} $ keeps the long delay near 240 ps at each corner
.param vplate=0.72
.csparam vh={vdd/2}
.csparam tfirst=0.215n

vdd vdd 0 {vdd}
vsh vdd_s 0 {vdd} $ supply of the short instance's pulse former alone, for its power
vrg vdd_r 0 {vdd}
vlg vdd_l 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 0.2n 30p 30p 0.47n 1n)
rck ck_src clk 1k
vwin win 0 {vdd}
vwinb winb 0 0

* SHORT DELAY
* Two plain stages ending like the replica's output stage, about 73 ps at tt and 52 ps at ff_hot.
xs clk s_in s_out s_pulse s_pulseb vdd_s 0 pulsegen
xs1 s_in s_mid vdd 0 pg_inv wn=0.3u wp=0.6u
xs2 s_mid s_out vdd 0 pg_inv wn=0.6u wp=1.2u
xsg s_pulse s_pulseb win winb s_ga s_gab s_gb s_gbb s_vsw vdd 0 pulse_gate
xsb vdd s_vbn s_vcas s_vcm s_vsw vdd 0 bias
xsa s_vbn s_vcas vdd 0 s_ga s_gab s_gb s_gbb s_vsw 0 s_pp s_pn vdd 0 array
vsp s_pp 0 {vplate}
vsn s_pn 0 {vplate}

* REPLICA DELAY
xr clk r_in r_out r_pulse r_pulseb vdd_r 0 pulsegen
xrr r_in r_out vdd_rep 0 replica
vrep vdd_rep 0 {vrep}
xrg r_pulse r_pulseb win winb r_ga r_gab r_gb r_gbb r_vsw vdd 0 pulse_gate
xrb vdd r_vbn r_vcas r_vcm r_vsw vdd 0 bias
xra r_vbn r_vcas vdd 0 r_ga r_gab r_gb r_gbb r_vsw 0 r_pp r_pn vdd 0 array
vrp r_pp 0 {vplate}
vrn r_pn 0 {vplate}

* LONG DELAY
xl clk l_in l_out l_pulse l_pulseb vdd_l 0 pulsegen
xl1 l_in l_m1 vdd 0 pg_inv wn=0.3u wp=0.6u
cl l_m1 0 {clong}
xl2 l_m1 l_m2 vdd 0 pg_inv wn=0.3u wp=0.6u
xl3 l_m2 l_m3 vdd 0 pg_inv wn=0.4u wp=0.8u
xl4 l_m3 l_out vdd 0 pg_inv wn=0.6u wp=1.2u
xlg l_pulse l_pulseb win winb l_ga l_gab l_gb l_gbb l_vsw vdd 0 pulse_gate
xlb vdd l_vbn l_vcas l_vcm l_vsw vdd 0 bias
xla l_vbn l_vcas vdd 0 l_ga l_gab l_gb l_gbb l_vsw 0 l_pp l_pn vdd 0 array
vlp l_pp 0 {vplate}
vln l_pn 0 {vplate}

* START STATE
* Units A and B steer onto plate P for the pulse and unit C onto plate N all the time, so the
* plate currents give the steered width against one whole period. Only the toggle flip-flops
* get initial values.
.ic v(xs.q)=0 v(xs.x)={vdd} v(xs.y)=0
.ic v(xr.q)=0 v(xr.x)={vdd} v(xr.y)=0
.ic v(xl.q)=0 v(xl.x)={vdd} v(xl.y)=0
.option method=gear reltol=1e-4

.control
set num_threads=1
save clk s_in s_out s_pulse s_ga s_gab s_vsw s_vbn r_in r_out r_pulse r_ga r_gab r_vsw r_vbn
save l_in l_out l_pulse l_ga l_gab l_vsw l_vbn
save vsh#branch vsp#branch vsn#branch vrp#branch vrn#branch vlp#branch vln#branch
tran 1p 24.4n 0 2p

* CYCLES 20 TO 23 OF EACH INSTANCE
* The switch rail sags under the drivers' load and settles within about 20 cycles at ss_cold and
* ff_hot, so the measured cycles start there.
let fails = 0
let offs = vector(3)
let asyms = vector(3)
let delays = vector(3)
let gates = vector(3)
let steers = vector(3)
let t0 = $&tfirst + 20n
let t1 = $&tfirst + 21n
let t3 = $&tfirst + 23n
let t4 = $&tfirst + 24n
let start_ns = 0
let end_margin_ns = 1
let gate_end_margin_ns = 1
let bias_moved_pct = 0
let rail_drift_pct = 0
let rail_sag_mv = 0
let ii = 0
while ii < 3
  let w0 = (1 - ii)*(2 - ii)/2
  let w1 = ii*(2 - ii)
  let w2 = ii*(ii - 1)/2
  let x_in = v(s_in)*w0 + v(r_in)*w1 + v(l_in)*w2
  let x_out = v(s_out)*w0 + v(r_out)*w1 + v(l_out)*w2
  let x_pulse = v(s_pulse)*w0 + v(r_pulse)*w1 + v(l_pulse)*w2
  let x_gate = (v(s_ga) - v(s_gab))*w0 + (v(r_ga) - v(r_gab))*w1 + (v(l_ga) - v(l_gab))*w2
  let x_plate = i(vsp)*w0 + i(vrp)*w1 + i(vlp)*w2
  let x_ref = i(vsn)*w0 + i(vrn)*w1 + i(vln)*w2
  let x_vbn = v(s_vbn)*w0 + v(r_vbn)*w1 + v(l_vbn)*w2
  let x_vsw = v(s_vsw)*w0 + v(r_vsw)*w1 + v(l_vsw)*w2
  let worst = 0
  let worst_gate = 0
  let sum_r = 0
  let sum_f = 0
  let n_r = 0
  let n_f = 0
  let sum_d = 0
  let k = 20
  while k <= 23
    let tw = $&tfirst + k*1n - 0.1n
    let tc = -1
    meas tran tc when v(clk)=$&vh rise=1 td=$&tw
    let tq = tc + 0.5n
    let tin = -1
    let tpr = -1
    let tnext = -1
    meas tran tin when x_in=$&vh cross=1 td=$&tc
    meas tran tpr when x_pulse=$&vh rise=1 td=$&tc
    meas tran tnext when v(clk)=$&vh rise=1 td=$&tq
    let tout = -1
    let tpf = -1
    meas tran tout when x_out=$&vh cross=1 td=$&tin
    meas tran tpf when x_pulse=$&vh fall=1 td=$&tpr
    if tc < 0 | tin < 0 | tpr < 0 | tnext < 0 | tout < 0 | tpf < 0
      let fails = fails + 1
    else
      let tlate = tc + 0.9n
      let level = -1
      meas tran level find x_in at=$&tlate
      if level < -0.5
        let fails = fails + 1
      end
      let delay = tout - tin
      let off = (tpf - tpr) - delay
      let sum_d = sum_d + delay
      if level > $&vh
        let sum_r = sum_r + off
        let n_r = n_r + 1
      else
        let sum_f = sum_f + off
        let n_f = n_f + 1
      end
      if abs(off) > abs(worst)
        let worst = off
      end
      if tpr - tc > start_ns*1n
        let start_ns = (tpr - tc)/1n
      end
      if tnext - tpf < end_margin_ns*1n
        let end_margin_ns = (tnext - tpf)/1n
      end

      * switch gates: the plate switch leads where ga rises above gab
      let peak = -1
      meas tran peak max x_gate from=$&tc to=$&tnext
      let width = 0
      if peak > 0
        let tgr = -1
        let tgf = -1
        meas tran tgr when x_gate=0 rise=1 td=$&tc
        meas tran tgf when x_gate=0 fall=1 td=$&tgr
        if tgr < 0 | tgf < 0
          let fails = fails + 1
        else
          let width = tgf - tgr
          if tnext - tgf < gate_end_margin_ns*1n
            let gate_end_margin_ns = (tnext - tgf)/1n
          end
        end
      end
      let goff = width - delay
      if abs(goff) > abs(worst_gate)
        let worst_gate = goff
      end
    end
    let k = k + 1
  end
  if n_r < 1 | n_f < 1
    let fails = fails + 1
    let n_r = 1
    let n_f = 1
  end
  let offs[ii] = worst*1e12
  let asyms[ii] = (sum_r/n_r - sum_f/n_f)*1e12
  let delays[ii] = sum_d/(n_r + n_f)*1e12
  let gates[ii] = worst_gate*1e12

  * steered width over the same four cycles, against unit C's whole period
  let qpulse = 0
  let qref = 0
  meas tran qpulse integ x_plate from=$&t0 to=$&t4
  meas tran qref integ x_ref from=$&t0 to=$&t4
  if qref > 0
    let fails = fails + 1
    let qref = -1
  end
  let steers[ii] = qpulse/(2*qref)*1e3 - delays[ii]

  * mirror bias at its operating point, switch rail settled under the drivers' load
  let vbn_op = 0
  let vbn_win = 0
  let vsw_op = 0
  let vsw_first = 0
  let vsw_last = 0
  meas tran vbn_op find x_vbn at=0
  meas tran vbn_win find x_vbn at=$&t0
  meas tran vsw_op find x_vsw at=0
  meas tran vsw_first avg x_vsw from=$&t0 to=$&t1
  meas tran vsw_last avg x_vsw from=$&t3 to=$&t4
  if 100*abs(vbn_win/vbn_op - 1) > bias_moved_pct
    let bias_moved_pct = 100*abs(vbn_win/vbn_op - 1)
  end
  if 100*abs(vsw_last/vsw_first - 1) > rail_drift_pct
    let rail_drift_pct = 100*abs(vsw_last/vsw_first - 1)
  end
  if (vsw_op - vsw_last)*1e3 > rail_sag_mv
    let rail_sag_mv = (vsw_op - vsw_last)*1e3
  end
  let ii = ii + 1
end
if bias_moved_pct > 1 | rail_drift_pct > 0.5
  echo "bias not settled: vbn moved $&bias_moved_pct %, vsw drifted $&rail_drift_pct %, results are invalid"
  let fails = fails + 1
end

let delay_short_ps = delays[0]
let delay_replica_ps = delays[1]
let delay_long_ps = delays[2]
let offset_short_ps = offs[0]
let offset_long_ps = offs[2]
let asym_short_ps = asyms[0]
let asym_long_ps = asyms[2]
let gate_short_ps = gates[0]
let gate_replica_ps = gates[1]
let gate_long_ps = gates[2]
let steer_short_ps = steers[0]
let steer_replica_ps = steers[1]
let steer_long_ps = steers[2]
let linearity_short_ps = steers[0] - steers[2]
let linearity_replica_ps = steers[1] - steers[2]

* POWER AND RESULTS
let ivdd = 1
meas tran ivdd avg i(vsh) from=$&t0 to=$&t4
if ivdd > 0
  let fails = fails + 1
end
let power_uw = -ivdd*$&vh*2*1e6

if fails > 0
  echo "measurement failures: $&fails, results are invalid"
  let offset_short_ps = 999
  let offset_long_ps = 999
  let linearity_short_ps = 999
  let linearity_replica_ps = 999
end
echo "meas_failures = $&fails"
echo "delay_short_ps = $&delay_short_ps"
echo "delay_replica_ps = $&delay_replica_ps"
echo "delay_long_ps = $&delay_long_ps"
echo "offset_short_ps = $&offset_short_ps"
echo "offset_long_ps = $&offset_long_ps"
echo "asym_short_ps = $&asym_short_ps"
echo "asym_long_ps = $&asym_long_ps"
echo "gate_short_ps = $&gate_short_ps"
echo "gate_replica_ps = $&gate_replica_ps"
echo "gate_long_ps = $&gate_long_ps"
echo "steer_short_ps = $&steer_short_ps"
echo "steer_replica_ps = $&steer_replica_ps"
echo "steer_long_ps = $&steer_long_ps"
echo "linearity_short_ps = $&linearity_short_ps"
echo "linearity_replica_ps = $&linearity_replica_ps"
echo "bias_moved_pct = $&bias_moved_pct"
echo "rail_drift_pct = $&rail_drift_pct"
echo "rail_sag_mv = $&rail_sag_mv"
echo "start_ns = $&start_ns"
echo "end_margin_ns = $&end_margin_ns"
echo "gate_end_margin_ns = $&gate_end_margin_ns"
echo "power_uw = $&power_uw"
.endc
