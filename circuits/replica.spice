.subckt rep_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt replica in out vdd_rep vss
* BUFFER CHAIN
xin in n1 vdd_rep vss rep_inv wn=0.3u wp=0.6u $ input stage, mirrored by the dummy on rep_out in pulsegen
xdrv n1 line vdd_rep vss rep_inv wn=0.4u wp=0.8u $ synchronization buffer, DAC buffer scaled down by about 10

* LINE LOAD
* The DAC's sequence line is estimated at about 150 um of route to its unit row (15 fF) plus
* four unit switch-driver inputs (about 4 fF). Scaled with the buffer by 1/10 this is 2 fF.
cline line vss 2f

* RECEIVER AND OUTPUT
xrx line n3 vdd_rep vss rep_inv wn=0.4u wp=0.8u $ unit-side receiver, restores the slow line edge
xout n3 out vdd_rep vss rep_inv wn=0.6u wp=1.2u $ same pair as the pulsegen drive of rep_in
.ends
