.subckt witra_seq vka vss clk rst_n en ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5 ref_en en_1v0 en_0v5 power_good
* INPUT CELLS
* The clock pin is sensed without a transistor cell: the kit's clock buffer switched twice a
* period and set the time step of the whole macro (a 10 us stretch of the cycle took 1227 time
* points with it and 490 without). The pin keeps the buffer's input capacitance (2.3 fF in the
* kit's typical Liberty) and its wire; the clock current of the buffer and of the flops is
* measured in iq's own clock deck.
xin_rst rst_n_s rst_n vka vss sg13g2_buf_1
xin_en en_s en vka vss sg13g2_buf_1
xin_ready ready_s ready vka vss sg13g2_buf_1
xin_vin_ok vin_ok_s vin_ok vka vss sg13g2_buf_1
xin_pg1 pg_1v0_s pg_1v0 vka vss sg13g2_buf_1
xin_pg2 pg_0v5_s pg_0v5 vka vss sg13g2_buf_1
xin_ov1 over_1v0_s over_1v0 vka vss sg13g2_buf_1
xin_ov2 over_0v5_s over_0v5 vka vss sg13g2_buf_1

* flop inputs and wire on each sensed net
cin_clk clk vss 2.3f
cw_clk clk vss 4f
cw_rst rst_n_s vss 4f
cw_en en_s vss 2f
cw_ready ready_s vss 2f
cw_vin_ok vin_ok_s vss 2f
cw_pg1 pg_1v0_s vss 2f
cw_pg2 pg_0v5_s vss 2f
cw_ov1 over_1v0_s vss 2f
cw_ov2 over_0v5_s vss 2f

* SENSING
* The thresholds follow the vka parameter, not the vka node, so a deck that
* moves vka must set the parameter too.
aadc [clk rst_n_s en_s ready_s vin_ok_s pg_1v0_s pg_0v5_s over_1v0_s over_0v5_s]
+ [d_clk d_rst_n d_en d_ready d_vin_ok d_pg_1v0 d_pg_0v5 d_over_1v0 d_over_0v5] seq_sense
.model seq_sense adc_bridge(in_low={0.45*vka} in_high={0.55*vka} rise_delay=50p fall_delay=50p)

* SEQUENCER
* Bit order is msb first, as in rtl/witra_seq_cosim.v. The delay stands for
* the clock-to-output time of the kit's reset flop.
acore [d_clk d_rst_n d_en d_ready d_vin_ok d_pg_1v0 d_pg_0v5 d_over_1v0 d_over_0v5]
+ [d_ref_en d_en_1v0 d_en_0v5 d_power_good] seq_core
.model seq_core d_cosim(simulation="$ROOT/build/seq/witra_seq_cosim.so" delay=300p)

* DRIVE
adac [d_ref_en d_en_1v0 d_en_0v5 d_power_good] [ref_en_q en_1v0_q en_0v5_q power_good_q] seq_drive
.model seq_drive dac_bridge(out_low=0 out_high={vka} out_undef={0.5*vka} input_load=1f t_rise=80p t_fall=60p)

* output resistance of a minimum flop stage
rq_ref ref_en_q ref_en_r 6k
rq_1v0 en_1v0_q en_1v0_r 6k
rq_0v5 en_0v5_q en_0v5_r 6k
rq_pg power_good_q power_good_r 6k
cw_ref ref_en_r vss 2f
cw_1v0 en_1v0_r vss 2f
cw_0v5 en_0v5_r vss 2f
cw_pg power_good_r vss 2f

* OUTPUT CELLS
xout_ref ref_en ref_en_r vka vss sg13g2_buf_1
xout_1v0 en_1v0 en_1v0_r vka vss sg13g2_buf_1
xout_0v5 en_0v5 en_0v5_r vka vss sg13g2_buf_1
xout_pg power_good power_good_r vka vss sg13g2_buf_1
.ends witra_seq
