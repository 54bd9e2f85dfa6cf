* ------------------------------------------------------------------
* span.inc  gain over the output span, swing to the rails
* ------------------------------------------------------------------
* control lines, inside .control
* reads: sp_x, sp_y (V): seven settled points, input order
*   out 25 mV, 50 mV, three inner, vdd - 50 mV, vdd - 25 mV
* reads: sp_dy (V): nine drifts, the seven points, then sp_lo, sp_hi
* reads: sp_g, the nominal gain; sp_vdd, the supply (V)
* reads: sp_lo, sp_hi: out, input overdriven low and high (V)
* prints: span_gain_error_pct (50 mV ends, fit.inc)
* prints: span_gain_error_25mv_pct (25 mV ends)
* prints: swing_low_mv, swing_high_mv
* settled: every |drift| under 0.1 mV, else no figure
let sp_n = length(sp_y)
let sp_nx = length(sp_x)
let sp_nd = length(sp_dy)
if (sp_n <> 7) | (sp_nx <> 7) | (sp_nd <> 9)
  echo "span: sp_x and sp_y must hold seven points and sp_dy nine drifts; no figure"
else
  let sp_dmax = vecmax(abs(sp_dy))
  if sp_dmax >= 1e-4
    echo "span: a level drifts by 0.1 mV or more; no figure"
  else
    * ---- 50 mV from each rail ----
    let fit_x = sp_x[1,5]
    let fit_y = sp_y[1,5]
    let fit_g = sp_g
    .include fit.inc
    if fit_ok > 0.5
      let span_gain_error_pct = gain_error_pct
      print span_gain_error_pct
    end
    * ---- 25 mV from each rail ----
    let fit_x = sp_x
    let fit_y = sp_y
    .include fit.inc
    if fit_ok > 0.5
      let span_gain_error_25mv_pct = gain_error_pct
      print span_gain_error_25mv_pct
    end
    * ---- swing: distance to each rail ----
    let swing_low_mv = 1e3 * abs(sp_lo)
    let swing_high_mv = 1e3 * abs(sp_vdd - sp_hi)
    print swing_low_mv swing_high_mv
  end
end
