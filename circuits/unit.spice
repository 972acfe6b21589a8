.subckt unit vbn vcas wake wakeb g gb out dump vss
* MIRROR AND SHUT-OFF
xcs  ncs vbn vss vss sg13_lv_nmos w=8u l=16u       ; 128 um2 for a small unit-ratio sigma, Vdsat near 0.15 V
xs1  ns1 wake ncs vss sg13_lv_nmos w=2u l=0.13u    ; series shut-off, about 10 mV drop at I0
xs2  ncs wakeb vss vss sg13_lv_nmos w=0.5u l=0.13u ; pins the mirror drain while off, gate stays on vbn

* CASCODE
xcas nsw vcas ns1 vss sg13_lv_nmos w=4u l=0.5u     ; raises output impedance seen by the plate

* STEERING PAIR
xsw  out g nsw vss sg13_lv_nmos w=2u l=0.13u       ; low Vgs so the pair fits under vsw at ss_cold
xswd dump gb nsw vss sg13_lv_nmos w=2u l=0.13u

* NEUTRALIZATION
* Half-width devices with drain and source tied cancel the gate-drain overlap charge of the opposite switch.
xnp  out gb out vss sg13_lv_nmos w=1u l=0.13u
xnd  dump g dump vss sg13_lv_nmos w=1u l=0.13u
.ends
