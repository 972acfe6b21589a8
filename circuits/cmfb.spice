.subckt cmfb plate_p plate_n vcm vbn chop chopb eq eqb vdd vss
* COMMON-MODE SENSE
* Plate pair against a vcm pair on one 10 uA tail. The vcm side's current is mirrored into the
* plate loads, so the loop has one slow pole, the plates themselves.
xtail nt vbn vss vss sg13_lv_nmos w=8u l=16u
* Wide pair near weak inversion, so the plate common mode moves less than 0.1 V over the span.
xsp vdd plate_p nt vss sg13_lv_nmos w=4u l=0.5u
xsn vdd plate_n nt vss sg13_lv_nmos w=4u l=0.5u
xrp ndl vcm nt vss sg13_lv_nmos w=4u l=0.5u
xrn ndl vcm nt vss sg13_lv_nmos w=4u l=0.5u
xdl ndl ndl vdd vdd sg13_lv_pmos w=2u l=0.5u         ; short, so the mirror pole stays far above the loop crossover

* LOADS
* Their mismatch is removed by swapping them between plates every cycle.
xl1 nl1 ndl vdd vdd sg13_lv_pmos w=4u l=0.5u         ; twice the diode for loop gain
xl2 nl2 ndl vdd vdd sg13_lv_pmos w=4u l=0.5u

* CHOPPER
xc1p plate_p chop nl1 vdd sg13_lv_pmos w=0.5u l=0.13u
xc1n plate_n chopb nl1 vdd sg13_lv_pmos w=0.5u l=0.13u
xc2n plate_n chop nl2 vdd sg13_lv_pmos w=0.5u l=0.13u
xc2p plate_p chopb nl2 vdd sg13_lv_pmos w=0.5u l=0.13u

* EQUALIZATION
* Between conversions nothing sinks from the plates, so they are tied to vcm as well as to each other
* while the loads are switched off. A conversion then starts at vcm with the loop near balance.
* PMOS to vcm, since an NMOS at 0.8 V has too little overdrive at ss_cold.
xeqn plate_p eq plate_n vss sg13_lv_nmos w=1u l=0.13u
xeqq plate_p eqb plate_n vdd sg13_lv_pmos w=1u l=0.13u
xeqp plate_p eqb vcm vdd sg13_lv_pmos w=1u l=0.13u
xeqm plate_n eqb vcm vdd sg13_lv_pmos w=1u l=0.13u
.ends
