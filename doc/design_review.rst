Design review
=============

The plan was checked by working concrete cases through it before any circuit existed. Each row below is
one case that held, with what was changed and the run that now covers it. DR1 to DR9 came from the first
reading of the plan. SR1 to SR4 came from a second reading of the plan against the specification, and
their fixes went into the first transistor cut.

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
