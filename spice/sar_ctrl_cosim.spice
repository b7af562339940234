.subckt sar_ctrl vdd vss clk rst_n slow chan0 chan1 scan cmp trk_top trk_in drv_en cmp_clk mode
+ mux_en0 mux_en1 mux_en2 mux_en3
+ dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8 dacp9 dacp10 dacp11 dacp12 dacp13 dacp14 dacp15 dacp16 dacp17 dacp18 dacp19
+ dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 dacn9 dacn10 dacn11 dacn12 dacn13 dacn14 dacn15 dacn16 dacn17 dacn18 dacn19
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid dout_chan0 dout_chan1

* INPUT CELLS
* Every input enters through a kit buffer, so the pins carry a real cell
* input and the bridges see real edges.
xbuf_clk clk_cell clk vdd vss sg13g2_buf_1
xbuf_rst rst_n_cell rst_n vdd vss sg13g2_buf_1
xbuf_slow slow_cell slow vdd vss sg13g2_buf_1
xbuf_chan0 chan0_cell chan0 vdd vss sg13g2_buf_1
xbuf_chan1 chan1_cell chan1 vdd vss sg13g2_buf_1
xbuf_scan scan_cell scan vdd vss sg13g2_buf_1
xbuf_cmp cmp_cell cmp vdd vss sg13g2_buf_1

abridge_in [clk_cell rst_n_cell slow_cell chan0_cell chan1_cell scan_cell cmp_cell]
+ [d_clk d_rst_n d_slow d_chan0 d_chan1 d_scan d_cmp] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* CONTROL
* The output delay stands for clock to output of a kit flop and its load.
acontrol [d_clk d_rst_n d_slow d_chan0 d_chan1 d_scan d_cmp]
+ [d_trk_top d_trk_in d_drv_en d_cmp_clk d_mode d_mux_en0 d_mux_en1 d_mux_en2 d_mux_en3 d_dacp0 d_dacp1 d_dacp2 d_dacp3 d_dacp4
+ d_dacp5 d_dacp6 d_dacp7 d_dacp8 d_dacp9 d_dacp10 d_dacp11 d_dacp12 d_dacp13 d_dacp14
+ d_dacp15 d_dacp16 d_dacp17 d_dacp18 d_dacp19 d_dacn0 d_dacn1 d_dacn2 d_dacn3 d_dacn4
+ d_dacn5 d_dacn6 d_dacn7 d_dacn8 d_dacn9 d_dacn10 d_dacn11 d_dacn12 d_dacn13 d_dacn14
+ d_dacn15 d_dacn16 d_dacn17 d_dacn18 d_dacn19 d_dout0 d_dout1 d_dout2 d_dout3 d_dout4
+ d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_valid d_dout_chan0 d_dout_chan1] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=250p

* OUTPUTS
abridge_out [
+ d_trk_top d_trk_in d_drv_en d_cmp_clk d_mode d_mux_en0 d_mux_en1 d_mux_en2 d_mux_en3 d_dacp0 d_dacp1 d_dacp2 d_dacp3 d_dacp4
+ d_dacp5 d_dacp6 d_dacp7 d_dacp8 d_dacp9 d_dacp10 d_dacp11 d_dacp12 d_dacp13 d_dacp14
+ d_dacp15 d_dacp16 d_dacp17 d_dacp18 d_dacp19 d_dacn0 d_dacn1 d_dacn2 d_dacn3 d_dacn4
+ d_dacn5 d_dacn6 d_dacn7 d_dacn8 d_dacn9 d_dacn10 d_dacn11 d_dacn12 d_dacn13 d_dacn14
+ d_dacn15 d_dacn16 d_dacn17 d_dacn18 d_dacn19 d_dout0 d_dout1 d_dout2 d_dout3 d_dout4
+ d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_valid d_dout_chan0 d_dout_chan1 ]
+ [trk_top trk_in drv_en cmp_clk mode mux_en0 mux_en1 mux_en2 mux_en3 dacp0 dacp1 dacp2 dacp3 dacp4
+ dacp5 dacp6 dacp7 dacp8 dacp9 dacp10 dacp11 dacp12 dacp13 dacp14
+ dacp15 dacp16 dacp17 dacp18 dacp19 dacn0 dacn1 dacn2 dacn3 dacn4
+ dacn5 dacn6 dacn7 dacn8 dacn9 dacn10 dacn11 dacn12 dacn13 dacn14
+ dacn15 dacn16 dacn17 dacn18 dacn19 dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7 dout8 dout9 valid dout_chan0 dout_chan1 ] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

.ends sar_ctrl
