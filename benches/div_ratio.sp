* witra div_ratio: 1.0 V divider midpoint against half of its top, at the operating point
.include $ROOT/netlist/div.sp
vtop top 0 1.0
xdut top mid 0 div

.control
op
let ratio_err_pct = 100 * (v(mid) / (0.5 * v(top)) - 1)
print ratio_err_pct
.endc
.end
