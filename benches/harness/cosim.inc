* Calibration logic in the loop: cal_search runs in Icarus through d_cosim
* A deck drives rst_n_src, start_src, trim_load_src and trim4_src .. trim0_src, then
* includes this file after stage.inc.

* conversion clock, rising at 960 ns of each period
Vclk clk_src 0 pulse(0 {vdd} {960n*sc} {edge} {edge} {500n*sc} {period})

* One threshold, with no unknown band between two: an edge that passes through an
* unknown state reaches the logic as two rising edges, so every clock counted twice.
.model to_logic adc_bridge in_low='0.5*vdd' in_high='0.5*vdd' rise_delay=10p fall_delay=10p
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_search.vvp"] delay=10p

* the first node of each vector is its most significant bit
Ain_bridge [cmp trim4_src trim3_src trim2_src trim1_src trim0_src trim_load_src start_src rst_n_src clk_src]
+ [d_cmp d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_load d_start d_rst_n d_clk] to_logic
Asearch [d_cmp d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_load d_start d_rst_n d_clk]
+ [d_half_b d_half_a d_off_b3 d_off_b2 d_off_b1 d_off_b0 d_off_a3 d_off_a2 d_off_a1 d_off_a0 d_done d_cal] search
Aout_bridge [d_half_b d_half_a d_off_b3 d_off_b2 d_off_b1 d_off_b0 d_off_a3 d_off_a2 d_off_a1 d_off_a0 d_done d_cal]
+ [l_half_b l_half_a l_off_b3 l_off_b2 l_off_b1 l_off_b0 l_off_a3 l_off_a2 l_off_a1 l_off_a0 l_done l_cal] to_level

* every logic output reaches the stage through a kit buffer
Xbuf_half_b half_b l_half_b vdd 0 sg13g2_buf_1
Xbuf_half_a half_a l_half_a vdd 0 sg13g2_buf_1
Xbuf_off_b3 off_b3 l_off_b3 vdd 0 sg13g2_buf_1
Xbuf_off_b2 off_b2 l_off_b2 vdd 0 sg13g2_buf_1
Xbuf_off_b1 off_b1 l_off_b1 vdd 0 sg13g2_buf_1
Xbuf_off_b0 off_b0 l_off_b0 vdd 0 sg13g2_buf_1
Xbuf_off_a3 off_a3 l_off_a3 vdd 0 sg13g2_buf_1
Xbuf_off_a2 off_a2 l_off_a2 vdd 0 sg13g2_buf_1
Xbuf_off_a1 off_a1 l_off_a1 vdd 0 sg13g2_buf_1
Xbuf_off_a0 off_a0 l_off_a0 vdd 0 sg13g2_buf_1
Xbuf_done done l_done vdd 0 sg13g2_buf_1
Xbuf_cal cal l_cal vdd 0 sg13g2_buf_1
