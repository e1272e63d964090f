* OTA trim search: the lowest TRIM code whose open-loop UGF at 27 C is at
* least the target, held afterwards at the run's own temperature
* in: voltage source vsearch (dc = code 0 to 15), decoded by the bench onto
*   the searched OTA's TRIM pins, nutmeg variables search_p and search_n
*   naming its outputs, and a differential ac drive of 1 at its inputs;
*   with the variable trim_bisect set, the codes are bisected instead of
*   all measured (4 or 5 codes), which holds where the UGF rises with the
*   code, as ota_trim shows, and each sweep takes only the points of the
*   same grid from 10 to 300 MHz
* out: vsearch left at the pick, nutmeg variable trim_code, and the figures
*   trim_code, trim_found, trim_failed and trim_low
* a failed code reached before any code meets the target prints
* "Error: trim search: ..." and nothing after it, which voids the run; in a
* bisection every failed code does, since it leaves the direction unknown

btrimtemp trim_temper 0 v=temper

.control
set trim_target = 38e6
unset trim_code

* inputs
set trim_ready = 0
if $?search_p & $?search_n
  set trim_ready = 1
else
  echo "Error: trim search: search_p and search_n must name the OTA outputs"
end

op
let trim_run = v(trim_temper)
set trim_run_temp = $&trim_run

* a failed let keeps the -1, so a deck without vsearch shows here
let trim_probe = -1
let trim_probe = @vsearch[dc]
if trim_probe < 0
  echo "Error: trim search: the deck has no voltage source vsearch"
  set trim_ready = 0
end

if $trim_ready
  option temp=27
  op
  let trim_now = v(trim_temper)
  set trim_search_temp = $&trim_now

  * measure every code from 0 up, or bisect between lo = -1 (below every
  * code) and hi = 16 (no code meets the target)
  set trim_pick = -1
  set trim_pick_failed = 0
  set trim_failed = 0
  set trim_low = 0
  set trim_lo = -1
  set trim_hi = 16
  set trim_try = 0
  set trim_from = 1e6
  set trim_to = 1e9
  if $?trim_bisect
    set trim_try = 7
    set trim_from = 1e7
    set trim_to = 3e8
    echo "trim search: bisecting the codes"
  end
  set trim_more = 1
  while $trim_more
    alter vsearch dc = $trim_try
    * a UGF outside this sweep counts as a failed code; the old plots go
    * first, so that an ac analysis that stops leaves nothing to measure
    destroy all
    ac dec 40 $trim_from $trim_to
    let trim_gain = db(v($search_p) - v($search_n))
    let trim_top = vecmax(real(frequency))

    * a meas that finds no crossing leaves the -1 in place
    let trim_ugf = -1
    meas ac trim_ugf when trim_gain = 0 fall = 1

    * the code's verdict: 1 met, 0 low, -1 failed
    set trim_met = -1
    if trim_ugf > 0 & trim_ugf <= trim_top
      let trim_mhz = trim_ugf / 1e6
      if trim_ugf >= $trim_target
        echo "trim search: code $trim_try ugf $&trim_mhz MHz at $trim_search_temp C"
        set trim_met = 1
      else
        echo "trim search: code $trim_try ugf $&trim_mhz MHz at $trim_search_temp C, below target"
        let trim_count = $trim_low + 1
        set trim_low = $&trim_count
        set trim_met = 0
      end
    else
      echo "trim search: code $trim_try failed at $trim_search_temp C"
      let trim_count = $trim_failed + 1
      set trim_failed = $&trim_count
    end

    if $?trim_bisect
      if $trim_met < 0
        set trim_pick = $trim_try
        set trim_pick_failed = 1
        set trim_more = 0
      else
        if $trim_met > 0
          set trim_hi = $trim_try
        else
          set trim_lo = $trim_try
        end
        let trim_count = floor(($trim_lo + $trim_hi) / 2)
        set trim_try = $&trim_count
        let trim_count = $trim_hi - $trim_lo
        if trim_count <= 1
          set trim_more = 0
          if $trim_hi < 16
            set trim_pick = $trim_hi
          end
        end
      end
    else
      if $trim_pick < 0
        if $trim_met > 0
          set trim_pick = $trim_try
        end
        if $trim_met < 0
          set trim_pick = $trim_try
          set trim_pick_failed = 1
        end
      end
      let trim_count = $trim_try + 1
      set trim_try = $&trim_count
      if $trim_try > 15
        set trim_more = 0
      end
    end
  end

  option temp=$trim_run_temp

  * pick
  if $trim_pick_failed
    if $?trim_bisect
      echo "Error: trim search: code $trim_pick failed, so the bisection cannot go on"
    else
      echo "Error: trim search: code $trim_pick failed and no lower code meets the target"
    end
  else
    set trim_found = 1
    if $trim_pick < 0
      set trim_pick = 15
      set trim_found = 0
    end
    alter vsearch dc = $trim_pick
    set trim_code = $trim_pick
    echo "trim_code = $trim_code"
    echo "trim_found = $trim_found"
    echo "trim_failed = $trim_failed"
    echo "trim_low = $trim_low"
  end
end
.endc

* a bench that includes this lists trim_ugf in its may_fail
