* TRIM SEARCH
* The tester's search, run on this run's own draw before the bench proper: enabled minus disabled
* supply current of the DUT at 1.2 V and 27 C, three bits by successive approximation, then the
* nearer of the two codes that bracket 2.4 mA. The deck provides .param code and ten, EN rising at
* {ten}, the DUT's supply through Vidd, and .csparam corner_vdd and bench_ten. State is kept in
* variables, since each analysis starts a new plot. The smallest code that the approximation
* rejects is always the picked code plus one, so both bracketing currents are measured on the way.
set trim_vdd = "$&corner_vdd"
set trim_ten = "$&bench_ten"

* IDLE CURRENT
alterparam vdd=1.2
alterparam ten=1
reset
option temp=27
tran 0.5n 120n
meas tran trim_meas avg i(vidd) from=80n to=120n
let trim_abs = abs(trim_meas)
set trim_idle = "$&trim_abs"
alterparam ten=5n

* SUCCESSIVE APPROXIMATION
set trim_code = 0
set trim_low = 0
set trim_high = 0
foreach trim_step 4 2 1
  let trim_try = $trim_code + $trim_step
  set trim_next = "$&trim_try"
  alterparam code=$trim_next
  reset
  option temp=27
  tran 0.5n 120n
  meas tran trim_meas avg i(vidd) from=80n to=120n
  let trim_delta = abs(trim_meas) - $trim_idle
  if trim_delta le 2.4e-3
    set trim_code = "$trim_next"
    set trim_low = "$&trim_delta"
  else
    set trim_high = "$&trim_delta"
  end
end

* code 0 is the one code that the approximation never measures
if $trim_code eq 0
  alterparam code=0
  reset
  option temp=27
  tran 0.5n 120n
  meas tran trim_meas avg i(vidd) from=80n to=120n
  let trim_delta = abs(trim_meas) - $trim_idle
  set trim_low = "$&trim_delta"
end

* NEARER OF THE BRACKETING PAIR
set trim_pick = "$trim_code"
set trim_best = "$trim_low"
if $trim_code lt 7
  let trim_gap_up = abs($trim_high - 2.4e-3)
  let trim_gap_low = abs(2.4e-3 - $trim_low)
  if trim_gap_up lt trim_gap_low
    let trim_up = $trim_code + 1
    set trim_pick = "$&trim_up"
    set trim_best = "$trim_high"
  end
end

* BACK TO THE CORNER
alterparam code=$trim_pick
alterparam vdd=$trim_vdd
alterparam ten=$trim_ten
reset
let trim_best_ma = $trim_best*1e3
set trim_best_text = "$&trim_best_ma"
echo "code = $trim_pick"
echo "trimmed_ma = $trim_best_text"
