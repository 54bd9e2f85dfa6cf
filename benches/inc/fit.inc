* ------------------------------------------------------------------
* fit.inc  endpoint fit of a gain-of-four or -eight transfer
* ------------------------------------------------------------------
* control lines, inside .control
* reads: fit_x, fit_y (V, in input order)
* reads: fit_g, the nominal gain
* prints: fit_slope, fit_intercept, fit_inl_mv
* prints: gain_error_pct, gain_dev_pct, vos_mv
* leaves: fit_ok (1 when printed)
let fit_ok = 0
let fit_n = length(fit_y)
let fit_nx = length(fit_x)
if (fit_n < 2) | (fit_nx <> fit_n)
  echo "fit: fit_x and fit_y must hold the same number of points, two or more; no figure"
else
  let fit_dx = fit_x[fit_n - 1] - fit_x[0]
  if abs(fit_dx) < 1e-6
    echo "fit: the two end points are at one input level; no figure"
  else
    * line through the two ends
    let fit_slope = (fit_y[fit_n - 1] - fit_y[0]) / fit_dx
    let fit_intercept = fit_y[0] - fit_slope * fit_x[0]
    * INL at the output
    let fit_inl_mv = 1e3 * vecmax(abs(fit_y - fit_slope * fit_x - fit_intercept))
    * signed: mismatch statistics
    let gain_dev_pct = 100 * (fit_slope / fit_g - 1)
    let gain_error_pct = abs(gain_dev_pct)
    print fit_slope fit_intercept fit_inl_mv gain_error_pct gain_dev_pct
    if abs(fit_slope) < 0.1
      echo "fit: the slope is under 0.1, so the offset is not meaningful; no vos_mv"
    else
      * out = slope (vin + vos)
      let vos_mv = 1e3 * fit_intercept / fit_slope
      print vos_mv
      let fit_ok = 1
    end
  end
end
