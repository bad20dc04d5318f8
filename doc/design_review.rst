Design review
=============

The plan was checked by working concrete cases through it before any circuit existed. Each row below is
one case that held, with what was changed and the run that now covers it. DR1 to DR9 came from the first
reading of the plan. SR1 to SR4 came from a second reading of the plan against the specification, and
their fixes went into the first transistor cut. C1, M1 to M5, N1 and R1 to R7 came from the reading of the
first transistor cut. The second cut of the array was read twice before it was built, each
time by one reader who had only the specification and the plan: A1 to A7 are the findings on its first
version and B1 to B6 on the version that was built. T1 to T11 came from the reading of the drawn second cut,
with the chain run at tt and ss_cold and its waveforms read frame by frame, and from one reading of the
plan of the third cut (T8 to T10). The detailed plan of the third cut (its topology, switch sizes, sequencer
states and budgets, now described as built in doc/array.md) was then read once more, before it was built, by
one reader who had only the specification and that plan: U1 to U6 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The noise figure came to about 23 dB against 18 dB. All folded source noise was counted as in-band,
       and the Gm load, tail and buffer noise were left out. An I sample weighs the Gm current by an
       800 MHz square wave, so white noise folds in with 11 times its in-band power.
     - serious
     - Noise is referred to the source's noise within fc plus and minus 100 MHz. The Gm is a
       complementary current-reuse pair with no undegenerated current-source load, fed through a
       high-pass L-match to 1 kohm, with G = 3 mS and C_u = 0.75 pF.
     - noise bench (``noise.nf_db``), every term printed
   * - DR2
     - Nothing set the Gm output common mode. A 4 % tail mismatch ramps a unit by 51 mV in one window and
       dumps about 130 uA into VCMA at reset.
     - serious
     - A CMFB amplifier senses the mean drain voltage through an RC average and trims the PMOS tails.
       Its loop stability is a row.
     - cmfb bench (``cmfb.phase_margin_deg``), drain and VCMA voltages printed by qpsk
   * - DR3
     - QPSK and crosstalk had no phase reference. The clock path delay turns the constellation by about
       100 degrees between ss_cold and ff_cold, and a reset released at a fixed time could start the
       divider one CK period late.
     - serious
     - Two known preamble symbols set the one rotation that is removed (a rotation only, so a mirror
       still fails). RSTB is retimed by two flops on CK.
     - qpsk bench, planted fault ``swap_p90_p270``
   * - DR4
     - The gain formula ignored the Gm drain capacitance, which carries the last window's voltage of
       opposite sign into the next window (gain factor 0.5 to 0.6).
     - serious
     - k_p = C_u / (C_u + 2 C_p) is in the gain budget and goes into the model.
     - model_gain (not built yet)
   * - DR5
     - At ss_hot and -15 dBm the followers' sinks left saturation.
     - serious
     - CMFB removes the common-mode ramp, and bank bottom plates are lifted to VSHIFT for readout.
     - compress bench prints the sink drain voltages at the strobe
   * - DR6
     - The drawn array had no DRC or LVS, and its planted fault could not move the 3.2 GHz row.
     - serious
     - The drawn array gets a configuration of kind analog. The layout fault is a long, loaded phase line.
     - not built yet (layout)
   * - DR7
     - CI came to about 50 minutes.
     - serious
     - A separate sequencer cell, the trim search on phasegen and monitor alone, bench lengths set after
       timing the first whole-chain deck.
     - bench times in the README
   * - DR8
     - Dead zone, trim step and comparator offset did not fit, so about a fifth of parts would find no code.
     - serious
     - Comparator offset sigma under 0.6 mV. The quadrature budget counts the offset.
     - trim bench over mismatch (``xtalk_mismatch``)
   * - DR9
     - A finite Gm output resistance spoils the 3.2 GHz null of one window.
     - none
     - No change. P0 and P180 windows start two 3.2 GHz periods apart, so the residual cancels on XIP for
       any window shape that both paths share.
     - reject_3g2 at every corner
   * - SR1
     - The cosine between the responses to carrier phases 0 and 90 degrees equals sin(e) cos(2r + e), so at
       a chain rotation r near 39.6 degrees a 10.8 degree quadrature error (-14.5 dB) reads as none.
     - serious
     - Crosstalk is taken as the correlation of the I and Q channels over the two phases,
       abs(I0 Q0 + I90 Q90) / sqrt((I0^2 + I90^2)(Q0^2 + Q90^2)), which is sin(e) at any rotation.
     - ``measure::xtalk`` tests at several rotations, trim bench
   * - SR2
     - The trim bench searched a new code at each corner, while a part is fused once at the tester and then
       drifts with supply and temperature.
     - serious
     - The code is searched at 1.2 V and 27 C with the corner's process and the sample's mismatch, and the
       chain is then run with that code at the corner's own supply and temperature.
     - trim bench (``trim.code``, ``trim.xtalk_db``)
   * - SR3
     - The 3.2 GHz tone was run at one phase, where the leak of a short window can sit near a null.
     - serious
     - The 2.6 and 3.2 GHz tones are run at 0 and 90 degrees, each with its reverse, and rejection holds the
       largest singular value of the unwanted 2x2 response against the smallest of the wanted one.
     - tones bench, ``measure::singular`` tests
   * - SR4
     - The outputs are valid for about 2 ns of each 5 ns frame, and nothing told the next stage when.
     - serious
     - A 200 MHz strobe output (STRB) rises while I and Q are settled. Over the four corners the I
       outputs have had 1.60 to 1.75 ns to settle and hold 0.90 to 1.26 ns after the edge, and Q 1.29 to
       1.43 ns and 1.21 to 1.58 ns. Every chain bench samples the outputs on STRB.
     - qpsk bench prints the four strobe margins, every chain bench samples on STRB
   * - C1
     - CI did not fit a slow machine. benches/chain.sp (40 ns at tt) took 13.6 minutes alone there, no qpsk
       or tones run finished within signoff's 30 minutes with eight at once, and the 3,400 ns of chain
       simulation would need about 150 minutes on eight cores against CI's 120.
     - serious
     - reltol = 1e-3, fewer devices in the array and sequencer, a start that settles in a few frames, one
       chain run for both codes of the trim bench, the P90/P270 fault aimed at a 40 ns bench (iq_sense),
       and a ``minutes`` for every chain bench. The seconds per chain-ns and the wall minutes of each
       configuration are in the README.
     - the times of the last ``.ci/run``, in the README
   * - M1
     - A kept sample's span could reach 1.655 ns into the next segment, and the order of the 2.6 GHz
       figures over the corners followed how far it did.
     - serious
     - Each sample's span is read from the phases and readout pulses of its own run, and a segment takes
       only a sample whose whole span lies 0.5 ns inside it. Segment edges fall mid-way through a frame
       that is not kept, and QPSK symbols are two frames long.
     - ``measure::sample_spans`` and ``measure::assign`` tests, ``span_margin_ns`` printed by every chain
       bench
   * - M2
     - The trim search and the chain expanded their instances in another order, so each sample's code was
       found on another phase generator and monitor than the one measured.
     - serious
     - The phase generator and monitor are the first instances of the chip, and the chip the first of the
       fixture, in both decks. The trim bench prints a drawn parameter of a monitor input device and a
       divider device from both and fails on a difference.
     - trim bench over mismatch, tests/trim.test
   * - M3
     - The search started CKB's averages at 1 minus CK's duty, so a CKB error was not seen.
     - serious
     - Each side starts from its own measured duty.
     - tests/trim.test
   * - M4
     - A CMFB loop of the wrong sign read about 270 degrees of margin and passed.
     - serious
     - The bench shows negative feedback at DC and takes the worst of all unity crossings.
     - tests/loop_margin.test, cmfb bench at every corner
   * - M5
     - A MON level between 0.2 and 0.8 VDD was taken as a decision.
     - serious
     - An undecided level fails the run.
     - tests/trim.test
   * - N1
     - The noise estimate referred kT/C and the followers through a formula gain of +4.3 dB while the chain
       measured -7.4 dB, and an ideal source held the Gm outputs.
     - serious
     - Every gain in the estimate comes from a simulation in the same bench at the same corner, and no
       ideal source holds a node between blocks.
     - noise bench
   * - R1
     - The window and select transmission gates at mid-rail measured 0.8 kohm at tt and 13.4 kohm at
       ss_cold against 100 ohm, and most of the Gm current stayed on the drain and path node.
     - serious
     - Coupling capacitors put the array at VREF = 0.1 V behind the Gm drains, units are selected and
       timed on their bottom plates, and every switch is an NMOS with at least 0.86 V of VGS at ss_cold
       (doc/array.md, read twice before it was built: A1 to A7, B1 to B6).
     - array bench (series resistance, C_p), conversion gain printed by qpsk at every corner
   * - R2
     - 1 + F_term + F_gm alone came to about 18.2 dB, with the source seeing 580 ohm at the chip.
     - serious
     - The termination is raised to 20 kohm, the L-match retuned and the PMOS inputs shortened, which
       brought 1 + F_term + F_gm from 18.1 to 14.3 dB. The whole estimate is still 24.3 dB, now set by the
       followers and kT/C at the lower-than-planned gain (doc/notes/gm-noise-above-budget.md).
     - noise bench
   * - R3
     - The unit reset left 72 % of the old sample at ss_cold.
     - serious
     - Reset through a 40 um NMOS at VREF with the bottom plates parked at VSS.
     - residue printed by the array bench at every corner
   * - R4
     - At 80 fF a net the first P0 edge moved a CK period at ss_cold, and at 100 fF the divider miscounted.
     - serious
     - Tapered CK and CKB drivers, checked at ss_cold with twice the wire estimate.
     - phasegen bench at ss_cold with doubled loads
   * - R5
     - The conversion gain spanned 10 dB over the corners.
     - serious
     - Follows from R1 and R3. The spread is now 4.9 dB (-2.1 dB at tt, -7.0 dB at ss_hot). The qpsk bench
       prints the conversion gain and the I/Q gain imbalance.
     - qpsk at every corner, README
   * - R6
     - VSHIFT drooped 100 mV at each lift, and VCMA and VSHIFT needed about 25 ns to settle, which every
       chain run paid as its lead.
     - serious
     - The lift is gone (B6), VCMA only reaches the CMFB gate, VREF has its own follower in the array,
       and the array inputs are held at VREF during reset, so the first stimulus segment starts at
       6.65 ns against 22.99 ns before.
     - ``qpsk.vref_v``, the chain benches' lengths
   * - R7
     - With a -15 dBm carrier at ss_hot the two banks differed by about 10 %, a 100 MHz tone as large as a
       -40 dBm wanted signal's whole output.
     - serious
     - Not fixed yet. The banks are now reset at VREF through a strong NMOS and handed over
       break-before-make, but the compress bench still reads 7.85 mV between them at ss_hot.
     - ``compress.bank_difference_mv``
   * - A1
     - The first version of the array plan kept the array at the Gm drain level (0.39 V at 1.08 V) with
       NMOS switches: 131 ohm for 40 um at rest and 630 ohm at +0.1 V at ss_cold, 5.9 dB of gain lost at
       the positive peak.
     - serious
     - Coupling capacitors and the array at its own low level VREF (the reader proposed a bootstrapped
       bank gate).
     - array bench series resistance at VREF plus and minus 0.15 V
   * - A2
     - C_p was about 0.6 pF, not 0.26 pF, with k_p 0.37.
     - serious
     - A BP and PHASE switch per bank, narrower switches at the lower level, C_p budgeted (B1).
     - array bench C_p
   * - A3
     - The reset left 6.6 % at ss_cold.
     - moderate
     - A 40 um RST at VREF (B5).
     - array bench residue
   * - A4
     - EV, LIFT and RST decoded from the leading counter acted while the P180 bank still integrated, and
       the order in which a pair's counters left reset was random.
     - serious
     - EV and RST come from the lagging counter (P180, P270) and start after the pair's BANK switches
       open. The reset release is retimed so that the leading counter steps first.
     - qpsk and array benches
   * - A5
     - A bank leaving the drain takes a point sample of it, about -26 dB of 2.6 GHz leak.
     - minor
     - Budgeted with B4.
     - reject_2g6 at every corner and over mismatch
   * - A6
     - A PMOS EV near VCMA left SHARE undriven at reset.
     - minor
     - EV is now an NMOS at VREF.
     - qpsk operating points
   * - A7
     - The load and count tables of the plan were wrong.
     - minor
     - Corrected in doc/array.md.
     - none
   * - B1
     - The 0.3 pF C_p target could not be met: about 0.5 pF on the array input, k_p 0.43, with the drain
       still counting through C_c.
     - serious
     - The budget is C_p = 0.5 pF, and the array bench measures it with the real Gm on the drain.
     - array bench C_p
   * - B2
     - No break-before-make at the bank handover or between EV and the pair's BANK opening.
     - serious
     - Non-overlapping BANK lines, each bank's PARK line the other bank's, EV and RST at least 100 ps after
       the pair's BANK opens.
     - gaps checked by the array and qpsk benches
   * - B3
     - The series path was 205 ohm at 0.2 V and 286 ohm at 0.32 V at ss_cold, and its RC split at 2.4 GHz
       was not budgeted.
     - serious
     - VREF = 0.1 V, a wider BANK switch, 20 um SEL and PHASE, and the RC split in the gain budget.
     - array bench series resistance
   * - B4
     - Three 2.6 GHz leak terms at the bank handover add in phase to about -20 dB before mismatch.
     - serious
     - Parasitics kept small. The reader's window-gated bank switch was not taken, because it would put a
       signal-level switch back into the window timing.
     - reject_2g6 and reject_2g6_mismatch
   * - B5
     - The reset left about 4 %.
     - minor
     - RST 40 um and PARK 8 um.
     - array bench residue
   * - B6
     - A transmission-gate EV at 0.53 to 0.77 V was 1.7 to 10.5 kohm, so sharing did not complete.
     - minor
     - No lift: sharing and readout stay at VREF with an NMOS EV, and the buffer's followers are PMOS.
       This fix was not read again before it was built.
     - array bench, qpsk operating points
   * - T1
     - Each array input carried both paths' integrating banks, their floating plates and four BANK
       switches, about 0.97 pF on the schematic against C_u = 0.75 pF. The carried-charge factor
       C_u / (C_u + 2 C_A) was 0.19 to 0.28, the conversion gain -4.3 dB at tt and the noise estimate
       26.7 dB.
     - serious
     - Third cut: one window switch a path side at the coupling capacitor, a path node a side, units
       selected on their upper plates, an EV switch a unit (doc/array.md).
     - array bench C_A at every corner, conversion gain printed by qpsk, noise_figure
   * - T2
     - Banks joined and left the input inside the other path's window and took point samples of the RF
       voltage, so one tap weighed unlike the others (2.6 GHz rejection 11.8 dB at ff_cold).
     - serious
     - Every handover is at a phase edge: nothing but W joins a path to the input.
     - reject_2g6, reject_2g6_mismatch
   * - T3
     - At ss_cold the lagging counter of each pair ran a state late, so a bank joined the input 1.08 ns
       before its reset ended, and the qpsk gap measure matched the next frame's edge and printed 8.9 ns.
     - serious
     - The lagging counters are held by an unloaded copy of the state-0 decode. Every gap is measured
       from the run's waveforms, paired with the nearest edge within a bound, and fails on a negative
       gap or an edge from another frame (doc/notes/gap-measure-next-frame.md).
     - reset_to_window_ps and reset_to_share_ps printed by qpsk at every corner, tests/timing.test,
       sequencer bench
   * - T4
     - At ss_cold selects rose in 320 to 411 ps and stood at 0.17 to 0.59 VDD when their windows opened.
     - serious
     - Selects decoded by a NAND and a driver sized for the drawn line; units 0 and 4 wait for the
       decode before them (doc/notes/sequencer-select-margin.md).
     - select_margin_ps printed by qpsk at every corner, sequencer bench
   * - T5
     - The share nodes floated after EV and RST opened together, and Q was 2.5 to 12 % of a sample from
       its final value at the strobe.
     - serious
     - CLEAR holds each share node at VREF between readouts and opens half a period before the next EV.
     - settle_i_pct and settle_q_pct printed by qpsk at every corner
   * - T6
     - The windows were 547 to 580 ps, so the 3.2 GHz row rested on P0 and P180 cancelling, which
       nothing checked over mismatch.
     - serious
     - Window widths printed at every corner, and the project's own row reject_3g2_mismatch on the tones
       bench's samples.
     - window_min_ps and window_max_ps printed by qpsk, reject_3g2_mismatch, reject_3g2_extracted
   * - T7
     - On a fresh clone with an empty HOME, make qpsk stopped at once, because nothing built the
       extracted array first.
     - serious
     - The qpsk target depends on the extracted target (doc/notes/fresh-clone-qpsk.md).
     - a fresh-clone run of the README's two commands
   * - T8
     - The noise row failed by the third cut's own numbers: about 20 dB at the gain that the Gm's r_out
       allowed.
     - serious
     - The Gm became degenerated inverter halves (f_gm 25.3 to 13.5) and the followers were widened
       (f_buf down by a third), besides the gain that the third cut brings back.
     - noise_figure, every term printed
   * - T9
     - With the larger gain the Gm drains swing about 0.13 V at -15 dBm, against saturation margins of
       52 mV and 111 mV at ss_hot in the stack of two tails and two inputs.
     - serious
     - One NMOS and one PMOS on each output, each degenerated by rppd to its rail, at least 0.15 V of
       margin at 1.08 V with the drain 0.155 V off VCMA (doc/notes/gm-inverter-halves.md).
     - compression at ss_hot, drain swing printed by compress, margins printed by the gm bench
   * - T10
     - The carried-charge factor was a tt figure, and the array bench read the drain at 0.16 V at ss_cold
       where the chain held it within 29 mV of VCMA.
     - serious
     - The array bench drives the drain through the whole Gm with its CMFB and the bench match, as the
       chain does, and prints C_A at every corner.
     - array bench, conversion gain printed by qpsk at every corner
   * - T11
     - On the drawn second cut the two banks of a path alternated: offsets 1.2 to 3.2 mV apart with no
       input, gains 0.3 to 1.0 dB apart, and consecutive samples stepped by 12 to 22 % of a -15 dBm
       carrier's output.
     - serious
     - Banks alike by construction: the same select, EV and CLEAR timing for both, and units 0 and 4
       gated alike.
     - bank_offset and bank_gain printed by qpsk at every corner, bank_difference_pct printed by compress
   * - U1
     - The counters had no stated reset, and nothing ordered the I pair against the Q pair after a
       reset, so the strobe could land 230 ps after EV or inside a clear.
     - serious
     - Every counter is cleared by the retimed reset, and the lagging counters are held in order
       (doc/notes/sequencer-start-order.md).
     - sequencer bench and qpsk at every corner
   * - U2
     - The plan named the Q pair's share reset RSTQ, the chip's retimed reset, so the holds would have
       tied the inputs to VREF for 37.5 % of the time.
     - serious
     - The share resets are CLEARI and CLEARQ.
     - LVS of the drawn array, qpsk
   * - U3
     - Sixteen hold switches were counted as twelve.
     - minor
     - The count is 16, the array 156 MOS and 68 MIM.
     - LVS of the drawn array
   * - U4
     - The sequencer's device count was about 400 against at least 510 worked out.
     - minor
     - Counted as built and timed in CI.
     - bench times in the README
   * - U5
     - The gain sum and the C_A limit disagreed (+4.3 dB, not +4.5 dB, before r_out and sharing).
     - minor
     - Gain taken from simulation only.
     - conversion gain printed by qpsk
   * - U6
     - The EV and CLEAR lines and the path nodes carried more than planned (EV about 0.3 pF, C_pn about
       0.2 pF).
     - minor
     - EV and CLEAR drivers sized for their drawn lines, C_pn printed per path.
     - array bench, sequencer bench

   * - X1
     - At ss_cold, sample 13 gave -15.44 dB after trim, from phase driver and latch mismatch that the
       monitor can't see and 4 ps of duty drift since 27 C.
     - serious
     - Wider input inverter, latches, data gates and first driver stages.
     - xtalk_cold_mismatch (``make xtalk-cold``)
