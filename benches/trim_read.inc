* decml trim result: included in a deck's .control after the trim transient, in which rtl/trim_fsm.sv
* runs in the loop through d_cosim. Logs each step (the code tried and DECIDE as the FSM reads it),
* and each search's result (the last step's code with DECIDE as its last bit), then takes CODE and FLAG as the FSM holds them with DONE high; a trim that has not raised DONE
* ends the run with an error. The deck sets trim_e0 (the START edge), trim_dt (one step) and
* trim_supply (the supply's vector).
let trim_n = length(v(tdone))
let trim_vdd = vecmax(trim_supply)
let trim_h = 0.5*trim_vdd
let trim_k = 0
while trim_k < 8
  let trim_at = trim_e0 + (trim_k + 1)*trim_dt - 0.1e-9
  meas tran trim_b3 find v(c3s) at=$&trim_at
  meas tran trim_b2 find v(c2s) at=$&trim_at
  meas tran trim_b1 find v(c1s) at=$&trim_at
  meas tran trim_b0 find v(c0s) at=$&trim_at
  meas tran trim_dec find v(decide) at=$&trim_at
  let trim_try = 8*(trim_b3 gt trim_h) + 4*(trim_b2 gt trim_h) + 2*(trim_b1 gt trim_h) + (trim_b0 gt trim_h)
  let trim_sw = floor(trim_k/4)
  echo "trim_step swap=$&trim_sw code=$&trim_try decide=$&trim_dec"
  if trim_k = 3
    let code_swap0 = trim_try - (trim_b0 gt trim_h) + (trim_dec gt trim_h)
  end
  if trim_k = 7
    let code_swap1 = trim_try - (trim_b0 gt trim_h) + (trim_dec gt trim_h)
  end
  let trim_k = trim_k + 1
end
if v(tdone)[trim_n - 1] < trim_h
  echo "trim_error: the trim FSM has not raised DONE"
  quit 1
end
let code = 8*(v(c3s)[trim_n - 1] gt trim_h) + 4*(v(c2s)[trim_n - 1] gt trim_h) + 2*(v(c1s)[trim_n - 1] gt trim_h) + (v(c0s)[trim_n - 1] gt trim_h)
let trim_flag = v(tflag)[trim_n - 1] gt trim_h
echo "code_swap0 = $&code_swap0"
echo "code_swap1 = $&code_swap1"
echo "code = $&code"
echo "trim_flag = $&trim_flag"
