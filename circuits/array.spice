.include unit.spice
.subckt array vbn vcas wake wakeb ga gab gb gbb gc gcb plate_p plate_n vdd vss
* DUMMIES AT BOTH ENDS
xdl vss vcas vss vdd vss vss vdd vdd vss unit
xdr vss vcas vss vdd vss vss vdd vdd vss unit

* PULSE UNITS
xa vbn vcas wake wakeb ga gab plate_p vdd vss unit
xb vbn vcas wake wakeb gb gbb plate_p vdd vss unit

* REFERENCE UNIT
xc vbn vcas wake wakeb gc gcb plate_n vdd vss unit

* WIRE LOADS
* Plate lines about 60 um each across the array at 0.1 fF/um on Metal2.
cwp plate_p vss 6f
cwn plate_n vss 6f
.ends
