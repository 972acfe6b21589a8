.subckt inv a y vdd vss wn=0.3u wp=0.6u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt tgate a y vdd vss wn=0.3u wp=0.6u
* always-on pass gate, matches one inverter delay on the true path
xp y vss a vdd sg13_lv_pmos w={wp} l=0.13u
xn y vdd a vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt nand2 a b y vdd vss wn=0.6u wp=0.6u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xna y a nm vss sg13_lv_nmos w={wn} l=0.13u
xnb nm b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna y a n1 vss sg13_lv_nmos w=0.9u l=0.13u
xnb n1 b n2 vss sg13_lv_nmos w=0.9u l=0.13u
xnc n2 c vss vss sg13_lv_nmos w=0.9u l=0.13u
.ends

.subckt nor2 a b y vdd vss wn=0.3u wp=1.2u
xpa np a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b np vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt dff d clk q qb vdd vss
* True single-phase clock flip-flop, rising edge. Dynamic nodes hold for a 2 ns period with margin.
xp1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 x clk n1 vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 x d vss vss sg13_lv_nmos w=0.3u l=0.13u
xp3 y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 y x n2 vss sg13_lv_nmos w=0.5u l=0.13u
xn3 n2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xp4 qb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn4 qb clk n3 vss sg13_lv_nmos w=0.5u l=0.13u
xn5 n3 y vss vss sg13_lv_nmos w=0.5u l=0.13u
xo qb q vdd vss inv
.ends

.subckt drv a y vsw vss
* Switch gate driver on the quiet rail.
xp y a vsw vsw sg13_lv_pmos w=3u l=0.13u
xn y a vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends

.include pulse_gate.spice

.subckt steer clk pulse pulseb dec wake_c eq_c win_c clk_cmp clk_ctrl dpair0 dpair1 wake wakeb eq eqb
+ ga gab gb gbb gc gcb chop chopb vsw vdd vss
* CLOCK BUFFERS
xck1 clk ckb vdd vss inv wn=0.6u wp=1.2u
xck2 ckb cki vdd vss inv wn=1.2u wp=2.4u
xck3 ckb ckcb vdd vss inv wn=0.6u wp=1.2u
xck4 ckcb clk_cmp vdd vss inv wn=1.2u wp=2.4u

* DIVIDE BY TWO
* Toggles on the falling clock edge, so every clk_ctrl flip-flop samples 1 GHz signals mid-cycle.
xdiv dq ckb dvq dq vdd vss dff
xdb1 dq cci vdd vss inv wn=0.6u wp=1.2u
xdb2 cci ccb vdd vss inv wn=0.6u wp=1.2u
xdb3 ccb clk_ctrl vdd vss inv wn=0.6u wp=1.2u
xdb4 ccb cc vdd vss inv wn=0.6u wp=1.2u
* LOAD CHOPPING
* Both phases are held high while the plates are equalized, which turns the PMOS loads off.
xch1 dvq eq chb vdd vss nor2
xch2 dq eq ch vdd vss nor2
xch3 chb chop vdd vss inv
xch4 ch chopb vdd vss inv

* RETIMING, FIRST STAGE ON CLK_CTRL
* The control has a whole clk_ctrl period from its edge to this stage.
xr1w wake_c cc wk1 wk1b vdd vss dff
xr1e eq_c cc eq1 eq1b vdd vss dff
xr1n win_c cc wn1 wn1b vdd vss dff

* RETIMING, SECOND STAGE ON THE 1 GHZ EDGE
xr2w wk1 cki wake wakeb vdd vss dff
xr2e eq1 cki eq eqb vdd vss dff
xr2n wn1 cki win winb vdd vss dff

* PULSE GATE
xpg pulse pulseb win winb ga gab gb gbb vsw vdd vss pulse_gate

* DECISION
* The lookahead wn1 keeps the gate edges on the flip-flop. The gate uses win two cycles late, so the
* window's first two cycles carry no reference and no decision is taken on the equal plates that
* the comparator sees at the start of the first cycle.
xwd win cki wd wdb vdd vss dff
xdg dec wd wn1 dgb vdd vss nand3
xdgi dgb dgd vdd vss inv
xdff dgd cki dq1 dq1b vdd vss dff
xrt dq1b dq1bd vdd vss tgate
xdgc dq1bd gc vsw vss drv
xdgcb dq1 gcb vsw vss drv

* DESERIALIZER
xs1 dq1 cki s1 s1b vdd vss dff
xp0 s1 cc dp0 dp0b vdd vss dff
xp1 dq1 cc dp1 dp1b vdd vss dff
xo0 dp0b dpair0 vdd vss inv
xo1 dp1b dpair1 vdd vss inv

* WIRE LOADS
* Clock spine about 100 um at 0.1 fF/um, switch gate lines about 40 um each.
cwck cki vss 10f
cwgc gc vss 4f
.ends
