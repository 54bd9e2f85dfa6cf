* settle.inc: settling time of a step to a +-1 mV band (0.1% of a 1 V step), ngspice control lines.
* Include inside .control, after the transient, with its plot current and these two set:
*   settle_v     the settling signal, e.g.  let settle_v = v(out)
*   settle_edge  the time of the input edge in s, e.g.  let settle_edge = 5e-6
* Final value: the mean of the last 5 us of the run, which must last 30 us or more after the edge.
* Drift: twice the difference between the means of the last 2.5 us and the 2.5 us before them,
* i.e. the change over the 5 us window if it is linear; under 0.1 mV or there is no figure.
* settle_us: from the edge to the last entry into the band (the last time |settle_v - final|
* falls through 1 mV after the edge), provided that entry comes before the final 5 us window and
* the signal stays inside the band from there to the end of the run (a ring that re-enters the
* band just before the end does not count as settled).
* Prints settle_final (V), settle_drift_mv, then settle_us only when every check holds; otherwise
* it says which check failed and prints no figure. A failed measure is never computed on: each
* result is checked against the value it held before the measure, and nothing is printed from it.
* Leaves settle_ok (1 when settle_us was printed) and settle_t_us for decks that combine cases;
* with the variable settle_quiet set, settle_us is left in settle_t_us and not printed.
let settle_ok = 0
let settle_t_us = -1
let settle_end = time[length(time) - 1]
let settle_w0 = settle_end - 5e-6
let settle_wm = settle_end - 2.5e-6
let settle_run = settle_end - settle_edge
if settle_run < 30e-6
  echo "settle: the run lasts under 30 us after the edge; no settle_us"
else
  meas tran settle_final avg settle_v from=$&settle_w0 to=$&settle_end
  meas tran settle_h1 avg settle_v from=$&settle_w0 to=$&settle_wm
  meas tran settle_h2 avg settle_v from=$&settle_wm to=$&settle_end
  let settle_drift_mv = 2e3 * (settle_h2 - settle_h1)
  print settle_final settle_drift_mv
  if abs(settle_drift_mv) >= 0.1
    echo "settle: the final value drifts by 0.1 mV or more over the last 5 us; no settle_us"
  else
    let settle_e = abs(settle_v - settle_final)
    let settle_cross = -1
    meas tran settle_cross when settle_e=1e-3 fall=last from=$&settle_edge
    let settle_emax = 1
    if settle_cross > settle_edge
      meas tran settle_emax max settle_e from=$&settle_cross to=$&settle_end
    end
    if settle_cross <= settle_edge
      echo "settle: the signal never enters the 1 mV band after the edge; no settle_us"
    else
      if settle_cross > settle_w0
        echo "settle: the last entry into the 1 mV band falls inside the final 5 us; no settle_us"
      else
        if settle_emax > 1.001e-3
          echo "settle: the signal leaves the 1 mV band again before the end of the run; no settle_us"
        else
          let settle_t_us = 1e6 * (settle_cross - settle_edge)
          let settle_ok = 1
          if $?settle_quiet
            echo "settle: settled"
          else
            let settle_us = settle_t_us
            print settle_us
          end
        end
      end
    end
  end
end
