* ------------------------------------------------------------------
* wakeup.inc  wake-up time from en's 50% point
* ------------------------------------------------------------------
* control lines, after three settle.inc runs with settle_edge = 0
* reads: wake_en (enable), wake_t1 to wake_t3 (last band entry, us from t = 0; -1 unsettled)
* prints: wake_edge_us, wakeup_us (worst of three)
let wake_ok = 0
let wake_edge = -1
let wake_n = length(wake_en)
let wake_high = wake_en[wake_n - 1]
let wake_low = wake_en[0]

* ---- en: low at the start, high at the end ----
if (wake_high <= 0) | (wake_low > 0.1 * wake_high)
  echo "wakeup: en does not rise from low to high over the run; no wakeup_us"
else
  * ---- en's 50% point ----
  let wake_half = 0.5 * wake_high
  meas tran wake_edge when wake_en=$&wake_half rise=1
  if wake_edge <= 0
    echo "wakeup: en never crosses its 50% point; no wakeup_us"
  else
    let wake_edge_us = 1e6 * wake_edge
    * ---- each output settled after the edge ----
    let wake_times = vector(3)
    let wake_times[0] = wake_t1
    let wake_times[1] = wake_t2
    let wake_times[2] = wake_t3
    if (vecmin(wake_times) < 0)
      echo "wakeup: an output did not settle within the run; no wakeup_us"
    else
      if (vecmin(wake_times) <= wake_edge_us)
        echo "wakeup: an output was in its band before en rose; no wakeup_us"
      else
        let wakeup_us = vecmax(wake_times) - wake_edge_us
        let wake_ok = 1
        print wake_edge_us wakeup_us
      end
    end
  end
end
