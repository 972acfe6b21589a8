.subckt bias en vbn vcas vcm vsw vdd vss
* ENABLE
xien enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xpen nr enb vdd vdd sg13_lv_pmos w=2u l=0.13u      ; supply switch of the reference branch
xoff vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; holds the mirror gates at vss while disabled

* REFERENCE CURRENT
* rppd at 260 ohm/sq sets about 10 uA with the diode near 0.45 V at 1.2 V.
xrref nr vbn vss rppd w=0.5u l=130u
xdio vbn vbn vss vss sg13_lv_nmos w=8u l=16u       ; same device as the unit mirror, so I0 equals Iref

* PMOS MIRROR
xmb1 vbp vbn vss vss sg13_lv_nmos w=8u l=16u
xpd  vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u        ; Vsg about 0.75 V at 10 uA
xpup vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; turns the PMOS sources off while disabled

* CASCODE BIAS
* A small long diode puts vcas about 0.3 V above the cascode's Vgs, the unit mirror's drain headroom.
xpcas vcas vbp vdd vdd sg13_lv_pmos w=4u l=2u
xncas vcas vcas vss vss sg13_lv_nmos w=1u l=4u

* PLATE COMMON MODE
* A tap at 0.72 of the regulated switch rail, so vcm is tied to vss and tracks the rail that sets the
* switches' source node. The divider is also the regulator's floor load.
xrct vsw ncm vss rppd w=0.5u l=117u                ; 61 k
xrcb ncm vss vss rppd w=0.5u l=300u                ; 156 k
xrcm ncm vcm vss rppd w=0.5u l=100u                ; 52 k with 1 pF puts the pole near 3 MHz
xccm vcm vss cap_cmim w=26u l=26u

* SWITCH RAIL REFERENCE
xpsr nsr1 vbp vdd vdd sg13_lv_pmos w=2u l=2u
xsr1 nsr1 nsr1 nsr2 vss sg13_lv_nmos w=1u l=2u
xsr2 nsr2 nsr2 vss vss sg13_lv_nmos w=1u l=2u
xrsr nsr1 vref vss rppd w=0.5u l=100u
xcsr vref vss cap_cmim w=26u l=26u

* SWITCH RAIL REGULATOR
* One-stage OTA and a PMOS pass device. The MIM on vsw supplies the drivers' gate charge at each
* edge, which the loop is too slow to follow, and filters supply ripple; it is the loop's dominant
* pole at every load from the vcm divider alone to the drivers' 64 uA. The second pole is at the pass
* gate ngo. The pass device's gm grows with the load and carries the unity gain up towards that pole,
* so ngo is kept low-ohmic (short OTA devices at twice the reference current) and the MIM large.
vfb vsw nfb dc 0                                   ; loop probe: the rail bench injects here, at a gate
xota_t ntl vbn vss vss sg13_lv_nmos w=16u l=16u    ; tail at twice the reference current
xota_r ngo vref ntl vss sg13_lv_nmos w=3u l=0.25u  ; short pair and mirror set the resistance at ngo
xota_f ndi nfb ntl vss sg13_lv_nmos w=3u l=0.25u
xota_d ndi ndi vdd vdd sg13_lv_pmos w=2.5u l=0.2u  ; widths set the OTA's systematic offset: vsw 1.004 V at tt
xota_m ngo ndi vdd vdd sg13_lv_pmos w=2.5u l=0.2u
xpass vsw ngo vdd vdd sg13_lv_pmos w=6u l=0.13u
xpoff ngo en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcsw vsw vss cap_cmim w=64u l=64u                  ; about 6 pF, within the kit's 75 um side
.ends
