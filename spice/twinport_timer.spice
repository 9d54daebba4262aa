* port timer
.subckt twinport_timer clk go we_q dly col0 col1 col2 col3 pre_n wlen rsel_n0 rsel_n1 rsel_n2 rsel_n3
+ wsel0 wsel1 wsel2 wsel3 wren sae clr_n vddp vss

* precharge off while go is high, 48 precharge gates and 130 um of wire
xpre pre_n go vddp vss sg13g2_buf_8

* wordline enable
* go passes a copy of the predecoder (nand2, inverter) and a buffer, so wlen
* rises two stages after the registered row has settled at the nand3 inputs
xwl_copy1 wl_copy_n go vddp vddp vss sg13g2_nand2_1
xwl_copy2 wl_copy wl_copy_n vddp vss sg13g2_inv_1
xwl_drive wlen wl_copy vddp vss sg13g2_buf_4

* write enable, same copy of the predecoder
xwr_copy1 wr_n go we_q vddp vss sg13g2_nand2_1
xwr_copy2 wr wr_n vddp vss sg13g2_inv_1
xwr_drive wren wr vddp vss sg13g2_buf_2

* column selects, four bits each
xrsel0 rsel_n0 col0 vddp vss sg13g2_inv_2
xrsel1 rsel_n1 col1 vddp vss sg13g2_inv_2
xrsel2 rsel_n2 col2 vddp vss sg13g2_inv_2
xrsel3 rsel_n3 col3 vddp vss sg13g2_inv_2
xwsel0 wsel0 col0 wren vddp vss sg13g2_and2_2
xwsel1 wsel1 col1 wren vddp vss sg13g2_and2_2
xwsel2 wsel2 col2 wren vddp vss sg13g2_and2_2
xwsel3 wsel3 col3 wren vddp vss sg13g2_and2_2

* sense enable at the delay line or at the falling clock, reads only
xclk_inv clk_n clk vddp vss sg13g2_inv_1
xtrig trig_n dly clk_n vddp vss sg13g2_nor2_1
xsae_gate sae_i wl_copy_n we_q trig_n vddp vss sg13g2_nor3_1
xsae_drive sae sae_i vddp vss sg13g2_buf_4

* clear go once sensed or when a write's clock falls
* the delay cell keeps sae high for the latch and the output flip, whatever the corner
xsae_hold sae_late sae vddp vss sg13g2_dlygate4sd1_1
xclr clr_n wr clk_n sae_late vddp vss sg13g2_a21oi_1
.ends twinport_timer
