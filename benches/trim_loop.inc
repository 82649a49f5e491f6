* decml trim search, the plan's "Operation and modes", trim: included in a deck's .control block as
* the stand-in for the trim FSM until that is in the loop through d_cosim. It runs the FSM's
* sequence in ONE transient: the deck's SLE gives a trim step every trim_dt seconds, two
* back-to-back searches at the datasheet's cycle (R9); after the second the loop reads DECIDE
* (held by the replica's latch), sets the next code (ngspice alter on the code and swap sources,
* which reach ref4 through the bench's gates) and resumes, so VREF has the step's 4 cycles with SLE
* low and the first search to settle, as it would on chip (R11). Two 4-bit binary
* searches, the second with the replica comparator's inputs swapped (SWAP); then
* CODE = the mean of the two results, rounded half up, which cancels the comparator's offset.
* The deck provides: sources vc3 vc2 vc1 vc0 vswap (dc, set from .param code=8 swap=0 for the
* first step); node decide (high when the averaged match/miss ML_b level is above the held VREF);
* variable trim_supply, the name of the supply node (set trim_supply = vd); vectors trim_t0 (first
* decision instant, after the first step's second search, s), trim_dt (step period, s), trim_stop (s).
* After the include, vector code holds the result and the sources are set to it.
let trim_c = vector(2)
let trim_code = 0
let trim_bit = 8
let trim_k = 0
let trim_at = trim_t0
stop when time = $&trim_at
tran 10p $&trim_stop 0 200p
let trim_vdd = vecmax(v($trim_supply))
while trim_k < 8
  let trim_n = length(v(decide))
  let trim_dec = v(decide)[trim_n - 1]
  let trim_try = trim_code + trim_bit
  if trim_dec > 0.5*trim_vdd
    let trim_code = trim_try
  end
  let trim_sw = floor(trim_k/4)
  echo "trim_step swap=$&trim_sw code=$&trim_try decide=$&trim_dec"
  let trim_bit = trim_bit/2
  let trim_k = trim_k + 1
  if trim_k = 4
    let trim_c[0] = trim_code
    let trim_code = 0
    let trim_bit = 8
  end
  if trim_k = 8
    let trim_c[1] = trim_code
    let trim_next = floor((trim_c[0] + trim_c[1] + 1)/2)
    let trim_swn = 0
  else
    let trim_next = trim_code + trim_bit
    let trim_swn = floor(trim_k/4)
  end
  let trim_b3 = trim_vdd*(floor(trim_next/8) - 2*floor(trim_next/16))
  let trim_b2 = trim_vdd*(floor(trim_next/4) - 2*floor(trim_next/8))
  let trim_b1 = trim_vdd*(floor(trim_next/2) - 2*floor(trim_next/4))
  let trim_b0 = trim_vdd*(trim_next - 2*floor(trim_next/2))
  let trim_bs = trim_vdd*trim_swn
  alter vc3 dc = $&trim_b3
  alter vc2 dc = $&trim_b2
  alter vc1 dc = $&trim_b1
  alter vc0 dc = $&trim_b0
  alter vswap dc = $&trim_bs
  if trim_k < 8
    let trim_at = trim_t0 + trim_k*trim_dt
    stop when time = $&trim_at
  end
  resume
end
let code = trim_next
let code_swap0 = trim_c[0]
let code_swap1 = trim_c[1]
echo "code_swap0 = $&code_swap0"
echo "code_swap1 = $&code_swap1"
echo "code = $&code"
