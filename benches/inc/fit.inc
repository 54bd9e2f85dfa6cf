* fit.inc: endpoint fit of a gain-of-four transfer, ngspice control lines.
* Include inside .control with two vectors of equal length, two points or more, in the current
* plot (the output against the input, in order of the input):
*   fit_x   the input levels, V     fit_y   the settled outputs, V
* The line runs through the first and the last point:
*   fit_slope = (y[n-1] - y[0]) / (x[n-1] - x[0]),  fit_intercept = y[0] - fit_slope x[0]
*   gain_error_pct = 100 |fit_slope / 4 - 1|
*   vos_mv = 1000 fit_intercept / fit_slope, the input-referred offset (out = slope (vin + vos))
*   fit_inl_mv = the largest |y - line| over the points, at the output, in mV
* A missing vector stops with ngspice's error; unequal lengths, fewer than two points, or the
* two ends at one input level print no figure. Leaves fit_ok (1 when the figures were printed).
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
    let fit_slope = (fit_y[fit_n - 1] - fit_y[0]) / fit_dx
    let fit_intercept = fit_y[0] - fit_slope * fit_x[0]
    let fit_inl_mv = 1e3 * vecmax(abs(fit_y - fit_slope * fit_x - fit_intercept))
    let gain_error_pct = 100 * abs(fit_slope / 4 - 1)
    print fit_slope fit_intercept fit_inl_mv gain_error_pct
    if abs(fit_slope) < 0.1
      echo "fit: the slope is under 0.1, so the offset is not meaningful; no vos_mv"
    else
      let vos_mv = 1e3 * fit_intercept / fit_slope
      print vos_mv
      let fit_ok = 1
    end
  end
end
