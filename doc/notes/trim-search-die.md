# Trim search on another die, CKB started from CK, undecided levels

Three faults of the first trim search were found by reading it against the chain.

The kit draws mismatch in the instance parameters of each MOS (agauss on w, l, delvto and factuo in
sg13g2_moslv_mod_mismatch.lib, picked by the *_mismatch corner libraries), and each agauss takes the next
number of the seed's sequence as the netlist is expanded. The search deck held the phase generator and the
monitor, while the chain expanded the bias and the Gm ahead of them, so the same seed gave two dies. Now
tomquad_top instantiates XPHASE and XMON first, the chain fixture puts Xdut first, and the search deck
instantiates the two blocks in the same order. Both decks print delvto of the monitor's input device
(xmon.xch.xm1) and of the master latch's pass gate (xlm.xm1) with `print` before their transient, and the
trim bench fails when they differ. A draw can be read as `@n.<path>.nsg13_lv_pmos[delvto]` right after the
netlist is loaded.

| Seed (tt) | monitor delvto, search and chain | divider delvto, search and chain |
|---|---|---|
| 1 | -1.343129e-4 | -3.555463e-3 |
| 2 | 9.001478e-6 | -4.156613e-3 |
| 3 | 1.864635e-4 | 1.197495e-2 |
| 4 | 5.400777e-4 | 1.508628e-2 |
| 5 | 1.408881e-4 | 3.152262e-3 |

With the bias and the Gm moved back ahead of the phase generator, seed 4 draws 3.96e-5 and 3.58e-3, so
the check sees the difference. These draws were taken from both decks with their transients removed.
The search alone (`tclsh benches/trim.tcl --search-only`) found code 19 for seed 4 at tt (CK 49.61 %,
CKB 50.06 %, 8 runs) and code 20 at ss_cold (CK 49.84 %, CKB 49.89 %, 8 runs).

The search started the CKB averages at one minus the CK duty. The CKB duty is not exactly that: at code 15
of seed 4 CK measured 48.58 % and CKB 51.05 %, which is 0.37 % apart, close to the dead zone. Each side now
starts from its own measured duty, and a run is repeated when either start was off by more than 0.05 %.

A MON level between 0.2 and 0.8 of the supply was taken as a decision with a warning. It now fails the
run. The check that the code below the found one was decided was always true by construction of the
bisection, so it was replaced by checks over every code run: the CK duty must rise and the CKB duty fall
with the code, MON_LO must be high only below the found code and MON_HI high only above it.
