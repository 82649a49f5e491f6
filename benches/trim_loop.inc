* decml trim search, the plan's "Operation and modes", trim: included inside a deck's .control
* block as the stand-in for the trim FSM until that is in the loop. One sample keeps its mismatch
* across alterparam and reset. Two 4-bit binary searches, the second with the replica comparator's
* inputs swapped (SWAP), then CODE = the mean of the two results, rounded half up.
* The deck provides: .param code swap trim; node decide (the replica's DECIDE, high when the
* averaged match/miss ML_b level is above VREF); vectors trim_stop, trim_from, trim_to (seconds):
* the transient of one trim step and the window in which DECIDE is read.
let trim_c = vector(2)
let trim_sw = 0
while trim_sw < 2
  let trim_code = 0
  let trim_bit = 8
  while trim_bit >= 1
    let trim_try = trim_code + trim_bit
    alterparam code = $&trim_try
    alterparam swap = $&trim_sw
    alterparam trim = 1
    reset
    tran 5p $&trim_stop
    let trim_dec = -1
    meas tran trim_dec max v(decide) from=$&trim_from to=$&trim_to
    meas tran trim_vdd max v(vdd) from=$&trim_from to=$&trim_to
    if trim_dec < 0
      echo "Error: trim step read no DECIDE"
      quit 1
    end
    if trim_dec > 0.5*trim_vdd
      let trim_code = trim_try
    end
    echo "trim_step swap=$&trim_sw code=$&trim_try decide=$&trim_dec"
    destroy all
    let trim_bit = trim_bit/2
  end
  let trim_c[trim_sw] = trim_code
  let trim_sw = trim_sw + 1
end
let code = floor((trim_c[0] + trim_c[1] + 1)/2)
let code_swap0 = trim_c[0]
let code_swap1 = trim_c[1]
echo "code_swap0 = $&code_swap0"
echo "code_swap1 = $&code_swap1"
echo "code = $&code"
alterparam code = $&code
alterparam swap = 0
alterparam trim = 0
reset
