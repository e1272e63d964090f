* OTA trim search: the lowest TRIM code whose open-loop UGF at 27 C is at
* least the target, held afterwards at the run's own temperature
* in: voltage source vsearch (dc = code 0 to 15), decoded by the bench onto
*   the searched OTA's TRIM pins, nutmeg variables search_p and search_n
*   naming its outputs, and a differential ac drive of 1 at its inputs
* out: vsearch left at the pick, nutmeg variable trim_code, and the figures
*   trim_code, trim_found, trim_failed and trim_low
* a failed code reached before any code meets the target prints
* "Error: trim search: ..." and nothing after it, which voids the run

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

  * measure every code
  set trim_pick = -1
  set trim_pick_failed = 0
  set trim_failed = 0
  set trim_low = 0
  foreach trim_try 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vsearch dc = $trim_try
    * a UGF outside this sweep counts as a failed code; the old plots go
    * first, so that an ac analysis that stops leaves nothing to measure
    destroy all
    ac dec 40 1e6 1e9
    let trim_gain = db(v($search_p) - v($search_n))
    let trim_top = vecmax(real(frequency))

    * a meas that finds no crossing leaves the -1 in place
    let trim_ugf = -1
    meas ac trim_ugf when trim_gain = 0 fall = 1

    if trim_ugf > 0 & trim_ugf <= trim_top
      let trim_mhz = trim_ugf / 1e6
      if trim_ugf >= $trim_target
        echo "trim search: code $trim_try ugf $&trim_mhz MHz at $trim_search_temp C"
        if $trim_pick < 0
          set trim_pick = $trim_try
        end
      else
        echo "trim search: code $trim_try ugf $&trim_mhz MHz at $trim_search_temp C, below target"
        let trim_count = $trim_low + 1
        set trim_low = $&trim_count
      end
    else
      echo "trim search: code $trim_try failed at $trim_search_temp C"
      let trim_count = $trim_failed + 1
      set trim_failed = $&trim_count
      if $trim_pick < 0
        set trim_pick = $trim_try
        set trim_pick_failed = 1
      end
    end
  end

  option temp=$trim_run_temp

  * pick
  if $trim_pick_failed
    echo "Error: trim search: code $trim_pick failed and no lower code meets the target"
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
