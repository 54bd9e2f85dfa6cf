* ------------------------------------------------------------------
* settle.inc  settling time to a 1 mV band
* ------------------------------------------------------------------
* control lines, after the transient
* reads: settle_v (signal), settle_edge (s)
* reads: variable settle_quiet, optional
* prints: settle_final, settle_drift_mv, settle_us
* leaves: settle_ok, settle_t_us (-1 unsettled)
* run: >= 30 us after edge
let settle_ok = 0
let settle_t_us = -1
let settle_end = time[length(time) - 1]
let settle_w0 = settle_end - 5e-6
let settle_wm = settle_end - 2.5e-6
let settle_run = settle_end - settle_edge

* ---- run length ----
if settle_run < 30e-6
  echo "settle: the run lasts under 30 us after the edge; no settle_us"
else
  * ---- final value: last 5 us ----
  meas tran settle_final avg settle_v from=$&settle_w0 to=$&settle_end
  meas tran settle_h1 avg settle_v from=$&settle_w0 to=$&settle_wm
  meas tran settle_h2 avg settle_v from=$&settle_wm to=$&settle_end
  * drift: twice the half difference
  let settle_drift_mv = 2e3 * (settle_h2 - settle_h1)
  print settle_final settle_drift_mv
  if abs(settle_drift_mv) >= 0.1
    echo "settle: the final value drifts by 0.1 mV or more over the last 5 us; no settle_us"
  else
    * ---- last entry into the band ----
    let settle_e = abs(settle_v - settle_final)
    let settle_cross = -1
    meas tran settle_cross when settle_e=1e-3 fall=last from=$&settle_edge
    * in band to the end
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
