# The sampler array

The array turns the Gm's four output currents into held I and Q samples. Each of the four paths (P0, P90,
P180, P270) integrates one 625 ps window of its Gm output on a unit capacitor once per 1.25 ns period, four
successive units of a path are summed by charge sharing, and opposite paths are cross-connected onto the
share nodes XIP, XIN, XQP and XQN, which the followers read. This page describes the third cut, which is
what cells/tomquad_array.sp and layout/tomquad_array.tcl hold.

## How it got here

The first cut put every switch on the signal at mid-rail, where a transmission gate at 1.08 V and -40 C
has neither half on (13.4 kohm in series at ss_cold), and the conversion gain came out at -7.4 dB at tt.
The second cut moved the array behind 4 pF coupling capacitors to its own reference VREF (about 0.1 V),
where an NMOS with its gate at VDD is strong, and timed the windows on the units' bottom plates. It worked
at every corner, but each array input carried both paths' banks through four large BANK switches, about
0.97 pF on the schematic against C_u = 0.75 pF. That capacitance carries one path's last voltage, of
opposite sign for the wanted tone, into the opposite path's window, so the gain fell to -4.3 dB at tt,
and the banks joined and left the input inside the other path's window, which cost the 2.6 GHz rejection
(11.8 to 19.5 dB). doc/design_review.rst keeps the cases (R1, T1, T2).

The third cut keeps the coupling capacitors and VREF, and gives each path side its own window switch W
right at its coupling capacitor and its own path node. Nothing else touches the array input, so every
handover happens at a phase edge and the input carries only the Gm drain behind C_c, the two W switches
and a short stub.

## Levels

| Node | Level | Switches on it |
|---|---|---|
| Gm drains IOP ION IQP IQN | VCMA = VDD/2, held by the Gm's CMFB | none (the lower plate of C_c) |
| array inputs AIP AIN AQP AQN, path nodes, unit upper plates, share nodes | VREF, plus the signal | NMOS with the gate at VDD, at least 0.86 V of drive at ss_cold |
| unit lower plates | VSS | none |
| follower outputs OIP OIN OQP OQN | about 0.57 V | none |

C_c carries no DC. The array input's level is refreshed every window, because the selected unit was
cleared to VREF and is larger than everything else on the node.

## Structure of one path side

```
 IOP --||-- AIP --+-- W (gate P0) -- path node --+-- SEL_k (gate SEL0_k) -- unit k upper plate ==|| VSS
      C_c 4 pF    |                              |                          unit k upper plate -- EV -- XIP
                  |                              +-- (units 0 to 7 alike; 0 to 3 read by EVIA, 4 to 7 by EVIB)
                  +-- W (gate P180) -- path node of P180.P, its units read onto XIN
 XIP -- CLEAR (gate CLEARI) -- VREF
```

| Device | Count | Gate | Role | Size |
|---|---|---|---|---|
| C_c | 4 | | keeps the Gm at VCMA and the array at VREF | 4 pF cap_cmim |
| W | 8 | the path's phase line | times the window | 20 um |
| SEL | 64 | SELx_k | puts unit k on the path node in state k | 20 um |
| unit | 64 | | integrates, lower plate (Metal5) on VSS | 0.75 pF cap_cmim |
| EV | 64 | EVIA, EVIB, EVQA, EVQB | shares a bank onto its share node, and clears it | 12 um |
| CLEAR | 4 | CLEARI, CLEARQ | clears the shared bank and holds the share node at VREF between readouts | 90 um |
| hold | 16 | RSTQ | ties the inputs, path nodes and share nodes to VREF while the chip is in reset | 2 um |

Units 0 to 3 of a side form bank A and units 4 to 7 bank B. Bank A of P0.P and bank A of P180.N are shared
onto XIP, P0.N and P180.P onto XIN, and likewise P90 and P270 onto XQP and XQN, which forms the four-tap sum
and the I/Q cross-connection in one step. Every unit is its own instance, so each draws its own mismatch.
The cell has 156 MOS and 68 MIM.

## Operation

Each path's four-bit Johnson counter (0000 1000 1100 1110 1111 0111 0011 0001) steps on the falling edge of
its own phase, so its selects change while its own W is open, inside the opposite path's window. A select
is high in its own state alone, decoded from two adjacent bits by a NAND and a driver. The selects of units
0 and 4 also wait for the decode of the select before them, so the two banks never meet on a path node.
Inside a bank the next select can rise before the last one falls, because QB of a TSPC flop moves one
inverter before Q; that moves charge only between units of the same sum, but it makes the banks alternate
(doc/notes/bank-alternation.md). A unit integrates in its
state, floats on its upper plate until its bank is shared, is cleared to VREF with its partners through EV
and CLEAR, and then floats at VREF until it is selected again.

EV and CLEAR of a pair come from the lagging counter (P180's for I, P270's for Q), so both paths have
finished the bank's fourth window before it is shared.

| Lagging counter state | EV of bank A | EV of bank B | CLEAR |
|---|---|---|---|
| 0, 1 | off | on (share, read) | off |
| 2 | off | on | on (clear bank B) |
| 3 | off | off | on (hold), off once the leading counter steps |
| 4, 5 | on (share, read) | off | off |
| 6 | on | off | on (clear bank A) |
| 7 | off | off | on (hold), off once the leading counter steps |

CLEAR is on where both counters of the pair are in states 2, 3, 6 or 7, so it opens half a period before
the next EV closes instead of racing it, and the followers never read a floating share node. EV waits
for the decode of the lagging path's last select of the bank, because N3 of a TSPC flop rises one
inverter before Q3 falls. The strobe is released by a latch at the P270 edge in P270's states 1 and 5, so
it rises about 1.6 ns into each share and comes every 5 ns exactly.

After a reset every counter is cleared. The phase generator restarts with P180 rising before P270, so
P0's counter steps first, and the lagging counters are held while their leading counter is in state 0,
each by an unloaded copy of that decode (doc/notes/sequencer-start-order.md).

## Gain

The array input holds the Gm drain behind C_c, the two W switches and the stub, which together carry one
path's last voltage into the opposite path's window (C_A). The carried-charge factor is C_u / (C_u + 2 C_A),
and XIP - XIN = k_p 4 G A / (2 pi fc C_u) for a peak gate voltage A. The path node carries a fraction
r = C_pn / (C_pn + C_u) of each unit into the next unit of the same path, so the 800 MS/s stream goes
through (1 - r) / (1 - r z^-1) before the four-tap sum. That keeps the nulls of the sum and its DC gain as
long as P0 and P180 match, and the layout gives every path node the same length. The gap between one phase
falling and its opposite rising only parks the Gm current on C_A until the next W closes.

Charge injection is no longer bottom-plate: W and SEL each put charge on a unit, mostly common mode, and
their mismatch shows as offset.

## Buffer

The four followers are PMOS source followers with their bulk tied to their source, each with a PMOS
current source from VDD and loaded by the next stage's 2 pF. With the share node at 0.1 V plus or minus
0.12 V the output sits near 0.57 V, and the current source keeps more than 0.15 V at 1.08 V and 105 C with
the output 0.12 V above its level. doc/notes/follower-noise.md gives the sizes and their noise.

## As built

The array bench (`signoff sim tests/cases/array_schematic.toml array --corner X`, schematic with wire
estimates set to the extracted wiring, the Gm and its CMFB on the drains at the level that the chain shows)
gives:

| Corner | VREF (V) | W + SEL at VREF - 0.15, VREF, VREF + 0.15 V (ohm) | C_A (pF) | of it behind C_c (pF) | C_pn (pF) | Reset residue, differential and common mode (%) |
|---|---|---|---|---|---|---|
| tt | 0.111 | 59, 74, 103 | 0.223 | 0.177 | 0.225 | 0.002, 0.62 |
| ss_hot | 0.112 | 83, 113, 183 | 0.217 | 0.169 | 0.228 | 0.17, 0.69 |
| ss_cold | 0.102 | 64, 94, 176 | 0.221 | 0.174 | 0.227 | 0.05, 0.80 |
| ff_cold | 0.110 | 48, 56, 71 | 0.232 | 0.187 | 0.223 | 0.00, 0.68 |

C_A is about 0.22 pF at every corner against 0.35 pF aimed at, so the carried-charge factor is about 0.63,
and the path node carries r of about 0.23. The common-mode residue that is left follows VREF, which the
clears pull by a few millivolts. The drawn input stub extracts at 20.3 fF against its 20 fF estimate, so
C_A on the extracted array is the same within about 1 fF (inferred from the extraction, not measured by
the bench, whose series-path part needs the schematic).

The sequencer bench (`signoff sim signoff/tomquad.toml sequencer --corner X`, extracted array) gives, for
the leading and lagging paths at worst:

| Corner | Select margin (ps) | Overlap inside a bank (ps) | Bank-boundary gap (ps) | EV after the last select (ps) | CLEAR off to next EV (ps) | EV off to the bank's next window (ps) | Strobe after EV, before CLEAR (ps) |
|---|---|---|---|---|---|---|---|
| tt | 285 | 188 | 38 | 158 | 673 | 863 | 1614, 500 |
| ss_hot | 97 | 292 | 60 | 247 | 699 | 655 | 1475, 597 |
| ss_cold | 109 | 287 | 57 | 242 | 696 | 662 | 1477, 600 |
| ff_cold | 391 | 121 | 26 | 111 | 663 | 986 | 1692, 437 |

The select margin misses its 100 ps aim by 3 ps at ss_hot, always at units 0 and 4 of the lagging paths
(doc/notes/sequencer-select-margin.md). Inside a bank two adjacent selects overlap for up to 290 ps at the slow
corners, which makes the two banks alternate (doc/notes/bank-alternation.md).


## Layout

The array is drawn by one Magic script, layout/tomquad_array.tcl (`make layout`). The switches and
capacitors come from the kit's Magic device generators, and the script places and wires them with plain
loops. Only NMOS and cap_cmim are drawn, on the substrate tied to VSS. The device sizes are variables at
the top of the script.

The 64 units form sixteen tiles of four, each tile one side and bank of one path, in a 4 x 4 Latin
square. Every path sits once in each row, each column and each 2 x 2 quadrant, and the two tiles of a side
sit on a diagonal, so the centroid of every path and of every side falls on the array's centre. A ring of
dummy units with both plates on VSS surrounds the tiles. The lower plates (Metal5) of all units and
dummies are one piece on VSS. Each unit's upper plate comes down from TopMetal1 through a via stack to
its select and EV switch, which sit beside the unit.

| Row | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| 3 | P270.P.B | P180.P.B | P90.P.B | P0.P.B |
| 2 | P90.N.B | P0.N.B | P270.N.B | P180.N.B |
| 1 | P180.N.A | P270.N.A | P0.N.A | P90.N.A |
| 0 | P0.P.A | P90.P.A | P180.P.A | P270.P.A |

Rows 0 and 2 are mirrored, so rows 0 and 1, and rows 2 and 3, face each other across a strip of Metal2
lines and no line passes under a unit. Each row has its own VSS line with the substrate tie and the four
path nodes of its side. The middle of the strip holds what both rows need, since they hold the same bank:
the sixteen select lines, the two EV lines and the four share nodes between VSS shields. The switches of
the upper row of each strip are shifted along their units to keep the stubs of the two rows apart
(doc/notes/array-shared-select-stubs.md). A path node or share node takes each place in its group once
over its two rows or strips, and its lines run only as far as its last tile, which comes to the same
length for every one of them.

Left of the array, Metal3 spines join each net's lines and carry the port labels: VSS, VREF and RSTQ,
then the share nodes, the path nodes and the phase lines, each between VSS verticals. The spines of a
group all span the longest of it. Beyond the spines stand the four coupling capacitors in a column, each
with its two window switches and three hold switches right beside it. The array input is a TopMetal1 tab
from the upper plate to an island and a short Metal4 bar along the switches' lower straps, and the lower
plate (the Gm drain) carries the port label. The window switches of AIN and AQN stand in the opposite
order to those of AIP and AQP, so every phase line and every path node takes each place in its block
once, and each phase line has the same length and two window gates. The CLEAR switches and the share
nodes' hold switches form one block between the second and third capacitor. The block lines are Metal4,
so they cross the strips' Metal2 lines that reach the same spines.

Magic extracts each finger as a transistor, so `make extracted` joins the fingers of each switch into one
device before signoff/tomquad_array.toml simulates it (doc/notes/extracted-array-fingers.md).

The extracted wiring (`make extracted`, capacitance only, to ground and to other nets, summed on each net)
against the wire estimates of cells/tomquad_array.sp:

| Net | Extracted | Estimate |
|---|---|---|
| array inputs AIP, AIN, AQP, AQN | 20.3 fF | 20 fF |
| path nodes | 115.9 to 120.3 fF | 40 fF |
| unit upper plates | 13.5 to 14.0 fF | 3 fF |
| share nodes XIP to XQN | 161.8 to 165.3 fF | 100 fF |
| phase lines P0 to P270 | 17.2 fF | 30 fF |
| select lines | 29.1 to 46.9 fF | 50 fF |
| EV lines | 98.9 to 114.0 fF | 80 fF |
| CLEAR lines | 10.7 to 11.1 fF | 30 fF |
| all nets | 3419 fF | |

The array is 555.7 um by 355.8 um. Standing beside its coupling capacitor, each array input carries a
sixth of the wire that it had in the second cut (125 fF). The path nodes carry the most, because each
side's two tiles lie in different strips and columns, and its node runs from the window switch to both.
