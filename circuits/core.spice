.subckt core clk pulse pulseb en wake_c eq_c win_c clk_ctrl dpair0 dpair1 plate_p plate_n vdd vss
xbias en vbn vcas vcm vsw vdd vss bias
xarr vbn vcas wake wakeb ga gab gb gbb gc gcb plate_p plate_n vdd vss array
xcap plate_p plate_n vss intcap
xcmfb plate_p plate_n vcm vbn chop chopb eq eqb vdd vss cmfb
* comparator's true input on plate_n, so dec asks for a reference when plate_p has fallen below plate_n
xcmp plate_n plate_p clk_cmp dec decb vdd vss comparator
xstr clk pulse pulseb dec wake_c eq_c win_c clk_cmp clk_ctrl dpair0 dpair1 wake wakeb eq eqb
+ ga gab gb gbb gc gcb chop chopb vsw vdd vss steer
* load of the unused comparator output, as the steering block's gate
cdb decb vss 2f
.ends
