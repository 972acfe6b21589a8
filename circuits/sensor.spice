.subckt sensor vdd vss vdd_rep clk rst_n en start trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ code0 code1 code2 code3 code4 code5 code6 valid
xcore clk pulse pulseb en wake_c eq_c win_c clk_ctrl dpair0 dpair1 plate_p plate_n vdd vss core
xpg clk rep_in rep_out pulse pulseb vdd vss pulsegen
xrep rep_in rep_out vdd_rep vss replica
xctl clk_ctrl rst_n en start trim0 trim1 trim2 trim3 trim4 trim5 trim6 dpair0 dpair1
+ wake_c eq_c win_c code0 code1 code2 code3 code4 code5 code6 valid vdd vss control
.ends
