* witra ota_cell: input offset and DC gain of the OTA alone, at the 1.0 V rail's bias
.include $ROOT/netlist/ota.sp
vsup vin 0 {vdd}
ven en_h 0 {vdd}
iib ib 0 1u
vref inn 0 0.5
cout out 0 3f

* SERVO
* The bench closes the loop at DC only: inp follows the error of out from its target, so each
* operating point gives the input that holds out there. The second point raises the target by
* 0.1 V for the gain.
vbase base 0 {vdd - 0.8}
vstep target base 0
einp inp inn target out 1
xdut vin 0 inp inn out en_h ib vin ota

.control
dc vstep 0 0.1 0.1
let offset_mv = 1000 * (v(inp)[0] - v(inn)[0])
let gain_db = 20 * log10(0.1 / abs(v(inp)[1] - v(inp)[0]))
print offset_mv gain_db
.endc
.end
