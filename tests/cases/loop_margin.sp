* known loops for the margin lines of the ac benches
* The test splices the LOOP MARGIN lines of benches/ac_1v0.sp in place of the marker below and
* sets gain, sign and the two upper poles. The loop is -v(ret)/v(inp).
.param gain=1000 sign=-1 pole2=1k pole3=1e12

* LOOP
* inp -> integrator-like pole at 1 Hz -> pole2 -> pole3 -> ret, with buffers between
vac inp 0 dc 0 ac 1
e1 n1 0 inp 0 {sign*gain}
r1 n1 p1 1k
c1 p1 0 {1/(6.283185307*1k*1)}
e2 n2 0 p1 0 1
r2 n2 p2 1k
c2 p2 0 {1/(6.283185307*1k*pole2)}
e3 n3 0 p2 0 1
r3 n3 ret 1k
c3 ret 0 {1/(6.283185307*1k*pole3)}

.control
foreach case 1
  ac dec 40 1m 100meg
  let loop = -v(ret) / v(inp)

  * LOOP MARGIN BLOCK

  echo "pm_deg = $&pm"
  echo "ugf_hz = $&ugf"
  echo "gain_db = $&gain"
end
.endc
.end
