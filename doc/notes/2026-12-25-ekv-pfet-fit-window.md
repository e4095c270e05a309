# 2026-12-25 ekv: pfet_01v8 fit at ss_cold locked onto the subthreshold shoulder
Seen: the first fit of the ss_cold pfet_01v8 sweep (W/L 5/1, ss, -40 C) returned kappa 0.91 and Is 0.38 uA with an rms error of 238 %, while the other eleven sweeps fitted within 2.4 %.
Cause: the pfet_01v8 model has a second, lower-threshold conduction path that shows as a shoulder in ln I some 200 to 400 mV below VT0; the fit window, reselected from one initial guess taken from the steepest log slope, slid onto that shoulder and stopped on a window that its parameters did not fit.
Fix: ekv/fit.py now anchors the window at trial values of Is a tenth of a decade apart and keeps the anchor whose fit returns its own Is; ss_cold pfet_01v8 gives kappa 0.491, VT0 1.173 V, Is 2.57 uA at 3.8 % rms (run: python3 ekv/fit.py, all four corners).
