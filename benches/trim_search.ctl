.control
* TRIM SEARCH
* Search for the code that brings vout_1v0 nearest 1.000 V at 27 C, vin 2.5 V and vka 1.2 V,
* at this run's own process and sample. Every trial is a fresh operating point after
* alterparam and reset, so that Newton starts from the deck's nodesets: from the previous
* code's solution it can fall into the reference's dead state. The final reset restores the
* run's own supplies and temperature.
* Needs vsup, vkasrc, vrefen, ven1 and ven5 in the deck, and the trim sources on trim0..3.
*
* The comparators' hysteresis loops and the shifters' keepers each have a second DC state, and
* gmin and source stepping fold where a latch flips. Where both fail, the operating point is
* taken from a transient with the supplies ramped in 20 us and run to 1 ms, by which time the
* lag networks (about 0.1 ms) have settled. It holds for every analysis of the deck, and each
* deck still voids its run when vref, the reference current or a rail is out of range.
optran 1 1 1 100n 1m 20u
* The first trial is code 8; the next jumps by the whole steps its error asks for at the
* string's 1.58 % a code, and from there the search walks one code at a time toward the target
* until two neighbouring codes bracket 1.000 V, and keeps the nearer. Three operating points
* where the estimate lands, against five for a binary search; the same code, since a code is
* only chosen from a neighbouring pair on either side of the target.
let trim_unit = 0.0158
let trim_try = 8
let trim_prev = -1
let trim_prev_vout = 0
let trim_code = -1
let trim_chosen = -1
let trim_count = 0
while trim_code < 0
  if trim_count > 16
    echo "ERROR: trim search did not settle on a code"
    quit 1
  end
  let trim_b3 = floor(trim_try / 8)
  let trim_b2 = floor(trim_try / 4) - 2 * floor(trim_try / 8)
  let trim_b1 = floor(trim_try / 2) - 2 * floor(trim_try / 4)
  let trim_b0 = trim_try - 2 * floor(trim_try / 2)
  alterparam trim3=$&trim_b3
  alterparam trim2=$&trim_b2
  alterparam trim1=$&trim_b1
  alterparam trim0=$&trim_b0
  reset
  alter vsup dc = 2.5
  alter vkasrc dc = 1.2
  alter vrefen dc = 1.2
  alter ven1 dc = 1.2
  alter ven5 dc = 1.2
  option temp=27
  let trim_solved = 0
  op
  * a failed op leaves no vectors, and the search must not go on with the last trial's readings
  let trim_solved = length(v(xdut.vref))
  if trim_solved < 1
    echo "ERROR: no operating point during trim search at code $&trim_try"
    quit 1
  end
  let trim_vref = v(xdut.vref)
  let trim_iref = -i(vkasrc)
  if trim_vref < 0.35 | trim_vref > 0.65 | trim_iref < 1e-7
    echo "ERROR: reference dead during trim search, vref $&trim_vref V, vka current $&trim_iref A"
    quit 1
  end
  let trim_vout = v(vout_1v0)
  * a trial can sit up to 20 % from target, so only a dead rail is rejected here
  if trim_vout < 0.7 | trim_vout > 1.4
    echo "ERROR: 1.0 V rail out of range during trim search, $&trim_vout V"
    quit 1
  end
  let trim_count = trim_count + 1
  * one code toward the target
  let trim_next = trim_try - 1
  if trim_vout <= 1.0
    let trim_next = trim_try + 1
  end
  if trim_prev < 0
    let trim_jump = floor((1.0 - trim_vout) / (trim_unit * trim_vout) + 0.5)
    if trim_jump <> 0
      let trim_next = trim_try + trim_jump
    end
    * a jump past either end of the range tries that end first
    if trim_next > 15
      let trim_next = 15
    end
    if trim_next < 0
      let trim_next = 0
    end
  else
    if abs(trim_try - trim_prev) = 1 & (trim_vout - 1.0) * (trim_prev_vout - 1.0) <= 0
      * a neighbouring pair brackets the target: the nearer of the two
      let trim_code = trim_try
      let trim_chosen = trim_vout
      if abs(trim_prev_vout - 1.0) < abs(trim_vout - 1.0)
        let trim_code = trim_prev
        let trim_chosen = trim_prev_vout
      end
    end
  end
  if trim_code < 0 & (trim_next > 15 | trim_next < 0)
    * no code beyond this end of the range
    let trim_code = trim_try
    let trim_chosen = trim_vout
  end
  let trim_prev = trim_try
  let trim_prev_vout = trim_vout
  let trim_try = trim_next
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
* residual of the chosen code at the trim condition
let trim_err_pct = abs(trim_chosen - 1.0) * 100
echo "trim_err_pct = $&trim_err_pct"
.endc
