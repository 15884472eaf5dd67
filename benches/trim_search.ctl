.control
* TRIM SEARCH
* The code nearest to 1.0 V on vout_1v0 at 27 C, vin 2.5 V and vka 1.2 V, at this run's own
* process and sample. Only the first point of the sweep is solved from scratch, because fresh
* operating points at ff failed on some codes (doc/notes/bench-convergence.md). The final reset
* restores the run's own supplies and temperature. Needs vsup, vkasrc, vrefen, ven1, ven5 and
* the trim sweep of benches/fixture.inc.
optran 1 1 1 0 0 0
let trim_points = 0
let trim_code = -1
let trim_best = 1
alter vsup dc = 2.5
alter vkasrc dc = 1.2
alter vrefen dc = 1.2
alter ven1 dc = 1.2
alter ven5 dc = 1.2
alter vsearch_on dc = 1
option temp=27
dc vsearch 0 22 0.1
* a failed analysis leaves no vectors, and nothing below may read an older plot
let trim_points = length(v(search_code))
if trim_points < 221
  echo "ERROR: trim sweep stopped after $&trim_points of 221 points"
  quit 1
end
let trim_vref = v(xdut.vref)
let trim_iref = -i(vkasrc)
let trim_vout = v(vout_1v0)
let trim_codes = v(search_code)
let trim_lowest = minimum(trim_vref)
let trim_highest = maximum(trim_vref)
let trim_weakest = minimum(trim_iref)
if trim_lowest < 0.35 | trim_highest > 0.65 | trim_weakest < 1e-7
  echo "ERROR: reference dead during trim search, vref $&trim_lowest to $&trim_highest V, vka current down to $&trim_weakest A"
  quit 1
end

* NEAREST CODE
let index = 0
while index < trim_points
  let code_now = trim_codes[index]
  if abs(code_now - floor(code_now + 0.5)) < 1e-3
    let vout_now = trim_vout[index]
    let code_now = floor(code_now + 0.5)
    * the end codes move the rail by up to 20 %, so only a dead rail is rejected here
    if vout_now < 0.7 | vout_now > 1.4
      echo "ERROR: 1.0 V rail out of range during trim search, $&vout_now V at code $&code_now"
      quit 1
    end
    if abs(vout_now - 1.0) < trim_best
      let trim_best = abs(vout_now - 1.0)
      let trim_code = code_now
    end
  end
  let index = index + 1
end

* APPLY CODE
let trim_b3 = floor(trim_code / 8)
let trim_b2 = floor(trim_code / 4) - 2 * floor(trim_code / 8)
let trim_b1 = floor(trim_code / 2) - 2 * floor(trim_code / 4)
let trim_b0 = trim_code - 2 * floor(trim_code / 2)
alterparam trim3=$&trim_b3
alterparam trim2=$&trim_b2
alterparam trim1=$&trim_b1
alterparam trim0=$&trim_b0
reset
echo "trim_code = $&trim_code"
.endc
