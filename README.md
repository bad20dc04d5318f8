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

The Gm drives the array through 4 pF coupling capacitors, so the array runs at its own low reference
(VREF, about 0.1 V) while the Gm's drains stay at VDD/2. Each path side has one NMOS window switch at its
coupling capacitor, timed by its phase, and a path node from which the unit of the moment is chosen on
its upper plate. Every unit has its own EV switch to its share node, where the bank is summed, read by
PMOS source followers and cleared to VREF. doc/array.md describes the array and why it took this form.
The array is drawn in Magic, and every row runs on its extracted netlist.

## Block diagram

```
 100 ohm source -> L-match (bench) -> RFP, RFN
                                         |
 IBIAS -> tomquad_bias -> VCMA, VBN,    v
                          VREF      tomquad_gm (drains at VCMA = VDD/2)
                                         | IOP ION IQP IQN
                                         v
 CKIN -> tomquad_phasegen -- P0..P270 -> tomquad_array (coupling capacitors, 64 units, drawn)
         (DUTY[4:0], /2)   \                  ^            | XIP XIN XQP XQN
            | CK, CKB       +-> tomquad_sequencer (selects, EV, CLEAR) --> STRB
            v                                              v
       tomquad_monitor --> MON_HI, MON_LO           tomquad_buffer --> OIP OIN OQP OQN
```

| Cell | File | Function | MOS |
|---|---|---|---|
| tomquad_gm | cells/tomquad_gm.sp | complementary inverter halves with rppd source degeneration (about 55 ohm, 25 mV) and split I and Q drains, replica-biased NMOS gates, CMFB on the PMOS gates, 20 kohm termination | 24 |
| tomquad_array | cells/tomquad_array.sp, layout/tomquad_array.tcl | coupling capacitors, a window switch and path node for each of eight path sides, 64 units of 0.75 pF selected on their upper plates, an EV switch a unit, share clears, EV cross-connection | 156 |
| tomquad_phasegen | cells/tomquad_phasegen.sp | input inverter, slew-rate duty adjuster, CK/CKB splitter and tapered drivers, divide-by-two, phase drivers | 144 |
| tomquad_sequencer | cells/tomquad_sequencer.sp | four Johnson counters, select decodes and drivers, EV and CLEAR decodes, and a latched STRB | 518 |
| tomquad_monitor | cells/tomquad_monitor.sp | RC averages of CK and CKB and a window comparator | 19 |
| tomquad_buffer | cells/tomquad_buffer.sp | four wide PMOS source followers (256/0.13 um) into 2 pF, each with a 0.56 mA mirrored PMOS source | 10 |
| tomquad_bias | cells/tomquad_bias.sp | VBN mirror reference, VCMA and the array's VREF follower | 6 |
| tomquad_top | cells/tomquad_top.sp | wiring only, a supply pin a block, included by the benches | 877 in all |

## Results

The chain's rows (signoff/tomquad.toml) run on the extracted array, with the other blocks as schematics.
Every figure in this section comes from the `.ci/run` on a clean clone of commit 1768588 (2026-12-21),
unless it names another run. The row xtalk_cold_mismatch is run
outside CI by `make xtalk-cold`, and its figures come from that target on the present phase generator
(doc/notes/xtalk-cold-mismatch.md). The worst corner of each row is given. The noise figure is an estimate from .noise and
folded kT/C, because ngspice has no periodic noise analysis.

| Row | Limit | Figure (worst) | Where | Status |
|---|---|---|---|---|
| qpsk_typical | 0 sign errors | 0 | qpsk, tt | met |
| qpsk_corners | 0 sign errors | 0 | qpsk, every corner | met |
| qpsk_length | at least 16 symbols | 16 | qpsk, every corner | met |
| power | at most 16 mW | 13.74 mW | qpsk, tt | met |
| reject_3g2 | at least 20 dB | 30.30 dB | tones, ss_cold (30.37 at ss_hot, 36.25 at tt, 39.13 at ff_cold) | met |
| reject_3g2_mismatch (own row) | at least 20 dB | 28.05 dB | tones, tt, 5 samples (up to 48.36) | met |
| reject_2g6 | at least 20 dB | 28.88 dB | tones, ff_cold (30.12 at tt, 31.21 at ss_cold, 32.02 at ss_hot) | met |
| reject_2g6_mismatch | at least 20 dB | 30.21 dB | tones, tt, 5 samples (up to 30.86) | met |
| xtalk | at most -18 dB | -28.49 dB | trim, ss_hot (-32.20 at ss_cold, -33.70 at tt, -40.58 at ff_cold) | met |
| xtalk_mismatch | at most -18 dB | -29.28 dB | trim, tt, 5 samples | met |
| xtalk_cold_mismatch (own row, tests/cases/xtalk_cold.toml) | at most -18 dB | -23.72 dB | trim, ss_cold, sample 11 of samples 1 to 13 (-24.21 at sample 6, -24.73 at sample 13) | met |
| compression | within 1 dB | +0.015 dB | compress, ss_hot | met |
| noise_figure | at most 18 dB | 17.60 dB (estimate) | noise, tt | met |
| cmfb_stability | at least 45 degrees | 70.5 degrees | cmfb, ff_cold (71.2 at ss_cold, 74.7 at tt, 80.3 at ss_hot) | met |
| iq_sense (own row) | 45 to 135 degrees | 89.0 degrees | sense, tt | met |
| reject_3g2_extracted (signoff/tomquad_array.toml) | at least 20 dB | 30.19 dB | tones of that configuration, ss_cold (30.30 at ss_hot, 37.23 at tt, 41.85 at ff_cold) | met |
| model_gain | within 1 dB | not built | | open |
| cal_bench, cal_reset, flow rows | | not built | | open |

Reported rows: output offset 0.18 to 0.29 mV over the corners (qpsk, no mismatch), crosstalk before trim
(at code 16) -27.80 dB at worst (ff_cold; -27.03 dB at worst over the samples at tt and -17.68 dB over those
at ss_cold), and after trim -28.49 dB at worst (ss_hot) against the -25 dB stretch goal, which is met at
every corner, in the five samples at tt and in ten of the thirteen samples at ss_cold, and missed in samples
6, 11 and 13 there. The trim bench finds the code at 1.2 V and 27 C, and its log prints 16 at tt, ss_hot
and ss_cold, 14 at ff_cold, 15 or 16 in the samples at tt and 15 to 20 in those at ss_cold (make
xtalk-cold); the chain then runs at the corner's own supply and temperature. signoff/tomquad_array.toml
ends in SIGNOFF PASS: DRC and LVS clean, the row met at every corner, and its planted fault caught
(11.75 dB at ss_hot, every corner under the row, 11.75 to 18.37 dB). The planted P90/P270 swap is caught
by iq_sense (-98.56 degrees at tt).

The noise estimate at tt is 1 + f_term + f_gm + f_ktc + f_buf with f_term 0.61, f_gm 13.5, f_ktc 10.2 and
f_buf 32.2 (noise bench). The Gm's term fell from 25.3 with the degenerated inverter halves, and the
followers' from 368 on the second cut, mostly through the gain that the third cut brings back and partly
through wider followers (doc/notes/follower-noise.md).

### Conversion gain, I/Q balance, banks and timing

From the available source voltage to OIP - OIN, per corner (qpsk):

| Corner | Conversion gain | I/Q gain imbalance | Banks, offset I / Q | Banks, gain I / Q | Settling at the strobe, I / Q | Window widths | Power |
|---|---|---|---|---|---|---|---|
| tt | +5.35 dB | -0.05 dB | 0.07 / -0.07 mV | 0.59 / 0.61 dB | 0.12 / 0.17 % | 581 to 585 ps | 13.74 mW |
| ss_hot | +2.94 dB | 0.01 dB | 0.04 / -0.04 mV | 0.49 / 0.50 dB | 0.48 / 1.32 % | 558 to 564 ps | 10.87 mW |
| ss_cold | +4.17 dB | -0.04 dB | 0.08 / -0.10 mV | 0.50 / 0.52 dB | 0.28 / 0.52 % | 553 to 559 ps | 10.56 mW |
| ff_cold | +6.87 dB | 0.01 dB | 0.11 / -0.10 mV | 0.65 / 0.68 dB | 0.48 / 0.48 % | 598 to 601 ps | 17.25 mW |

The gain rose by 9.7 dB at tt over the drawn second cut (-4.34 dB), and spans 3.9 dB over the corners. The
banks' offsets agree within 0.11 mV, but their gains differ by about 0.6 dB, and under a -15 dBm carrier
at ss_hot consecutive samples step by 5.36 mV, 5.0 % of the carrier's own output (compress,
bank_difference_pct), because the selects inside bank A overlap (doc/notes/bank-alternation.md). Settling
is the output's distance from its value just before CLEAR, as a share of the symbol's output. The select
margin before a window is 283 ps at tt, 105.3 ps at ss_cold and 97.4 ps at ss_hot, a bank's EV ends 658 to
986 ps before its next window, and CLEAR opens 664 to 703 ps before the next share (qpsk).

At tt the blocks draw (qpsk, from each supply pin): phase generator 5.80 mW, buffer 2.78 mW, Gm 2.39 mW,
sequencer 2.06 mW, bias 0.48 mW and monitor 0.12 mW. Under the -15 dBm carrier at ss_hot the Gm drains move
between 0.36 and 0.66 V, 0.18 V from their mean at the peaks, which hold the switching steps as well as
the carrier; the gm bench gives each Gm device at least 0.16 V of saturation margin with the drain
0.155 V off VCMA at ss_hot, and the compression row holds.

## Layout

![Array layout](doc/tomquad_array_layout.png)

Only the array is drawn. layout/tomquad_array.tcl places the kit's Magic devices for the sixteen banks in a
4 x 4 Latin square, so that the four paths and both sides of each share one centroid, with a ring of dummy
units, mirrored row pairs that face each other across their line strips, and phase lines, path nodes and
share nodes of equal length. Each coupling capacitor stands at the left with its two window switches beside
it, so the array input is a short stub. doc/array.md gives the tile map and the extracted capacitance of
each net class against the schematic's estimate.

signoff/tomquad_array.toml judges the drawn array: zero DRC errors in the kit's KLayout deck, an LVS match
of its 156 MOS and 68 MIM (the dummies dropped), and the 3.2 GHz row on the extracted array, with the
other blocks as schematics. The array is 555.7 um by 355.8 um (197,690 um2 in the sign-off), with 3419 fF of wiring against 5652 fF in the second cut. `make extracted` joins the fingers that
Magic extracts one by one (doc/notes/extracted-array-fingers.md), and both configurations simulate that
netlist in place of the schematic. signoff's tables say "on the schematic" for the chain's rows, because
the other blocks are schematics; the run folders hold the extracted array.

## Bench times and CI

| Bench | Kind | Simulated | What it prints | Wall minutes a run |
|---|---|---|---|---|
| qpsk | deck | 215 ns | sign errors, symbols, decoded symbols, power of each block, offset, operating points, gains, I/Q imbalance, the banks' offsets and gains, settling at the strobe, window widths, select margin, reset gaps, strobe timing | 54.3 at tt, 40.8 to 51.6 elsewhere |
| tones | deck | 130 ns | 2.6 and 3.2 GHz rejection, gain, crosstalk at code 16 | 35.9 at tt, 25.5 to 32.5 elsewhere, 21.2 to 28.5 a sample |
| trim | command | search, then 90 ns | code found at 1.2 V and 27 C, crosstalk at that code and at code 16, the drawn parameters of both decks | 21.6 to 28.5 at the corners, 21.1 to 25.4 a sample |
| sense | deck | 50 ns | turn of I + jQ for a quarter-period advance of the carrier | 8.1 |
| compress | deck | 70 ns | gain at -40 and -15 dBm, the banks' difference, the Gm drains' swing | 6.8 at ss_hot |
| noise | deck | .noise and 34 ns | each noise term, the gains used and the estimated noise figure | 7.5 |
| cmfb | deck | .ac | CMFB phase margin over every unity crossing, loop gain at DC | under 0.1 |
| tones of signoff/tomquad_array.toml | deck | 90 ns | 3.2 GHz rejection, gain, crosstalk at code 16 | 25.2 at tt, 19.7 to 24.2 elsewhere |

Every time here comes from the `.ci/run` on a clean clone of 1768588 on this machine, with an empty HOME,
which exited 0 in 107.0 minutes (6420 s): 180 tests passed, signoff/tomquad.toml ended SIGNOFF OPEN with
only the rows that are not built yet open, and signoff/tomquad_array.toml ended SIGNOFF PASS. The chain's
configuration took 97.3 minutes for its rows and 8.3 for its fault (swap_p90_p270, the sense bench at tt),
and the array's configuration 25.3 minutes for its rows and 23.0 for its fault (long_phase_line, four tones
runs after `make extracted`), at the same time as the chain's. For its first 55 minutes one more simulation
(a fresh-clone `make qpsk`) shared the eight cores with CI's own twelve to sixteen, and for its first 20
minutes two block benches more.

benches/chain.sp of the drawn second cut (40 ns at tt, from a checkout of 514f3d9) took 278 s alone on this
machine, against 237 s on the machine of an earlier sign-off, which ran the first cut's chain deck at about
23.7 s a chain-ns. This machine therefore runs that deck at about 23.7 x 278 / 237 = 27.8 s a chain-ns, and
the 107.0 minutes here correspond to about 107.0 x 20 / 27.8 = 77 minutes on a machine at 20 s a chain-ns,
inside the 90 that CI must fit there. The same scaling gave 91.5 minutes for the run before, on a machine
at 14.3 s a chain-ns with less beside it, and the phase generator's change does not explain the difference,
so the scaling by one deck's speed is rough to about 15 minutes. On this machine the qpsk and tones runs
stayed within their 75 and 55 minutes. The `.ci/run` on a clean clone of 56232de (the same circuits, and
the same figures in every row) exited 0 in 92.1 minutes (5526 s) here with nothing beside it, about
92.1 x 20 / 27.8 = 66 minutes at 20 s a chain-ns.

`make xtalk-cold` runs the trim bench at ss_cold without mismatch and in samples 1 to 13. It took 49 minutes
on eight cores here on the present phase generator, and about two hours on the earlier one with other runs
beside it.

## Tools

The project needs the sign-off command `signoff` (installed on the machine, see `signoff help`), ngspice
with the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, Netgen and KLayout (which `signoff` drives for extraction,
LVS and DRC), Tcl 8.6 and GNU make. The layout picture needs the klayout Python module of `$PYTHON_EXE`.
`signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the open list in signoff/pending, which CI prints.

## Use

```
make extracted   # draws the array (make layout) and writes the netlist that both configurations simulate
make qpsk        # QPSK burst on transistors at typical, prints the sent and decoded symbols
make xtalk-cold  # crosstalk after trim at ss_cold over samples 1 to 13, outside CI
make test        # tests of the measurement, stimulus, trim and extraction scripts
make signoff     # the sign-off of signoff/tomquad.toml, as CI runs it
make layout-png  # redraws doc/tomquad_array_layout.png
```

Any bench runs at one corner with `signoff sim signoff/tomquad.toml BENCH --corner NAME` (tt, ss_hot,
ss_cold, ff_cold). The drawn array's own two-tone bench runs, after `make extracted`, with `signoff sim
signoff/tomquad_array.toml tones --corner NAME`. tests/cases/crossed.toml adds five crossed corners for the block benches
(doc/notes/crossed-corners.md), for example `signoff sim tests/cases/crossed.toml gm --corner ff_hot_low`, and
`signoff sim tests/cases/array_schematic.toml array --corner NAME` runs the array bench.

`make stim` regenerates the RF stimulus files in benches/stim/ from benches/stim/stimulus.tcl. The
generated files are committed.

## Benches

Each chain bench drives the chip from a 100 ohm differential source through a high-pass L-match (inductor
with the series loss of Q = 10), the clock from 50 ohm with 30 ps edges, and loads every output with a
2 pF cap_cmim. Outputs are sampled at the rising edges of STRB. Each sample's input span is read from the
run's own phase and readout signals, and a sample counts for a segment only when its whole span lies 0.5 ns
inside it (benches/lib/measure.tcl, doc/notes/segment-sampling.md). Segments are two frames long, with their
edges in the middle of a frame that is not kept. The qpsk burst's quiet and preamble segments are three
frames long, so each keeps a sample from each bank, from which the banks' offsets and gains are compared. Tones are run at carrier phases 0, 90, 180 and 270 degrees,
and every figure uses the differences of opposite phases, so offsets cancel and no rotation of the chain
hides a leak.

The block benches (gm, array, phasegen, monitor, sequencer, chain) are run while designing and are not
used by any row, so CI does not run them. The array bench instantiates one path side of the schematic for its
series path, so it runs on the schematic with its wire estimates, through tests/cases/array_schematic.toml.
The qpsk bench also prints each block's power from its supply pin, the window widths, the least margin of a
select before its window, the gaps from a bank's EV to its next window and from CLEAR to the next share,
and each output's distance from its final value at the strobe.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDGM, VDDBIAS, VDDCK, VDDSEQ, VDDMON, VDDBUF, VSS | supply | 1.2 V (1.08 to 1.32 V), one pin a block (Gm, bias, phase generator, sequencer, monitor, buffer), joined by the chip |
| RFP, RFN | in | RF input from the matching network |
| CKIN | in | 1.6 GHz clock, 50 % duty |
| RSTB | in | asynchronous reset, active low, retimed on chip |
| IBIAS | in | 100 uA bias current |
| DUTY4 to DUTY0 | in | duty code, 16 is nominal |
| OIP, OIN, OQP, OQN | out | I and Q samples, 200 MS/s |
| STRB | out | 200 MHz sample strobe, the next stage samples on its rising edge |
| MON_HI, MON_LO | out | CK duty above or below the dead zone |

Every bench starts its transient from the DC operating point (the trim search's monitor deck computes it
with the monitor's filter nodes preset by .ic). After power-up the samples are valid only once the bias,
VREF and the Gm's common-mode loop have settled; no start-up run has been made, so no settling time is given.

The outputs are valid around the rising edge of STRB, which a latch releases at the P270 edge, so it
comes every 5 ns exactly. The I bank is shared 1.82 to 2.01 ns before that edge and the Q bank 1.50 to
1.70 ns before it, and CLEAR starts 0.44 to 0.58 ns (I) and 0.75 to 0.89 ns (Q) after it, over the four
corners (qpsk, share_to_strobe and strobe_to_clear, .ci/run on 1768588). Those are
timing figures, not settling: how far each output still is from its final value at the strobe is printed
as settle_i_pct and settle_q_pct, and the results below give it.

## Known gaps

Besides the rows that are not built yet, these aims of the design are not met and are not rows of the
specification. The two banks of a path differ in gain by about 0.6 dB, and under a -15 dBm carrier at ss_hot
consecutive samples step by 5.0 % of the carrier's output against the 1 % aimed at
(doc/notes/bank-alternation.md, with two attempts). The select margin before a window is 97.4 ps at ss_hot
against 100 ps (doc/notes/sequencer-select-margin.md). The conversion gain spans 3.9 dB over the corners
against 3 dB. Q settles within 1.32 % of its final value at the strobe at ss_hot against 1 %. The phase
generator draws 5.80 mW at tt against its 3.5 mW budget, although the chain stays at 13.74 mW. The Gm's
r_out is 2.27 kohm at tt against 2.7 kohm, and the phase edges reach 40.4 ps at ss_hot (44.6 ps with twice
the wire estimate) against 20 to 40 ps (phasegen bench). Their notes are in doc/notes/.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| benches/ | ngspice decks, the trim command bench, stimulus generator, measurement library and post scripts |
| layout/ | the Magic script that draws the array, the finger merge of its extraction and the picture script |
| signoff/ | the sign-off configurations of the chain and of the drawn array, the locked limits and the open list |
| tests/ | tests of the measurement code, synthetic cases and the planted faults |
| doc/ | the array's design (array.md), the design review table and notes on design failures |
