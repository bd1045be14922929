* TRIM SEARCH
* The tester's search, run on this run's own draw before the bench proper: enabled minus disabled
* supply current of the DUT at 1.2 V and 27 C, three bits by successive approximation, then the
* nearer of the two codes that bracket 2.4 mA. The deck provides .param b0 b1 b2 ten, the trim pins
* at {vdd*bK}, EN rising at {ten}, the DUT's supply through Vidd, and .csparam corner_vdd and bench_ten.
* State is kept in variables, since each analysis starts a new plot.
set trim_vdd = "$&corner_vdd"
set trim_ten = "$&bench_ten"

* IDLE CURRENT
alterparam vdd=1.2
alterparam ten=1
reset
option temp=27
tran 100p 120n
meas tran trim_meas avg i(vidd) from=80n to=120n
let trim_abs = abs(trim_meas)
set trim_idle = "$&trim_abs"
alterparam ten=5n

* SUCCESSIVE APPROXIMATION
set trim_code = 0
set trim_step = 4
repeat 3
  let trim_try = $trim_code + $trim_step
  let trim_bit2 = floor(trim_try/4)
  let trim_bit1 = floor((trim_try - 4*trim_bit2)/2)
  let trim_bit0 = trim_try - 4*trim_bit2 - 2*trim_bit1
  set trim_next = "$&trim_try"
  set trim_b0 = "$&trim_bit0"
  set trim_b1 = "$&trim_bit1"
  set trim_b2 = "$&trim_bit2"
  let trim_half = $trim_step/2
  set trim_step = "$&trim_half"
  alterparam b0=$trim_b0
  alterparam b1=$trim_b1
  alterparam b2=$trim_b2
  reset
  option temp=27
  tran 100p 120n
  meas tran trim_meas avg i(vidd) from=80n to=120n
  let trim_delta = abs(trim_meas) - $trim_idle
  if trim_delta le 2.4e-3
    set trim_code = "$trim_next"
  end
end

* NEARER OF THE BRACKETING PAIR
set trim_pick = "$trim_code"
let trim_bit2 = floor($trim_code/4)
let trim_bit1 = floor(($trim_code - 4*trim_bit2)/2)
let trim_bit0 = $trim_code - 4*trim_bit2 - 2*trim_bit1
set trim_b0 = "$&trim_bit0"
set trim_b1 = "$&trim_bit1"
set trim_b2 = "$&trim_bit2"
alterparam b0=$trim_b0
alterparam b1=$trim_b1
alterparam b2=$trim_b2
reset
option temp=27
tran 100p 120n
meas tran trim_meas avg i(vidd) from=80n to=120n
let trim_delta = abs(trim_meas) - $trim_idle
set trim_best = "$&trim_delta"
if $trim_code lt 7
  let trim_up = $trim_code + 1
  let trim_bit2 = floor(trim_up/4)
  let trim_bit1 = floor((trim_up - 4*trim_bit2)/2)
  let trim_bit0 = trim_up - 4*trim_bit2 - 2*trim_bit1
  set trim_upper = "$&trim_up"
  set trim_b0 = "$&trim_bit0"
  set trim_b1 = "$&trim_bit1"
  set trim_b2 = "$&trim_bit2"
  alterparam b0=$trim_b0
  alterparam b1=$trim_b1
  alterparam b2=$trim_b2
  reset
  option temp=27
  tran 100p 120n
  meas tran trim_meas avg i(vidd) from=80n to=120n
  let trim_delta = abs(trim_meas) - $trim_idle
  let trim_gap_up = abs(trim_delta - 2.4e-3)
  let trim_gap_low = abs(2.4e-3 - $trim_best)
  if trim_gap_up lt trim_gap_low
    set trim_pick = "$trim_upper"
    set trim_best = "$&trim_delta"
  end
end

* BACK TO THE CORNER
let trim_bit2 = floor($trim_pick/4)
let trim_bit1 = floor(($trim_pick - 4*trim_bit2)/2)
let trim_bit0 = $trim_pick - 4*trim_bit2 - 2*trim_bit1
set trim_b0 = "$&trim_bit0"
set trim_b1 = "$&trim_bit1"
set trim_b2 = "$&trim_bit2"
alterparam b0=$trim_b0
alterparam b1=$trim_b1
alterparam b2=$trim_b2
alterparam vdd=$trim_vdd
alterparam ten=$trim_ten
reset
let trim_best_ma = $trim_best*1e3
set trim_best_text = "$&trim_best_ma"
echo "code = $trim_pick"
echo "trimmed_ma = $trim_best_text"
