.subckt gate_inv a y vdd vss wn=0.3u wp=0.6u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt drvnor a en_b y vsw vss
* Strong rise and weak fall in both switch drivers, so the plate and dump switches overlap on every
* swap and the steered width stays symmetric about the pulse.
xpe np en_b vsw vsw sg13_lv_pmos w=16u l=0.13u      ; static in the window
xpa y a np vsw sg13_lv_pmos w=8u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.6u l=0.13u
xne y en_b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends

.subckt drvnand a en y vsw vss
xpa y a vsw vsw sg13_lv_pmos w=4u l=0.13u
xpe y en vsw vsw sg13_lv_pmos w=1u l=0.13u
xna y a nn vss sg13_lv_nmos w=1.5u l=0.13u
xne nn en vss vss sg13_lv_nmos w=1.5u l=0.13u         ; static in the window
.ends

.subckt pulse_gate pulse pulseb win winb ga gab gb gbb vsw vdd vss
* The window gate sits in series inside each switch driver and is static during the window, so the
* pulse former's complementary outputs pass two stages only.
xbp pulse nb vdd vss gate_inv wn=2u wp=4u
xbn pulseb na vdd vss gate_inv wn=2u wp=4u
xga nb winb ga vsw vss drvnor
xgb nb winb gb vsw vss drvnor
xgab na win gab vsw vss drvnand
xgbb na win gbb vsw vss drvnand

* WIRE LOADS
* Switch gate lines about 40 um each.
cwga ga vss 4f
cwgb gb vss 4f
.ends

