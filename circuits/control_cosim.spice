.subckt control clk_ctrl rst_n en start trim0 trim1 trim2 trim3 trim4 trim5 trim6 dpair0 dpair1 wake eq win code0 code1 code2 code3 code4 code5 code6 valid vdd vss
* The bridges are referenced to ground, so vss must be the ground node.
.param threshold={vdd/2}
* With the half edge of the output bridge and the buffer delay, the pins move
* 0.45 ns after clk_ctrl, the clock-to-Q of the slow library.
.param clock_to_out=0.36n

* INPUT LOAD
* One buffer input (2.3 fF) and about 10 um of route on every pin
cclk clk_ctrl vss 3f
crst rst_n vss 3f
cen en vss 3f
cstart start vss 3f
ctrim0 trim0 vss 3f
ctrim1 trim1 vss 3f
ctrim2 trim2 vss 3f
ctrim3 trim3 vss 3f
ctrim4 trim4 vss 3f
ctrim5 trim5 vss 3f
ctrim6 trim6 vss 3f
cdpair0 dpair0 vss 3f
cdpair1 dpair1 vss 3f

* INPUT BRIDGES
ain [clk_ctrl rst_n en start trim6 trim5 trim4 trim3 trim2 trim1 trim0 dpair1 dpair0]
+ [d_clk d_rst d_en d_start d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_dpair1 d_dpair0] input_bridge
.model input_bridge adc_bridge in_low={threshold} in_high={threshold} rise_delay=1p fall_delay=1p

* LOGIC
* Vectors go most significant bit first, as the Icarus shim maps them.
* The d_cosim model control_logic is written by scripts/control_cells.sh next to
* the compiled RTL, because ngspice lower-cases string parameters and expands
* environment variables only in .include paths.
.include $ROOT/build/control/control_cosim_model.spice
alogic [d_clk d_rst d_en d_start d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_dpair1 d_dpair0]
+ [d_wake d_eq d_win d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] control_logic

* OUTPUT BRIDGES
aout [d_wake d_eq d_win d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [a_wake a_eq a_win a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_valid] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* OUTPUT DRIVERS
xbuf_wake wake a_wake vdd vss sg13g2_buf_1
xbuf_eq eq a_eq vdd vss sg13g2_buf_1
xbuf_win win a_win vdd vss sg13g2_buf_1
xbuf_code0 code0 a_code0 vdd vss sg13g2_buf_1
xbuf_code1 code1 a_code1 vdd vss sg13g2_buf_1
xbuf_code2 code2 a_code2 vdd vss sg13g2_buf_1
xbuf_code3 code3 a_code3 vdd vss sg13g2_buf_1
xbuf_code4 code4 a_code4 vdd vss sg13g2_buf_1
xbuf_code5 code5 a_code5 vdd vss sg13g2_buf_1
xbuf_code6 code6 a_code6 vdd vss sg13g2_buf_1
xbuf_valid valid a_valid vdd vss sg13g2_buf_1
.ends control
