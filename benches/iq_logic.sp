* witra iq logic part: the sequencer's kit cells in ON, on the bench clock
* The iq command adds these to the analog core's operating point: the buffer that takes the
* clock pin in, one reset flop that stands in for each flop of the synthesised netlist, and the
* twelve input and output buffers of netlist/witra_seq_cosim.sp held at their ON levels, each
* group on its own vka source.
.options method=gear reltol=1e-3
.include $STDCELLS

* 1.28 MHz bench clock with 5 ns edges through 100 ohm, as in benches/macro.inc
vclk clk_s 0 pulse(0 {vka} 100n 5n 5n 385.6n 781.25n)
rclk clk_s clk 100

* CLOCK INPUT BUFFER
* its load is the wire of the sequencer's clock net, as the whole-macro decks had it
vkabuf vka_buf 0 {vka}
xbuf clk_b clk vka_buf 0 sg13g2_buf_1
cw_clk clk_b 0 4f

* STATIC CELLS
* rst_n, en, ready, vin_ok and both pg inputs high, both over inputs low; ref_en, en_1v0, en_0v5
* and power_good high
vkacells vka_cells 0 {vka}
vhigh high 0 {vka}
xin_rst in_rst high vka_cells 0 sg13g2_buf_1
xin_en in_en high vka_cells 0 sg13g2_buf_1
xin_ready in_ready high vka_cells 0 sg13g2_buf_1
xin_vin_ok in_vin_ok high vka_cells 0 sg13g2_buf_1
xin_pg1 in_pg1 high vka_cells 0 sg13g2_buf_1
xin_pg2 in_pg2 high vka_cells 0 sg13g2_buf_1
xin_ov1 in_ov1 0 vka_cells 0 sg13g2_buf_1
xin_ov2 in_ov2 0 vka_cells 0 sg13g2_buf_1
xout_ref out_ref high vka_cells 0 sg13g2_buf_1
xout_1v0 out_1v0 high vka_cells 0 sg13g2_buf_1
xout_0v5 out_0v5 high vka_cells 0 sg13g2_buf_1
xout_pg out_pg high vka_cells 0 sg13g2_buf_1

* STAND-IN FLOP
* D and RESET_B high, as the flops sit in ON
vkaflop vka_flop 0 {vka}
xflop q_flop clk vka_flop vka_flop vka_flop 0 sg13g2_dfrbpq_1
cq_flop q_flop 0 3f

.control
optran 1 1 1 0 0 0
save v(clk) v(clk_b) v(q_flop) i(vkabuf) i(vkaflop) i(vkacells)
tran 250n 43u
* 50 whole clock periods after the first four
meas tran i_buf avg i(vkabuf) from=3.125u to=42.1875u
meas tran i_vka_flop avg i(vkaflop) from=3.125u to=42.1875u
meas tran i_cells avg i(vkacells) from=3.125u to=42.1875u
meas tran q_flop_low min v(q_flop) from=3.125u to=42.1875u
meas tran clk_b_top max v(clk_b) from=3.125u to=42.1875u
meas tran clk_b_bottom min v(clk_b) from=3.125u to=42.1875u
if q_flop_low < $VKAHALF
  echo "ERROR: the stand-in flop lost its state, Q at $&q_flop_low V"
  quit 1
end
if clk_b_top < $VKAHALF | clk_b_bottom > $VKAHALF
  echo "ERROR: the clock buffer did not switch, $&clk_b_bottom V to $&clk_b_top V"
  quit 1
end
let i_clock_buffer = -i_buf
let i_flop = -i_vka_flop
echo "raw_i_clock_buffer = $&i_clock_buffer"
echo "raw_i_flop = $&i_flop"
let i_vka_logic = -i_cells
echo "raw_i_vka_logic = $&i_vka_logic"
.endc
.end
