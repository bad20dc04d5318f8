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
 100 ohm source -> L-match (bench) -> RFP/RFN
                                        |
 IBIAS -> tomquad_bias -> VCMA, VSHIFT, VBN
                                        v
                     tomquad_gm --IOP ION IQP IQN--> tomquad_array --XIP XIN XQP XQN--> tomquad_buffer --> OIP OIN OQP OQN
                                                       ^        ^
 CKIN -> tomquad_phasegen --P0 P90 P180 P270----------+        |
            |  (duty trim DUTY[4:0], /2)     +--> tomquad_sequencer (selects, EV, LIFT, RST) --> STRB
            +-- CK, CKB --> tomquad_monitor --> MON_HI, MON_LO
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

RESULTS_TABLE

## Tools

The project needs the sign-off command `signoff` (installed on the machine, see `signoff help`), ngspice
with the IHP SG13G2 PDK under `$PDK_ROOT`, Tcl 8.6 and GNU make. `signoff run` prints a verdict as its
last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open
list in signoff/pending, which CI prints.

## Use

```
make qpsk     # QPSK burst on transistors at typical, prints the decoded figures
make test     # tests of the measurement and stimulus scripts
make signoff  # the whole sign-off, as CI runs it (about CI_MINUTES minutes on 8 cores)
```

`make stim` regenerates the RF stimulus files in benches/stim/ from benches/stim/stimulus.tcl. The
generated files are committed.

## Benches

BENCH_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| benches/ | ngspice decks, the trim command bench, stimulus generator, measurement library and post scripts |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | tests of the measurement code, synthetic cases and the planted faults |
| doc/ | design review table and notes on design failures |
