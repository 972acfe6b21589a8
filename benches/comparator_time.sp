* comparator decision time, kickback and power

.param vlow=0.6 vhigh=0.9 vstep=1m
.param cplate=400f rsource=10meg
.param iflip={2*cplate*vstep/200p}  $ moves the differential by 2 vstep in one 200 ps pulse
.csparam vdd={vdd}
.csparam vhalf={vdd/2}
.csparam cplate={cplate}

* SUPPLIES
vddlow vddlow 0 {vdd}
vddhigh vddhigh 0 {vdd}
vddclock vddclock 0 {vdd}

* CLOCK BUFFERS
vclock clocksource 0 pulse(0 {vdd} 0.45n 30p 30p 0.47n 1n)
xbufferlow1 clockmidlow clocksource vddclock 0 sg13g2_inv_1
xbufferlow2 clklow clockmidlow vddclock 0 sg13g2_inv_2
xbufferhigh1 clockmidhigh clocksource vddclock 0 sg13g2_inv_1
xbufferhigh2 clkhigh clockmidhigh vddclock 0 sg13g2_inv_2

* COMPARATORS AT 0.6 V AND 0.9 V COMMON MODE
xlow inplow innlow clklow declow decblow vddlow 0 comparator
xhigh inphigh innhigh clkhigh dechigh decbhigh vddhigh 0 comparator

* FLIP-FLOP AND INVERTER LOADS
cdeclow declow 0 4f
cdecblow decblow 0 4f
cdechigh dechigh 0 4f
cdecbhigh decbhigh 0 4f

* PLATES
* The first firing sees +vstep. Current pulses in the reset phases before firings 3, 5, 6 and 7
* flip the sign, so the signs of firings 1 to 7 are + + - - + - +.
vplow sourceplow 0 {vlow+vstep/2}
vnlow sourcenlow 0 {vlow-vstep/2}
rplow sourceplow inplow {rsource}
rnlow sourcenlow innlow {rsource}
cplow inplow 0 {cplate}
cnlow innlow 0 {cplate}
vphigh sourcephigh 0 {vhigh+vstep/2}
vnhigh sourcenhigh 0 {vhigh-vstep/2}
rphigh sourcephigh inphigh {rsource}
rnhigh sourcenhigh innhigh {rsource}
cphigh inphigh 0 {cplate}
cnhigh innhigh 0 {cplate}

idownplow inplow 0 pulse(0 {iflip/2} 2.1n 30p 30p 170p 3n)
idownnlow 0 innlow pulse(0 {iflip/2} 2.1n 30p 30p 170p 3n)
iupplow 0 inplow pulse(0 {iflip/2} 4.1n 30p 30p 170p 2n)
iupnlow innlow 0 pulse(0 {iflip/2} 4.1n 30p 30p 170p 2n)
idownphigh inphigh 0 pulse(0 {iflip/2} 2.1n 30p 30p 170p 3n)
idownnhigh 0 innhigh pulse(0 {iflip/2} 2.1n 30p 30p 170p 3n)
iupphigh 0 inphigh pulse(0 {iflip/2} 4.1n 30p 30p 170p 2n)
iupnhigh innhigh 0 pulse(0 {iflip/2} 4.1n 30p 30p 170p 2n)

* LATCH START
.ic v(declow)=0 v(dechigh)=0 v(decblow)={vdd} v(decbhigh)={vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1
save clklow clkhigh declow decblow dechigh decbhigh inplow innlow inphigh innhigh vddlow#branch vddhigh#branch
tran 2p 7.2n

* FIRINGS 2 TO 7
* Firings 2 and 4 repeat the previous decision and only check it. The others toggle the latch
* and give the decision time.
compose expected values 1 1 0 0 1 0 1
let failures = 0
let decisionworst = 0
let kickbackworst = 0
let powerworst = 0
foreach side low high
  let diff$side = v(inp$side) - v(inn$side)
  let sidefailures = 0
  let decisionside = 0
  let chargeplus = 0
  let chargeminus = 0
  let countplus = 0
  let countminus = 0
  let k = 2
  while k le 7
    let sign = expected[k-1]
    let toggles = abs(sign - expected[k-2])
    let rising = -1
    let falling = -1
    meas tran rising when v(clk$side)=$&vhalf rise=$&k
    meas tran falling when v(clk$side)=$&vhalf fall=$&k
    if (rising lt 0) or (falling lt rising)
      echo "comparator_time: clock edges of firing $&k not found, $side common mode"
      let sidefailures = sidefailures + 1
    end

    if toggles
      let crossdec = -1
      let crossdecb = -1
      meas tran crossdec when v(dec$side)=$&vhalf td=$&rising cross=1
      meas tran crossdecb when v(decb$side)=$&vhalf td=$&rising cross=1
      let decision = crossdec - rising
      if crossdecb gt crossdec
        let decision = crossdecb - rising
      end
      if (crossdec lt rising) or (crossdecb lt rising) or (decision gt falling - rising)
        echo "comparator_time: firing $&k did not resolve while clk was high, $side common mode"
        let sidefailures = sidefailures + 1
      end
      if decision gt decisionside
        let decisionside = decision
      end
    end

    let sampleat = rising - 20e-12
    let before = 0
    meas tran before find diff$side at=$&sampleat
    let sampleat = falling - 30e-12
    let after = 0
    let decfinal = -1
    meas tran after find diff$side at=$&sampleat
    meas tran decfinal find v(dec$side) at=$&sampleat
    let decided = decfinal gt vhalf
    if (decfinal lt -0.5) or (abs(decided - sign) gt 0.5)
      echo "comparator_time: wrong decision at firing $&k, $side common mode"
      let sidefailures = sidefailures + 1
    end
    if sign
      let chargeplus = chargeplus + cplate*(after - before)
      let countplus = countplus + 1
    else
      let chargeminus = chargeminus + cplate*(after - before)
      let countminus = countminus + 1
    end
    let k = k + 1
  end
  let kickbackside = abs(chargeplus/countplus - chargeminus/countminus)

  * firings 5 to 7 toggle, three whole cycles
  let supply = 0
  let current = i(vdd$side)
  meas tran supply avg current from=4.2n to=7.2n
  let powerside = -supply*vdd
  let powerside_uw = powerside*1e6

  if sidefailures gt 0
    echo "decision_{$side}_ps = failed"
    echo "kickback_{$side}_fc = failed"
  else
    let decisionside_ps = decisionside*1e12
    let kickbackside_fc = kickbackside*1e15
    echo "decision_{$side}_ps = $&decisionside_ps"
    echo "kickback_{$side}_fc = $&kickbackside_fc"
  end
  echo "power_{$side}_uw = $&powerside_uw"
  let failures = failures + sidefailures
  if decisionside gt decisionworst
    let decisionworst = decisionside
  end
  if kickbackside gt kickbackworst
    let kickbackworst = kickbackside
  end
  if powerside gt powerworst
    let powerworst = powerside
  end
end

* RESULTS
let decision_ps = decisionworst*1e12
let kickback_fc = kickbackworst*1e15
let power_uw = powerworst*1e6
if failures gt 0
  echo "decision_ps = failed"
  echo "kickback_fc = failed"
else
  echo "decision_ps = $&decision_ps"
  echo "kickback_fc = $&kickback_fc"
end
echo "power_uw = $&power_uw"
.endc
