.subckt pg_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt pg_slow a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.15u l=0.4u $ long channel for delay at low charge
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.4u
.ends

* Mux form of XNOR(r, t). The event on r always reaches y through r1 or r2, never straight
* from the pin, so both edge polarities see an inverter threshold.
.subckt pg_xnor r t tb y vdd vss
xi1 r r1 vdd vss pg_inv wn=0.3u wp=0.6u $ same input load on rep_in and rep_out
xi2 r1 r2 vdd vss pg_inv wn=0.3u wp=0.6u $ r1 and r2 drive the pass gates equally
xm1 r2 t y vss sg13_lv_nmos w=0.4u l=0.13u
xm2 r2 tb y vdd sg13_lv_pmos w=0.4u l=0.13u
xm3 r1 tb y vss sg13_lv_nmos w=0.4u l=0.13u
xm4 r1 t y vdd sg13_lv_pmos w=0.4u l=0.13u
.ends

.subckt pulsegen clk rep_in rep_out pulse pulseb vdd vss
* TOGGLE FLIP-FLOP
xt1 t1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xt2 x clk t1 vdd sg13_lv_pmos w=0.3u l=0.13u
xt3 x q vss vss sg13_lv_nmos w=0.15u l=0.13u
xt4 y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xt5 y x t2 vss sg13_lv_nmos w=0.6u l=0.13u $ fast evaluate, sets the q rise
xt6 t2 clk vss vss sg13_lv_nmos w=0.6u l=0.13u
xt7 q y vdd vdd sg13_lv_pmos w=1u l=0.13u $ q rise takes two stages, so it gets the strong device
xt8 q clk t3 vss sg13_lv_nmos w=0.3u l=0.13u $ weak q fall, evens the start time of both cycle types
xt9 t3 y vss vss sg13_lv_nmos w=0.3u l=0.13u

* REPLICA DRIVE
xl1 q l1 vdd vss pg_inv wn=0.4u wp=0.8u $ same pair as the replica output stage, so rep_in and rep_out slew alike
xl2 l1 rep_in vdd vss pg_inv wn=0.6u wp=1.2u
xli rep_in nc_in vdd vss pg_inv wn=0.15u wp=0.3u $ mirrors the reference chain input on rep_out
xlo rep_out nc_out vdd vss pg_inv wn=0.3u wp=0.6u $ mirrors the replica input stage on rep_in

* REFERENCE LEVEL
* t follows rep_out by about 0.23 ns at tt, so it holds the level both pins had before this
* cycle's edges. It may flip before pulse falls at ss_cold, but the released start mux reaches
* pb well after bb does. The end mux (u) is released two stages after the start mux.
xr1 rep_out h1 vdd vss pg_inv wn=0.15u wp=0.3u $ light load on rep_out, the replica delay counts
xr2 h1 h2 vdd vss pg_slow
xr3 h2 h3 vdd vss pg_slow
xr4 h3 t vdd vss pg_inv wn=0.15u wp=0.3u
xr5 t tb vdd vss pg_inv wn=0.15u wp=0.3u
xr6 tb u vdd vss pg_inv wn=0.15u wp=0.3u
xr7 u ub vdd vss pg_inv wn=0.15u wp=0.3u
xr8 ub nc_ref vdd vss pg_inv wn=0.15u wp=0.3u $ equal load on ub

* EDGE COMPARE
* The two muxes are identical and see the same reference level in a cycle, so a rising cycle
* and a falling cycle each give equal start and end delays. The end mux switches back two
* stages after the start mux, which keeps the output free of a glitch.
xa rep_in t tb an vdd vss pg_xnor
xb rep_out u ub bn vdd vss pg_xnor
xai an a vdd vss pg_inv wn=0.8u wp=1.6u
xbi bn b vdd vss pg_inv wn=0.8u wp=1.6u $ equal to xai, so an and bn carry equal loads
xbb b bb vdd vss pg_inv wn=2u wp=0.8u $ same input as the NAND a pin

* OUTPUT
* pb falls on the start through the series pair and rises on the end one stage later. The
* series pair and the output pull-up are sized against bb, pb rise and the output pull-down,
* NMOS against NMOS and PMOS against PMOS. The stage is sized for its real load, the pulse gate's
* inverters; at tt a 73 ps delay still gives a pulse 10 ps short, which the pulse gate then loses.
xg1 pb a gm vss sg13_lv_nmos w=2u l=0.13u
xg2 gm bb vss vss sg13_lv_nmos w=2.8u l=0.13u
xg3 pb a vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ only restores pb after the cycle
xg4 pb bb vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xo pb pulse vdd vss pg_inv wn=4.4u wp=2.5u $ slow rise takes back the end path's extra stage; load is xbp, about 12 fF
xob1 pb pbi vdd vss pg_inv wn=1.6u wp=1.6u $ complement for the dump-side drivers
xob2 pbi pulseb vdd vss pg_inv wn=2u wp=6.6u $ strong rise, so pulseb ends close to pulse; load is xbn
.ends
