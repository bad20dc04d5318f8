# tomquad

tomquad is one receive channel of a 2.4 GHz RFID reader, built on IHP SG13G2 with its 1.2 V MOS
(sg13_lv), cap_cmim and rppd. It converts the RF input to current and integrates it as charge on
switched capacitors. The capacitor array does down-conversion, channel filtering, I/Q separation and
decimation in one step, and delivers held I and Q samples at 200 MS/s with a strobe for the next stage.

Four interleaved paths each integrate a 625 ps window (1.5 carrier periods) once per 800 MHz clock. The
paths start a quarter clock apart, which is 0.75 carrier period, so successive windows sit 90 degrees
apart on the carrier. Opposite paths are cross-connected differentially to give I and Q. In each path
a charge-sharing sum of four successive windows (1 + z^-1 + z^-2 + z^-3) filters the channel and
decimates to 200 MS/s. The window nulls 3.2 GHz and the sum nulls 2.6 GHz, which folds to 200 MHz.

## Block diagram

```
 100 ohm source -> L-match (bench) -> RFP, RFN
                                         |
 IBIAS -> tomquad_bias -> VCMA, VSHIFT, VBN (to gm, array, buffer)
                                         v
                                    tomquad_gm
                                         | IOP ION IQP IQN
                                         v
 CKIN -> tomquad_phasegen -- P0..P270 -> tomquad_array -- XIP XIN XQP XQN --> tomquad_buffer --> OIP OIN OQP OQN
         (DUTY[4:0], /2)   \                  ^
            | CK, CKB       +-> tomquad_sequencer (selects, EV, LIFT, RST) --> STRB
            v
       tomquad_monitor --> MON_HI, MON_LO
```

| Cell | File | Function |
|---|---|---|
| tomquad_gm | cells/tomquad_gm.sp | complementary current-reuse pair with rppd degeneration, split I and Q drains, CMFB |
| tomquad_array | cells/tomquad_array.sp | four paths, P and N sides, two banks of four 0.75 pF units, EV cross-connection, bottom-plate lift |
| tomquad_phasegen | cells/tomquad_phasegen.sp | input inverter, slew-rate duty adjuster, CK/CKB splitter, divide-by-two, phase drivers |
| tomquad_sequencer | cells/tomquad_sequencer.sp | four Johnson counters and the decode of select, EV, LIFT, RST and STRB |
| tomquad_monitor | cells/tomquad_monitor.sp | RC averages of CK and CKB and a window comparator |
| tomquad_buffer | cells/tomquad_buffer.sp | four NMOS source followers into 2 pF |
| tomquad_bias | cells/tomquad_bias.sp | VBN mirror reference, VCMA and VSHIFT |
| tomquad_top | cells/tomquad_top.sp | wiring only, included by the benches |

## Results

All figures below come from one `.ci/run` (`signoff run signoff/tomquad.toml`) on a clean clone of commit
dc5aa99 (2026-12-19),
simulated on the schematic (no layout is drawn yet) with estimated wire loads. The worst corner of each
row is given. The noise figure is an estimate from .noise and folded kT/C, because ngspice has no periodic
noise analysis.

| Row | Limit | Figure (worst) | Where | Status |
|---|---|---|---|---|
| qpsk_typical | 0 sign errors | 0 | qpsk, tt | met |
| qpsk_corners | 0 sign errors | 0 | qpsk, every corner | met |
| qpsk_length | at least 16 symbols | 16 | qpsk, every corner | met |
| power | at most 16 mW | 14.65 mW | qpsk, tt | met |
| reject_3g2 | at least 20 dB | 20.64 dB | tones, ss_hot | met |
| reject_2g6 | at least 20 dB | 18.26 dB | tones, ss_cold | open |
| reject_2g6_mismatch | at least 20 dB | 27.91 dB | tones, tt, 5 samples | met |
| xtalk | at most -18 dB | -23.57 dB | trim, ss_cold | met |
| xtalk_mismatch | at most -18 dB | -17.39 dB | trim, tt sample 4 | open |
| compression | within 1 dB | -0.28 dB | compress, ss_hot | met |
| noise_figure | at most 18 dB | 20.06 dB (estimate) | noise, tt | open |
| cmfb_stability | at least 45 degrees | 50.6 degrees | cmfb, ff_cold | met |
| model_gain | within 1 dB | not built | | open |
| cal_bench, cal_reset, flow rows | | not built | | open |

Reported rows: output offset 0.14 mV at most (qpsk, ss_cold), crosstalk before trim -18.88 dB at tt and
-15.02 dB at worst over mismatch (trim), crosstalk after trim -23.57 dB at worst against the -25 dB stretch
goal (trim, ss_cold). Conversion gain from the available source voltage to OIP - OIN is -7.4 dB at tt,
-13.8 dB at ss_cold and -3.6 dB at ff_cold (qpsk). Every open row stands in signoff/pending with its
figure, and each has a note in doc/notes/.

## Tools

The project needs the sign-off command `signoff` (installed on the machine, see `signoff help`), ngspice
with the IHP SG13G2 PDK under `$PDK_ROOT`, Tcl 8.6 and GNU make. `signoff run` prints a verdict as its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open
list in signoff/pending, which CI prints.

## Use

```
make qpsk     # QPSK burst on transistors at typical, prints the sent and decoded symbols
make test     # tests of the measurement and stimulus scripts
make signoff  # the whole sign-off, as CI runs it (about 50 minutes on 8 cores)
```

`make stim` regenerates the RF stimulus files in benches/stim/ from benches/stim/stimulus.tcl. The
generated files are committed.

## Benches

| Bench | Kind | What it prints | Wall minutes a run at tt |
|---|---|---|---|
| qpsk | deck, 128 ns | sign errors, symbols, decoded symbols, power, offset, operating points, strobe timing | 10.2 |
| tones | deck, 148 ns | 2.6 and 3.2 GHz rejection, gain, crosstalk at code 16 | 11.8 |
| trim | command | code found at 1.2 V and 27 C, crosstalk at that code and at code 16 | 10.3 (two chain runs in parallel, about 18 CPU minutes) |
| compress | deck, 68 ns | gain at -40 and -15 dBm, follower sink voltages | 5.3 (ss_hot) |
| noise | deck, .ac and .noise | each noise term and the estimated noise figure | under 1 |
| cmfb | deck, .ac | CMFB phase margin, unity-gain frequency, loop gain | under 1 |

The times were taken with eight runs sharing eight cores. The first whole-chain deck (benches/chain.sp,
40 ns at tt) took 3.0 minutes alone, about 4.5 s for each simulated nanosecond. The whole spec check took
33 minutes on eight cores, and the planted fault adds one qpsk run at tt (9 minutes).

Each chain bench drives the chip from a 100 ohm differential source through a high-pass L-match (inductor
with the series loss of Q = 10), the clock from 50 ohm with 30 ps edges, and loads every output with a
2 pF cap_cmim. Outputs are sampled at the rising edges of STRB, and each sample is assigned to the input
segment that it stands for (benches/lib/measure.tcl). Tones are run at carrier phases 0, 90, 180 and 270
degrees, and every figure uses the differences of opposite phases, so offsets cancel and no rotation of
the chain hides a leak.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| RFP, RFN | in | RF input from the matching network |
| CKIN | in | 1.6 GHz clock |
| RSTB | in | asynchronous reset, active low, retimed on chip |
| IBIAS | in | 100 uA bias current |
| DUTY4 to DUTY0 | in | duty code, 16 is nominal |
| OIP, OIN, OQP, OQN | out | I and Q samples, 200 MS/s |
| STRB | out | 200 MHz sample strobe, the next stage samples on its rising edge |
| MON_HI, MON_LO | out | CK duty above or below the dead zone |

The outputs are valid around the rising edge of STRB. From the qpsk runs, the I outputs have had 1.60 to
1.75 ns to settle at that edge and hold for 0.90 to 1.26 ns after it, and the Q outputs 1.29 to 1.43 ns
and 1.21 to 1.58 ns, over the four corners.

## Known gaps

These targets of the block plan are not met in this first cut and are not rows of the specification:
the Gm output resistance (1.85 kohm, so r_out C_u is 1.4 ns against 2 ns), the Gm load-to-tail imbalance
(about 4 % at the slow corners against 0.5 %), phase edges of 46 to 52 ps at the slow corners against 20
to 40 ps, the monitor's comparator offset (0.7 and 1.0 mV sigma against 0.6 mV), and the sequencer's size
(about 530 devices against 400). VCMA sags by up to 64 mV under the reset charge. Their notes are in
doc/notes/.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| benches/ | ngspice decks, the trim command bench, stimulus generator, measurement library and post scripts |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | tests of the measurement code, synthetic cases and the planted faults |
| doc/ | design review table and notes on design failures |
