* rail: loop gain of the switch-rail regulator at its lightest and heaviest load
* The loop is broken at the gate of the OTA's feedback input (xota_f): the bias's loop probe vfb
* carries the AC signal, and a gate draws no current, so this is the same as a break with a large
* inductor closing the DC path. Lightest load: the vcm divider alone. Heaviest: the switch drivers'
* mean draw from vsw in a conversion window at the fast corners, 64 uA, as a DC sink. Three loads in
* between (4, 16, 32 uA) are run too, and phase_margin_deg is the least margin over all five.
xbias vdd vbn vcas vcm vsw vdd 0 bias
iload vsw 0 dc 0

vdd vdd 0 {vdd}

.control
set num_threads=1
alter @v.xbias.vfb[acmag] = 1
let loads = vector(5)
let loads[0] = 0
let loads[1] = 4e-6
let loads[2] = 16e-6
let loads[3] = 32e-6
let loads[4] = 64e-6
let pms = vector(5)
let fus = vector(5)
let vsws = vector(5)
let k = 0
while k < 5
  let il = loads[k]
  alter iload dc = $&il
  op
  let vsws[k] = v(vsw)
  ac dec 40 1k 100g
  let t = -v(vsw)/v(xbias.nfb)
  let tm = db(t)
  let tp = 180 + 180/pi*cph(t)
  meas ac fu when tm=0 fall=1
  meas ac pm find tp at=fu
  let pms[k] = pm
  let fus[k] = fu/1e6
  let k = k + 1
end
let worst = vecmin(pms)
let pm_0u = pms[0]
let pm_4u = pms[1]
let pm_16u = pms[2]
let pm_32u = pms[3]
let pm_64u = pms[4]
let fu_0u = fus[0]
let fu_64u = fus[4]
let fu_max = vecmax(fus)
let vsw_0u = vsws[0]
let vsw_64u = vsws[4]
echo "vsw_light_v = $&vsw_0u"
echo "vsw_heavy_v = $&vsw_64u"
echo "unity_light_mhz = $&fu_0u"
echo "unity_heavy_mhz = $&fu_64u"
echo "unity_max_mhz = $&fu_max"
echo "margin_light_deg = $&pm_0u"
echo "margin_4u_deg = $&pm_4u"
echo "margin_16u_deg = $&pm_16u"
echo "margin_32u_deg = $&pm_32u"
echo "margin_heavy_deg = $&pm_64u"
echo "phase_margin_deg = $&worst"
.endc
.end
