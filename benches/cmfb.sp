* cmfb: common-mode loop gain at the smallest and largest plate current
* Units are represented by their average current on each plate: 2*I0*tau/T at 40 ps and 254 ps.
xbias vdd vbn vcas vcm vsw vdd 0 bias

* SMALL PLATE CURRENT
xlo pl vnl vcm vbn 0 vdd 0 vdd vdd 0 cmfb
vil pl pel dc 0 ac 1
vin vnl nel dc 0 ac 1
xcl pel nel 0 intcap
il1 pel 0 0.8u
il2 nel 0 0.8u

* LARGE PLATE CURRENT
xhi ph vnh vcm vbn 0 vdd 0 vdd vdd 0 cmfb
vih ph peh dc 0 ac 1
vinh vnh neh dc 0 ac 1
xch peh neh 0 intcap
ih1 peh 0 5.1u
ih2 neh 0 5.1u

vdd vdd 0 {vdd}

.control
set num_threads=1
ac dec 40 10k 10g
let gl = -v(pel)/v(pl)
let gh = -v(peh)/v(ph)
let ml = db(gl)
let mh = db(gh)
let pl_deg = 180 + 180/pi*cph(gl)
let ph_deg = 180 + 180/pi*cph(gh)
meas ac fl when ml=0 fall=1
meas ac fh when mh=0 fall=1
meas ac pml find pl_deg at=fl
meas ac pmh find ph_deg at=fh
meas ac dcl find ml at=10k
meas ac dch find mh at=10k
let pm = pml
if pmh lt pml
  let pm = pmh
end
let fl_mhz = fl/1e6
let fh_mhz = fh/1e6
echo "unity_small_mhz = $&fl_mhz"
echo "unity_large_mhz = $&fh_mhz"
echo "margin_small_deg = $&pml"
echo "margin_large_deg = $&pmh"
echo "phase_margin_deg = $&pm"
.endc
.end
