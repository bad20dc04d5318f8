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
(VREF, about 0.1 V) while the Gm's drains stay at VDD/2. Units are chosen and their windows timed on their
bottom plates by NMOS switches to VSS, the banks are shared and reset at VREF, and PMOS source followers
read them out. doc/array.md describes the array and why it took this form. The array is drawn in Magic
and signed off extracted in its own configuration, while the chain's rows still run on its schematic.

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
            | CK, CKB       +-> tomquad_sequencer (selects, bank lines, EV, RST) --> STRB
            v                                              v
       tomquad_monitor --> MON_HI, MON_LO           tomquad_buffer --> OIP OIN OQP OQN
```

| Cell | File | Function | MOS |
|---|---|---|---|
| tomquad_gm | cells/tomquad_gm.sp | complementary current-reuse pair with rppd degeneration, split I and Q drains, CMFB, 20 kohm termination | 26 |
| tomquad_array | cells/tomquad_array.sp, layout/tomquad_array.tcl | coupling capacitors, four paths of two banks of four 0.75 pF units, bottom-plate selection, EV cross-connection | 200 |
| tomquad_phasegen | cells/tomquad_phasegen.sp | input inverter, slew-rate duty adjuster, CK/CKB splitter and tapered drivers, divide-by-two, phase drivers | 144 |
| tomquad_sequencer | cells/tomquad_sequencer.sp | four Johnson counters, select decode, non-overlapping bank lines, EV, RST and STRB | 396 |
| tomquad_monitor | cells/tomquad_monitor.sp | RC averages of CK and CKB and a window comparator | 19 |
| tomquad_buffer | cells/tomquad_buffer.sp | four PMOS source followers into 2 pF | 10 |
| tomquad_bias | cells/tomquad_bias.sp | VBN mirror reference, VCMA and the array's VREF follower | 6 |
| tomquad_top | cells/tomquad_top.sp | wiring only, included by the benches | 801 in all |

## Results

The chain's rows (signoff/tomquad.toml) still run on the schematic with estimated wire loads. Every figure
in this table comes from one `.ci/run` on a clean clone of commit 9d29b5b (2026-12-20). Since then the chain
has changed only where the VREF follower sits (now in the bias cell, which also changes the order of the
mismatch draws) and where the trim search starts; .ci/run has not been repeated on the schematic.
The worst corner of each row is given. The noise figure is an estimate from .noise and folded kT/C, because
ngspice has no periodic noise analysis.

| Row | Limit | Figure (worst) | Where | Status |
|---|---|---|---|---|
| qpsk_typical | 0 sign errors | 0 | qpsk, tt | met |
| qpsk_corners | 0 sign errors | 0 | qpsk, every corner | met |
| qpsk_length | at least 16 symbols | 16 | qpsk, every corner | met |
| power | at most 16 mW | 14.53 mW | qpsk, tt | met |
| reject_3g2 | at least 20 dB | 18.78 dB | tones, ss_hot (18.94 at ss_cold, 29.15 at tt and ff_cold) | open |
| reject_2g6 | at least 20 dB | 12.67 dB | tones, tt (21.75 to 23.49 elsewhere) | open |
| reject_2g6_mismatch | at least 20 dB | 12.64 dB | tones, tt, 5 samples | open |
| xtalk | at most -18 dB | -22.76 dB | trim, ss_cold | met |
| xtalk_mismatch | at most -18 dB | -30.90 dB | trim, tt, 5 samples | met |
| compression | within 1 dB | +0.245 dB | compress, ss_hot | met |
| noise_figure | at most 18 dB | 24.29 dB (estimate) | noise, tt | open |
| cmfb_stability | at least 45 degrees | 77.8 degrees | cmfb, ff_cold | met |
| iq_sense (own row) | 45 to 135 degrees | 90.73 degrees | sense, tt | met |
| model_gain | within 1 dB | not built | | open |
| cal_bench, cal_reset, flow rows | | not built | | open |

Reported rows: output offset 0 mV at every corner (qpsk; the corner runs have no mismatch, so P and N
match exactly), crosstalk before trim -19.31 dB at worst (tt; -21.08 dB at worst over the samples), and
after trim -22.76 dB at worst (ss_cold) against the -25 dB stretch goal, which is met at the other three
corners and in every sample (trim). The code is found at 1.2 V and 27 C and the chain then runs at the
corner's own supply and temperature, so ss_cold gains nothing from the trim (-22.78 dB before it). Every open
row stands in signoff/pending with its figure, and each has a note in doc/notes/. reject_3g2 was met by the
first cut (20.64 dB at ss_hot) and is missed after the array redesign, so it is a regression
(doc/notes/reject-3g2-slow.md).

### Conversion gain and I/Q balance

From the available source voltage to OIP - OIN (qpsk, same run; the first cut in brackets):

| Corner | Conversion gain | I/Q gain imbalance | Kept span to segment edge |
|---|---|---|---|
| tt | -2.08 dB (-7.4) | 0.74 dB | 2.34 ns |
| ss_hot | -7.00 dB | 0.96 dB | 2.07 ns |
| ss_cold | -4.65 dB (-13.8) | 0.66 dB | 2.05 ns |
| ff_cold | -2.24 dB (-3.6) | 0.24 dB | 1.59 ns |

The spread over the corners is 4.9 dB, against 10.2 dB in the first cut. With a -15 dBm carrier at ss_hot
the two banks' samples differ by up to 7.85 mV (compress, bank_difference_mv), which is not fixed yet.

### On the extracted array

The drawn array (see Layout) was simulated in the chain's benches by a `.ci/run` on a clean clone of commit
ff34bbf, with the array extracted and the other blocks as schematics. That run was stopped after the
trim bench, because it had already shown the crosstalk row missed at the slow corners, and the chain's
configuration went back to the schematic. Its figures:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| qpsk sign errors (16 symbols) | 0 | 0 | 0 | 0 | 0 |
| power | at most 16 mW | 15.23 mW | | | |
| conversion gain (qpsk) | | -2.43 dB | -8.71 dB | -7.04 dB | -2.05 dB |
| reject_3g2 | at least 20 dB | 33.39 dB | 11.56 dB | 11.98 dB | 30.99 dB |
| reject_2g6 | at least 20 dB | 12.25 dB (12.08 to 12.62 in 5 samples) | 7.92 dB | 11.93 dB | 24.65 dB |
| xtalk after trim | at most -18 dB | -33.51 dB (-25.53 to -34.97 in the first 2 samples) | -12.38 dB | -16.24 dB | -42.79 dB |
| xtalk at code 16 | reported | -19.60 dB | -18.56 dB | -35.91 dB | -40.08 dB |
| output offset | reported | 6.36 mV | 12.76 mV | 13.70 mV | 3.12 mV |

The arriving bank joins the array input after its first window has opened at the slow corners, later than
on the schematic, because the drawn select and bank lines are heavier (doc/notes/sequencer-drawn-lines.md).
That costs the rejection and, with the trim code found at 1.2 V and 27 C, the crosstalk at ss_hot and
ss_cold. The array's own configuration (signoff/tomquad_array.toml) simulates the extracted array in every
`.ci/run`. A `signoff run` of it on the same array and sequencer, before the commit, gave DRC and LVS clean,
reject_3g2_extracted at 33.32 dB at tt, 11.56 dB at ss_hot, 11.99 dB at ss_cold and 30.96 dB at ff_cold
(open), and the planted fault read 17.80 dB at tt and 7.24 dB at ss_hot, so it was caught at tt. signoff counts a fault only on a row that passes without it, so the fault stands in
signoff/pending until the row passes at every corner.

### Gain stage by stage

Per volt available from the source, at 2.4 GHz, on the schematic before the array was drawn. The match's gate
gain and G come from the gm bench, the gain to XIP - XIN and to OIP - OIN from the noise bench's chain
transient (`signoff sim signoff/tomquad.toml noise --corner tt` and `--corner ss_cold` on 9d29b5b). The
array's transimpedance is what is left: the gain to XIP - XIN over the gate gain and G, so it also holds the
Gm's loading by C_p and its own r_out.

| Stage | Plan | tt | ss_cold |
|---|---|---|---|
| match, gate volts per available volt | 3.16 | 3.12 | 3.15 |
| Gm, G into each output | 3.0 mS | 3.42 mS | 3.45 mS |
| array, XIP - XIN per mA of G (4 k_p / (2 pi fc C_u)) | 265 ohm (k_p 0.75) | 90 ohm | 62 ohm |
| follower | 0.90 | 0.875 | 0.864 |
| whole, available volt to OIP - OIN | +7.1 dB | -1.6 dB | -4.8 dB |

The array stage holds the whole shortfall: k_p is near 0.28 with C_p = 0.97 pF on each array input, against
0.75 with the 0.12 pF that the plan assumed. The transient gains here come from the largest difference of
strobed samples two frames apart, which reads 0.5 dB above the qpsk bench's mean at tt (-2.08 dB) and
0.1 dB below it at ss_cold (-4.65 dB).

## Layout

![Array layout](doc/tomquad_array_layout.png)

Only the array is drawn. layout/tomquad_array.tcl places the kit's Magic devices for the sixteen banks in a
4 x 4 Latin square, so that the four paths share one centroid, with a ring of dummy units, mirrored row
pairs that face each other across their line strips, and phase lines of equal length and load. The four
coupling capacitors and the hold switches stand in a column at the left, beside the line spines and the
port labels. doc/array.md gives the tile map and the extracted capacitance of each net.

signoff/tomquad_array.toml judges the drawn array: zero DRC errors in the kit's KLayout deck, an LVS match
of its 200 MOS and 68 MIM (the dummies dropped), and the 3.2 GHz row on the extracted array, with the
other blocks as schematics. The sign-off gives an area of 306,400 um2 (575 x 533 um) and 5652 fF of
wiring. `make extracted` joins the fingers that Magic extracts one by one
(doc/notes/extracted-array-fingers.md), and signoff/tomquad_array.toml simulates that netlist in place of the
schematic.

## Bench times and CI

| Bench | Kind | Simulated | What it prints | Wall minutes a run |
|---|---|---|---|---|
| qpsk | deck | 200 ns | sign errors, symbols, decoded symbols, power, offset, operating points, gains, I/Q imbalance, strobe timing, handover gaps | 25.5 at tt, 19.1 to 34.0 elsewhere (a) |
| tones | deck | 130 ns | 2.6 and 3.2 GHz rejection, gain, crosstalk at code 16 | 16.8 at tt, 12.8 to 22.7 elsewhere, 14.1 to 16.8 a sample (a) |
| trim | command | search, then 90 ns | code found at 1.2 V and 27 C, crosstalk at that code and at code 16, the drawn parameters of both decks | 23.0 to 24.5 at the corners, 18.1 to 20.8 a sample (a) |
| sense | deck | 50 ns | turn of I + jQ for a quarter-period advance of the carrier | 4.2 (b) |
| compress | deck | 70 ns | gain at -40 and -15 dBm, bank-to-bank difference | 4.1 at ss_hot (b) |
| noise | deck | .noise and 34 ns | each noise term, the gains used and the estimated noise figure | 5.0 (b) |
| cmfb | deck | .ac | CMFB phase margin over every unity crossing, loop gain at DC | under 0.1 |
| tones of signoff/tomquad_array.toml | deck | 90 ns | 3.2 GHz rejection, gain, crosstalk at code 16 | 14.3 at tt, 11.5 to 17.5 elsewhere (c) |

(a) From the `.ci/run` on ff34bbf, on this machine with the array extracted and eight runs sharing eight
cores, which was stopped after 55 minutes, during the trim bench's samples. (b) From the `.ci/run` on
9d29b5b on the faster machine of the earlier cuts, with the array's schematic; that whole run took 52.0
minutes there. (c) From a `signoff run` of signoff/tomquad_array.toml before commit 1609285, with two of its
runs and five others sharing the cores.

This machine is slower than the one that ran the earlier cuts: benches/chain.sp (40 ns at tt, the second cut
on the schematic) took 237 s alone here against 178 s there, where the first cut's chain deck had taken
17.8 s a chain-ns. Scaled, this machine runs that first-cut deck at about 23.6 s a chain-ns, so it is slower
than the slowest machine of this kind (20 s a chain-ns), and a run here overstates the time there by about
18 %. On the extracted array the same deck took 290 s with other runs sharing the machine.

`.ci/run` now starts both configurations at once, so that the array's eight tones runs fill the cores that
the chain's last long runs leave idle. With the chain on the schematic, the run on
9d29b5b scaled to this machine (52.0 x 237 / 178 = 69 minutes) and the array's eight tones runs of about
15 minutes each on the spare cores, the whole `.ci/run` should take about 80 minutes here, or about 68 on a
machine at 20 s a chain-ns. This is an estimate; the `.ci/run` on 2b03dcd had not finished when this was
written. Every chain bench sets its `minutes` with margin for
this machine and for twelve runs sharing eight cores.

## Tools

The project needs the sign-off command `signoff` (installed on the machine, see `signoff help`), ngspice
with the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, Netgen and KLayout (which `signoff` drives for extraction,
LVS and DRC), Tcl 8.6 and GNU make. The layout picture needs the klayout Python module of `$PYTHON_EXE`.
`signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the open list in signoff/pending, which CI prints.

## Use

```
make extracted   # draws the array (make layout) and writes the netlist that signoff/tomquad_array.toml uses
make qpsk        # QPSK burst on transistors at typical, prints the sent and decoded symbols
make test        # tests of the measurement, stimulus, trim and extraction scripts
make signoff     # the sign-off of signoff/tomquad.toml, as CI runs it
make layout-png  # redraws doc/tomquad_array_layout.png
```

Any bench runs at one corner with `signoff sim signoff/tomquad.toml BENCH --corner NAME` (tt, ss_hot,
ss_cold, ff_cold). The drawn array's own two-tone bench runs, after `make extracted`, with `signoff sim
signoff/tomquad_array.toml tones --corner NAME`. tests/cases/crossed.toml adds five crossed corners for the block benches
(doc/notes/crossed-corners.md), for example `signoff sim tests/cases/crossed.toml gm --corner ff_hot_low`.

`make stim` regenerates the RF stimulus files in benches/stim/ from benches/stim/stimulus.tcl. The
generated files are committed.

## Benches

Each chain bench drives the chip from a 100 ohm differential source through a high-pass L-match (inductor
with the series loss of Q = 10), the clock from 50 ohm with 30 ps edges, and loads every output with a
2 pF cap_cmim. Outputs are sampled at the rising edges of STRB. Each sample's input span is read from the
run's own phase and readout signals, and a sample counts for a segment only when its whole span lies 0.5 ns
inside it (benches/lib/measure.tcl, doc/notes/segment-sampling.md). Segments are two frames long, with their
edges in the middle of a frame that is not kept. Tones are run at carrier phases 0, 90, 180 and 270 degrees,
and every figure uses the differences of opposite phases, so offsets cancel and no rotation of the chain
hides a leak.

The block benches (gm, array, phasegen, monitor, sequencer, chain) are run while designing and are not
used by any row, so CI does not run them.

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

The outputs are valid around the rising edge of STRB. From the qpsk runs, the I outputs have had 1.44 to
1.49 ns to settle at that edge and hold for 0.85 to 0.92 ns after it, and the Q outputs have had 1.14 to
1.18 ns to settle, over the four corners.

## Known gaps

The chain's rows run on the array's schematic, not yet on the extracted array, because there the crosstalk
after trim misses its row at ss_hot and ss_cold (see Results and the chain_extracted item in signoff/pending).
Besides the open rows, these targets of the block plan are not met and are not rows of the specification:
the array input carried C_p = 0.96 to 0.98 pF against the 0.5 pF budget on the schematic (array bench),
and the drawn array adds about 0.11 pF of input wiring to that, which costs conversion gain and most of the
noise figure; the arriving bank joins the array input after its first window has opened at ss_hot, and the
strobe comes about 0.35 ns early on alternate frames there (doc/notes/sequencer-drawn-lines.md); the two banks
differ by up to 7.85 mV with a -15 dBm carrier at ss_hot (compress); the Gm's r_out C_u is near 1.1 ns against
2 ns and its load-to-tail imbalance reaches 3.7 % at ss_cold against 0.5 % (gm bench); the phase edges reach
44 ps at the slow corners against 20 to 40 ps (phasegen bench). Their notes are in doc/notes/.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| benches/ | ngspice decks, the trim command bench, stimulus generator, measurement library and post scripts |
| layout/ | the Magic script that draws the array, the finger merge of its extraction and the picture script |
| signoff/ | the sign-off configurations of the chain and of the drawn array, the locked limits and the open list |
| tests/ | tests of the measurement code, synthetic cases and the planted faults |
| doc/ | the array's design (array.md), the design review table and notes on design failures |
