# Trim search read unsettled monitor averages

The first trim run at tt latched code 15 with MON_LO low, although CK measured 48.6 % duty in that same run, well below the dead zone. The search started the monitor's averages for 49.75 % (the nominal step from code 16), and the comparators' large input pairs put about 1 pF on each tap behind 30 kohm, so the taps had moved only a fifth of the way after 40 ns (private 100 ns rerun of the search deck for code 15).

Each search run now measures the CK duty it produced, and a run whose starting point was more than 0.05 % of duty away is repeated from the measured duty. The starting point for a new code is extrapolated from the two nearest codes already measured.
