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
Every figure in this table comes from one `.ci/run` on a clean clone of commit 0489928 (2026-12-20). The
worst corner of each row is given. The noise figure is an estimate from .noise and folded kT/C, because
ngspice has no periodic noise analysis.

| Row | Limit | Figure (worst) | Where | Status |
|---|---|---|---|---|
| qpsk_typical | 0 sign errors | 0 | qpsk, tt | met |
| qpsk_corners | 0 sign errors | 0 | qpsk, every corner | met |
| qpsk_length | at least 16 symbols | 16 | qpsk, every corner | met |
| power | at most 16 mW | 15.45 mW | qpsk, tt | met |
| reject_3g2 | at least 20 dB | 23.70 dB | tones, ss_hot (24.42 at ss_cold, 32.18 at tt, 33.52 at ff_cold) | met |
| reject_2g6 | at least 20 dB | 11.77 dB | tones, ff_cold (15.47 at tt, 17.35 at ss_cold, 19.48 at ss_hot) | open |
| reject_2g6_mismatch | at least 20 dB | 14.95 dB | tones, tt, 5 samples (up to 15.69) | open |
| xtalk | at most -18 dB | -17.99 dB | trim, ss_cold (-20.05 at ss_hot, -38.27 at tt, -41.82 at ff_cold) | open |
| xtalk_mismatch | at most -18 dB | -23.76 dB | trim, tt, 5 samples | met |
| compression | within 1 dB | +0.347 dB | compress, ss_hot | met |
| noise_figure | at most 18 dB | 26.71 dB (estimate) | noise, tt | open |
| cmfb_stability | at least 45 degrees | 77.8 degrees | cmfb, ff_cold | met |
| iq_sense (own row) | 45 to 135 degrees | 92.66 degrees | sense, tt | met |
| reject_3g2_extracted (signoff/tomquad_array.toml) | at least 20 dB | 23.70 dB | tones of that configuration, ss_hot (24.68 at ss_cold, 32.08 at tt, 33.58 at ff_cold) | met |
| model_gain | within 1 dB | not built | | open |
| cal_bench, cal_reset, flow rows | | not built | | open |

Reported rows: output offset 1.34 to 1.90 mV over the corners (qpsk; the extracted array is not exactly
symmetric, while the corner runs have no mismatch), crosstalk before trim -20.45 dB at worst (tt; -20.74 dB at
worst over the samples), and after trim -17.99 dB at worst (ss_cold) against the -25 dB stretch goal, which
is met at tt, ff_cold and in four of the five samples. The code is found at 1.2 V and 27 C and the chain then
runs at the corner's own supply and temperature; at ss_cold code 20 reads -17.99 dB where code 16 reads
-30.29 dB (doc/notes/xtalk-trim-cold.md). The drift comes from the drawn select lines: with select
drivers twice as wide a trim run gave -25.50 dB at ss_cold and -31.75 dB at ss_hot, but that change lost
2.6 GHz rejection at the slow corners (11.12 dB at ss_cold), has not been through a whole .ci/run and is
not committed. Every open row stands in signoff/pending with its figure, and each
has a note in doc/notes/. signoff/tomquad_array.toml ends in SIGNOFF PASS: DRC and LVS clean, the row met at
every corner, and its planted fault caught (12.02 dB at ss_hot, three corners of four under the row).

The bank lines are released by the phase edges (doc/notes/reject-3g2-slow.md), which brought the 3.2 GHz
row back at the slow corners and let the chain run on the extracted array. On the schematic array the
same sequencer gave reject_3g2 at 29.80 dB at ss_hot and 27.79 dB at ss_cold, and reject_2g6 at 12.62 dB
at tt and 10.88 dB at ff_cold (tones, --samples 0, signoff sim before the commit). The 2.6 GHz leak that
is left comes from the handover itself, which takes point samples of the array input inside the other
path's windows (doc/notes/reject-2g6-tt.md).

### Conversion gain and I/Q balance

From the available source voltage to OIP - OIN (qpsk, same run; the schematic array of commit 9d29b5b in
brackets):

| Corner | Conversion gain | I/Q gain imbalance | Kept span to segment edge |
|---|---|---|---|
| tt | -4.34 dB (-2.08) | 0.09 dB | 1.78 ns |
| ss_hot | -7.08 dB (-7.00) | -0.11 dB | 1.44 ns |
| ss_cold | -5.83 dB (-4.65) | -0.16 dB | 1.42 ns |
| ff_cold | -3.10 dB (-2.24) | 0.02 dB | 1.59 ns |

The spread over the corners is 4.0 dB, against 10.2 dB in the first cut. With a -15 dBm carrier at ss_hot
the two banks' samples differ by up to 5.18 mV (compress, bank_difference_mv), which is not fixed yet.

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
0.1 dB below it at ss_cold (-4.65 dB). On the extracted array the noise bench's transient at tt gives -3.5 dB to
XIP - XIN and -4.1 dB to OIP - OIN per available volt (.ci/run on 0489928), 2.5 dB under the schematic,
because the drawn input wiring adds to C_p.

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
| qpsk | deck | 200 ns | sign errors, symbols, decoded symbols, power, offset, operating points, gains, I/Q imbalance, strobe timing, handover gaps | 41.9 at tt, 39.7 to 53.3 elsewhere |
| tones | deck | 130 ns | 2.6 and 3.2 GHz rejection, gain, crosstalk at code 16 | 27.5 at tt, 26.1 to 36.5 elsewhere, 22.1 to 30.0 a sample |
| trim | command | search, then 90 ns | code found at 1.2 V and 27 C, crosstalk at that code and at code 16, the drawn parameters of both decks | 23.5 to 32.4 at the corners, 17.9 to 23.8 a sample |
| sense | deck | 50 ns | turn of I + jQ for a quarter-period advance of the carrier | 5.6 |
| compress | deck | 70 ns | gain at -40 and -15 dBm, bank-to-bank difference | 6.7 at ss_hot |
| noise | deck | .noise and 34 ns | each noise term, the gains used and the estimated noise figure | 6.7 |
| cmfb | deck | .ac | CMFB phase margin over every unity crossing, loop gain at DC | under 0.1 |
| tones of signoff/tomquad_array.toml | deck | 90 ns | 3.2 GHz rejection, gain, crosstalk at code 16 | 20.7 at tt, 19.2 to 25.3 elsewhere |

Every time here comes from the `.ci/run` on a clean clone of 0489928 on this machine, with the array
extracted. That run took 97.0 minutes in all. It shared the eight cores with two to four other simulations
for its first 80 minutes, besides its own twelve to sixteen, so its times overstate those of a run alone.
The chain's configuration took 91.3 minutes for its rows and 5.3 for its fault (swap_p90_p270, the sense
bench at tt), and the array's configuration 25.5 minutes for its rows and 26.4 for its fault
(long_phase_line, four tones runs after `make extracted`), at the same time as the chain's.

benches/chain.sp (40 ns at tt, the chain with the array's schematic) took 250 s here with four other runs
sharing the machine, against 237 s alone last time here and 178 s on the machine of the earlier cuts, where
the first cut's chain deck took 17.8 s a chain-ns. Scaled, this machine runs that first-cut deck at about
23.7 s a chain-ns, slower than the slowest machine of this kind (20 s a chain-ns), so the 97.0 minutes here
correspond to about 97.0 x 20 / 23.7 = 82 minutes there, within the 90 minutes. Every chain bench sets its
`minutes` with margin for this machine and for twelve runs sharing eight cores.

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
| CKIN | in | 1.6 GHz clock |
| RSTB | in | asynchronous reset, active low, retimed on chip |
| IBIAS | in | 100 uA bias current |
| DUTY4 to DUTY0 | in | duty code, 16 is nominal |
| OIP, OIN, OQP, OQN | out | I and Q samples, 200 MS/s |
| STRB | out | 200 MHz sample strobe, the next stage samples on its rising edge |
| MON_HI, MON_LO | out | CK duty above or below the dead zone |

The outputs are valid around the rising edge of STRB, which a latch releases at the P270 edge, so it
comes every 5 ns exactly. The I bank is shared 1.81 to 2.01 ns before that edge and the Q bank 1.51 to
1.70 ns before it, and CLEAR starts 0.44 to 0.59 ns (I) and 0.75 to 0.89 ns (Q) after it, over the four
corners (qpsk, share_to_strobe and strobe_to_clear, sign-off run on c8f7212). Those are
timing figures, not settling: how far each output still is from its final value at the strobe is printed
as settle_i_pct and settle_q_pct, and the results below give it.

## Known gaps

Besides the open rows, these targets of the block plan are not met and are not rows of the specification:
the array input carried C_p = 0.96 to 0.98 pF against the 0.5 pF budget on the schematic (array bench),
and the drawn array adds about 0.11 pF of input wiring to that, which costs conversion gain and most of the
noise figure; the two banks differ by up to 5.18 mV with a -15 dBm carrier at ss_hot (compress, .ci/run on
0489928); the degenerated Gm's r_out is 2.27 kohm at tt against 2.7 kohm, its C_p reaches 204 fF at ff_cold against
0.13 pF, and its imbalance between the PMOS and NMOS halves reaches -2.0 % at ss_cold against 0.5 % (gm
bench, doc/notes/gm-inverter-halves.md); the phase edges reach 44 ps at the slow corners against 20 to 40 ps
(phasegen bench). Their notes are in doc/notes/.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| benches/ | ngspice decks, the trim command bench, stimulus generator, measurement library and post scripts |
| layout/ | the Magic script that draws the array, the finger merge of its extraction and the picture script |
| signoff/ | the sign-off configurations of the chain and of the drawn array, the locked limits and the open list |
| tests/ | tests of the measurement code, synthetic cases and the planted faults |
| doc/ | the array's design (array.md), the design review table and notes on design failures |
