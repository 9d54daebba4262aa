* port timer
.subckt twinport_timer clk go we_q done sae dwl rst_n col0 col1 col2 col3 pre_n wlen wl_on
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 wren clk_n arm clr_n vddp vss

* precharge off while wl_on or a write is on or the dummy wordline is still up, so
* precharge starts only once the rows are down; before a read it stays on until SAE has
* fallen, which takes off the bitlines the kick of the amplifiers' reset, and a write
* turns it off at go, before its drivers pull; 48 precharge gates and 130 um of wire
xpre_or pre wl_on wr dwl vddp vss sg13g2_nor3_2
xpre pre_n pre vddp vss sg13g2_inv_8

* wordline enable
* go passes a copy of the predecoder (a nand and an inverter) and a buffer, so wlen
* rises two stages after the registered row has settled at the nand3 inputs;
* sae_n closes the wordline as soon as SAE rises; sae_n and arm_n hold the next access
* until SAE has fallen and the arm pulse has ended, so the ramp starts from the full
* supply at every code and the amplifiers' reset lands while precharge is still on
xsae_inv sae_n sae vddp vss sg13g2_inv_1
xarm_inv arm_n arm vddp vss sg13g2_inv_1
xwl_copy1 wl_copy_n go sae_n arm_n vddp vss sg13g2_nand3_1
xwl_copy2 wl_on wl_copy_n vddp vss sg13g2_inv_1
xwl_drive wlen wl_on vddp vss sg13g2_buf_4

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

* falling clock for the delay line
xclk_inv clk_n clk vddp vss sg13g2_inv_2

* arm pulse: high for a delay cell after each rising clock edge, and while reset;
* long enough to recharge the ramp with its largest trim load, and the access waits for
* its end; with the shortest delay cell the ramp started up to 40 mV low at code 7
* after the trim units grew, and the top steps shrank at every corner
xclk_delay clk_d clk vddp vss sg13g2_dlygate4sd3_1
xclk_d_inv clk_d_n clk_d vddp vss sg13g2_inv_1
xrst_inv rst rst_n vddp vss sg13g2_inv_1
xarm arm clk clk_d_n rst vddp vss sg13g2_a21o_2

* access clear: go falls once a read has sensed, or when a write's clock falls;
* both terms hold go, so the clear ends by itself once go is low
xclr clr_n wr clk_n go done vddp vss sg13g2_a22oi_1
.ends twinport_timer
