.subckt comparator inp inn clk dec decb vdd vss

* INPUT PAIR AND TAIL
xtail tail clk vss vss sg13_lv_nmos w=2.8u l=0.13u  $ wide, keeps the tail near vss so the pair gets all of a 0.6 V common mode
xinp dp inp tail vss sg13_lv_nmos w=4u l=0.2u  $ l above minimum for its lower threshold (halo), needed at 0.6 V common mode
xinn dn inn tail vss sg13_lv_nmos w=4u l=0.2u  $ matches xinp

* REGENERATIVE PAIRS
xcrossnp outp outn dp vss sg13_lv_nmos w=0.75u l=0.2u  $ l=0.2u lowers the threshold at the metastable point, small because the pair loads itself
xcrossnn outn outp dn vss sg13_lv_nmos w=0.75u l=0.2u  $ matches xcrossnp
xcrosspp outp outn vdd vdd sg13_lv_pmos w=0.55u l=0.13u  $ small, wider only adds overlap capacitance and crowbar current
xcrosspn outn outp vdd vdd sg13_lv_pmos w=0.55u l=0.13u  $ matches xcrosspp

* RESET
xresetop outp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ with xequal restores outp well within the low clock phase at ss_cold
xreseton outn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ matches xresetop
xresetdp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ recharges dp and, through the pair, the tail node
xresetdn dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ matches xresetdp

* The outputs are shorted during reset. Without it the side that won is still visibly low at
* the next firing, which shows up as a hysteresis far larger than 1 mV.
xequal outp clk outn vdd sg13_lv_pmos w=0.3u l=0.13u  $ small, only has to equalize, the reset devices carry the charge

* LATCH DRIVERS
* The StrongARM outputs see only these inverters, whose outputs are low at every firing. A NAND
* input on outp/outn loads it differently after a 1 than after a 0, which showed up as a
* hysteresis of several mV.
xsetpp setp outp vdd vdd sg13_lv_pmos w=0.4u l=0.13u  $ small gate on outp, high threshold so setp follows outp early
xsetpn setp outp vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum
xsetnp setn outn vdd vdd sg13_lv_pmos w=0.4u l=0.13u  $ matches xsetpp
xsetnn setn outn vss vss sg13_lv_nmos w=0.15u l=0.13u  $ matches xsetpn
xbarpp setbarp setp vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ drives the NAND inputs
xbarpn setbarp setp vss vss sg13_lv_nmos w=0.3u l=0.13u  $ fast falling edge into the NAND
xbarnp setbarn setn vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ matches xbarpp
xbarnn setbarn setn vss vss sg13_lv_nmos w=0.3u l=0.13u  $ matches xbarpn

* NAND SR LATCH
xnanddp1 dec setbarp vdd vdd sg13_lv_pmos w=0.75u l=0.13u  $ sets dec, drives 4 fF
xnanddp2 dec decb vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ hold only, weak so that xassistd wins
xnanddn1 dec decb stackd vss sg13_lv_nmos w=0.3u l=0.13u  $ minimum, the falling edge comes from xassistd
xnanddn2 stackd setbarp vss vss sg13_lv_nmos w=0.3u l=0.13u  $ minimum
xnandbp1 decb setbarn vdd vdd sg13_lv_pmos w=0.75u l=0.13u  $ matches xnanddp1
xnandbp2 decb dec vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ matches xnanddp2
xnandbn1 decb dec stackb vss sg13_lv_nmos w=0.3u l=0.13u  $ matches xnanddn1
xnandbn2 stackb setbarn vss vss sg13_lv_nmos w=0.3u l=0.13u  $ matches xnanddn2

* SET ASSIST
* The output that falls is pulled down from setp/setn in parallel with the NAND, so dec and decb
* settle together instead of one NAND delay apart.
xassistb decb setp vss vss sg13_lv_nmos w=0.55u l=0.13u  $ overpowers the weak hold device
xassistd dec setn vss vss sg13_lv_nmos w=0.55u l=0.13u  $ matches xassistb

* WIRE LOADS
* Estimated at 1 fF per 10 um of route in a cell about 10 um wide.
cwireclk clk vss 1f  $ clock over the tail, reset and equalizer gates
cwireoutp outp vss 0.5f  $ StrongARM to latch
cwireoutn outn vss 0.5f
cwiredec dec vss 0.5f  $ latch to the cell edge
cwiredecb decb vss 0.5f
.ends
