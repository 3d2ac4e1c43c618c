* band-select logic, verilated and run in d_cosim

.subckt band_select_logic vdd vss ref_clk en div_clk t0 t1 t2 t3 t4 t5 t6 t7
+ band0 band1 band2 hold div_en done

* divided clock input
* buf_1, the divider output sees one cell input
xdiv_clk div_clk_cell div_clk vdd vss sg13g2_buf_1
* clock pins of the twelve div_clk flops, wire estimate
xwdiv_clk div_clk_cell vss cparasitic c=20f
* clock pins of the eighteen ref_clk flops, wire estimate
xwref_clk ref_clk vss cparasitic c=30f
* reset pins of fourteen flops, wire estimate
xwen en vss cparasitic c=20f

* analog to logic
aadc [ref_clk en div_clk_cell t0 t1 t2 t3 t4 t5 t6 t7]
+ [d_ref_clk d_en d_div_clk d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7] logic_in
.model logic_in adc_bridge in_low={0.25*vdd} in_high={0.75*vdd}
+ rise_delay=10p fall_delay=10p

* verilated logic
* d_cosim takes a vector's bits msb first, so both lists run from the top bit down
acosim [d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_div_clk d_en d_ref_clk]
+ [d_done d_div_en d_hold d_band2 d_band1 d_band0] logic_core
.model logic_core d_cosim simulation="$ROOT/build/logic/band_select_cosim.so" delay=10p

* logic to analog
* out_high follows the corner's vdd parameter, not the supply node; the
* standard-cell buffers behind restore the levels to vdd and vss
adac [d_band0 d_band1 d_band2 d_hold d_div_en d_done]
+ [band0_logic band1_logic band2_logic hold_logic div_en_logic done_logic] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=10p t_fall=10p

* output buffers
* buf_1, each output drives one control gate or cell input
xband0 band0 band0_logic vdd vss sg13g2_buf_1
* buf_1, as band0
xband1 band1 band1_logic vdd vss sg13g2_buf_1
* buf_1, as band0
xband2 band2 band2_logic vdd vss sg13g2_buf_1
* buf_1, as band0
xhold hold hold_logic vdd vss sg13g2_buf_1
* buf_1, as band0
xdiv_en div_en div_en_logic vdd vss sg13g2_buf_1
* buf_1, as band0
xdone done done_logic vdd vss sg13g2_buf_1

.ends band_select_logic
