.subckt witra vin vka vss vout_1v0 vout_0v5 en clk rst_n trim0 trim1 trim2 trim3 power_good
xcore vin vka vss vout_1v0 vout_0v5 ref_en en_1v0 en_0v5 trim0 trim1 trim2 trim3 ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5 witra_core
xseq vka vss clk rst_n en ready vin_ok pg_1v0 pg_0v5 over_1v0 over_0v5 ref_en en_1v0 en_0v5 power_good witra_seq
.ends witra
