* pulse_edges: pulse width against the delay it spans, short and long test delay
.param clong={vdd < 1.1 ? 2f : (vdd > 1.3 ? 28f : 14f)} $ keeps the long delay near 240 ps at each corner
.csparam vh={vdd/2}
.csparam tfirst=0.215n

vdd vdd 0 {vdd}
vsh vdd_s 0 {vdd} $ supply of the short instance alone, for its power
vlg vdd_l 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 0.2n 30p 30p 0.47n 1n)
rck ck_src clk 1k

* SHORT DELAY
xs clk s_in s_out s_pulse s_pulseb vdd_s 0 pulsegen
xslb s_pulseb s_loadb vdd 0 pg_inv wn=0.6u wp=1.2u
xs1 s_in s_mid vdd 0 pg_inv wn=0.3u wp=0.6u
xs2 s_mid s_out vdd 0 pg_inv wn=0.6u wp=1.2u
xsl s_pulse s_load vdd 0 pg_inv wn=0.6u wp=1.2u $ about 4 fF, the steering gate

* LONG DELAY
* Both test delays end in the replica's output stage, so s_out and l_out slew like the real
* rep_out. The short one is two plain stages, about 73 ps at tt and 52 ps at ff_hot.
xl clk l_in l_out l_pulse l_pulseb vdd_l 0 pulsegen
xllb l_pulseb l_loadb vdd 0 pg_inv wn=0.6u wp=1.2u
xl1 l_in l_m1 vdd 0 pg_inv wn=0.3u wp=0.6u
cl l_m1 0 {clong}
xl2 l_m1 l_m2 vdd 0 pg_inv wn=0.3u wp=0.6u
xl3 l_m2 l_m3 vdd 0 pg_inv wn=0.4u wp=0.8u
xl4 l_m3 l_out vdd 0 pg_inv wn=0.6u wp=1.2u
xll l_pulse l_load vdd 0 pg_inv wn=0.6u wp=1.2u

.ic v(xs.q)=0 v(xs.x)={vdd} v(xs.y)=0 v(xs.pb)={vdd}
.ic v(xl.q)=0 v(xl.x)={vdd} v(xl.y)=0 v(xl.pb)={vdd}
.option method=gear reltol=1e-4

.control
set num_threads=1
save clk s_in s_out s_pulse l_in l_out l_pulse vsh#branch
tran 1p 7.4n

* CYCLES 3 TO 6 OF BOTH INSTANCES
let fails = 0
let offs = vector(2)
let asyms = vector(2)
let delays = vector(2)
let ii = 0
let start_ns = 0
let end_margin_ns = 1
while ii < 2
  let sel = ii
  let x_in = v(s_in)*(1 - sel) + v(l_in)*sel
  let x_out = v(s_out)*(1 - sel) + v(l_out)*sel
  let x_pulse = v(s_pulse)*(1 - sel) + v(l_pulse)*sel
  let worst = 0
  let sum_r = 0
  let sum_f = 0
  let n_r = 0
  let n_f = 0
  let sum_d = 0
  let k = 3
  while k <= 6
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
  let ii = ii + 1
end
let offset40_ps = offs[0]
let offset250_ps = offs[1]
let asym40_ps = asyms[0]
let asym250_ps = asyms[1]
let delay40_ps = delays[0]
let delay250_ps = delays[1]

* POWER AND RESULTS
let ivdd = 1
meas tran ivdd avg i(vsh) from=3.215n to=7.215n
if ivdd > 0
  let fails = fails + 1
end
let power_uw = -ivdd*$&vh*2*1e6

if fails > 0
  echo "measurement failures: $&fails, results are invalid"
  let offset40_ps = 999
  let offset250_ps = 999
end
echo "meas_failures = $&fails"
echo "delay40_ps = $&delay40_ps"
echo "delay250_ps = $&delay250_ps"
echo "offset40_ps = $&offset40_ps"
echo "offset250_ps = $&offset250_ps"
echo "asym40_ps = $&asym40_ps"
echo "asym250_ps = $&asym250_ps"
echo "start_ns = $&start_ns"
echo "end_margin_ns = $&end_margin_ns"
echo "power_uw = $&power_uw"
.endc
