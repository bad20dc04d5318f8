# The sampler array after the first cut

The first transistor cut put every switch of the array on the signal at mid-rail: a window transmission
gate from the Gm drain to a path node, and a select transmission gate from the path node to each unit's top
plate. At 1.08 V and -40 C neither half of a gate at 0.6 V is well on, and the two in series measured
13.4 kohm at ss_cold and 0.8 kohm at tt against the 100 ohm that the gain budget assumed. The drain and path
node reactance at 2.4 GHz is 200 to 300 ohm, so most of the Gm current stayed on that capacitance, and the
conversion gain came out at -7.4 dB at tt (-13.8 dB at ss_cold). The unit reset had the same trouble and
left 72 % of the old sample at ss_cold.

This page is the plan for the second cut of the array and of the levels around it. Everything not named
here stays as in the first cut (the frequency plan, the four-path window and FIR, the Gm topology, the
phase generator and monitor). A first version of this plan put the array at the Gm's drain level
(0.39 V at 1.08 V) with NMOS switches; its review found those switches at 131 ohm at rest and 630 ohm at
+0.1 V at ss_cold, which is why the array now sits on its own, lower level behind coupling capacitors. A second review of
that version found the C_p budget and the break-before-make missing and the readout transmission gate weak,
which set the present sizes, the non-overlapping bank lines and the PMOS followers.

## Levels

A coupling capacitor C_c (cap_cmim, 4 pF) sits between each Gm drain and the array input that it feeds, so
the Gm keeps its own output level (VCMA, set by its CMFB) and the array runs at a low reference VREF, where an
NMOS with its gate at VDD has ample drive. The array is read out at that level too: the buffer's source
followers are PMOS, whose gates sit happily near VSS, so no bottom-plate lift is needed.

| Node | Level | Switches on it |
|---|---|---|
| Gm drains IOP ION IQP IQN | VCMA, as the Gm needs | none (C_c only) |
| array inputs AIP AIN AQP AQN, bank top plates, SHARE (XIP XIN XQP XQN) | VREF = 0.1 V, swing up to plus and minus 0.12 V at -15 dBm | NMOS, gate at VDD: VGS at least 0.86 V at ss_cold |
| unit bottom plates | VSS | NMOS, VGS = VDD |
| buffer outputs OIP OIN OQP OQN | VREF + VSG, about 0.57 V | none |

C_c carries no DC. The array input's level is refreshed every window, because the selected unit was reset
to VREF and is larger than the node's other capacitance. The Gm's drain level is held by its CMFB and r_out.
C_c sees plus q in a P0 window and minus q in the next P180 window for the wanted tone, so its voltage
wobbles by q / C_c, 19 mV at -15 dBm, and adds that to the drain swing. The drain's own capacitance still
carries between windows through C_c, which is nearly a short at 2.4 GHz, so it counts in C_p below.

## Structure of one side of one path

Each of the eight sides (four paths, P and N) has two banks of four 0.75 pF cap_cmim units, as before. The
top plates of a bank's four units are one node (TA or TB). The unit is chosen on its bottom plate, and the
window is timed on the bottom plates too, by one switch to VSS a bank. In the layout the switched plate of
each unit is the MIM's upper plate (TopMetal1), because it floats for most of a frame and its parasitic to the
substrate is the smaller one; the shared plate is the MIM's lower plate (Metal5).

```
 IOP --||-- AIP --+-- BANK_A (NMOS) -- TA ==[units 0..3, shared plates]   TA -- EV (NMOS) -- SHARE (XIP)
      C_c         |                      switched plates b0..b3:           TA -- RST (NMOS) -- VREF
                  |                        bk -- SEL_k (NMOS) -- BPA -- PHASE_A (NMOS, gate Px) -- VSS
                  |                        bk -- PARK (NMOS) -- VSS
                  +-- BANK_B (NMOS) -- TB ==[units 4..7], likewise with BPB, PHASE_B
```

| Switch | Count | At | Gate | Role | First size |
|---|---|---|---|---|---|
| PHASE_A, PHASE_B | 1 a bank, 16 | VSS | the path's phase | times the window | 20 um, about 40 ohm at ss_cold |
| SEL_k | 1 a unit, 64 | VSS | select line k | joins unit k's switched plate to its bank's BP for its window | 20 um |
| BANK_A, BANK_B | 2 a side, 16 | VREF | bank line | joins the integrating bank's shared plates to the array input | 30 um, about 40 ohm at rest and 60 ohm at +0.12 V, ss_cold |
| PARK | 1 a unit, 64 | VSS | PARK line of the bank | holds the switched plates of a bank that is not integrating at VSS | 8 um |
| EV | 1 a bank and side, 16 | VREF | EV | joins the bank's shared plates to SHARE | 20 um |
| RST | 1 a bank and side, 16 | VREF | RST | returns the bank (and SHARE, through EV) to VREF with the switched plates at VSS | 40 um |

The series path while a unit integrates is BANK, the unit, SEL and PHASE: about 120 ohm at ss_cold at rest
and 140 ohm at +0.12 V, by the single-device figures of the review (770 ohm um for an NMOS at VSS, 965 ohm um
at 0.08 V and about 1700 ohm um at 0.22 V, ss, 1.08 V, -40 C). With C_u in series with C_p that is
omega R C near 0.5 rad at 2.4 GHz, about -1 dB, which the gain budget now carries. The array's block bench
measures the path at VREF and VREF plus and minus 0.15 V at every corner, and the widths are set from it.

## Capacitance carried between windows

The array input node, the two banks that hang on it through their BANK switches, the floating plates and
the Gm drain behind C_c all carry the last window's voltage into the next window (the plan's
k_p = C_u / (C_u + 2 C_p)). The second review counted about 0.5 pF on one array input: the drain 0.135 pF,
the two BANK switches that are on 86 fF and the two that are off 26 fF, the three floating units of the
active bank 55 fF, the opposite path's whole bank 80 fF, the two top nodes about 100 fF and wiring 15 fF.
The budget is therefore C_p = 0.5 pF and k_p = 0.43. Each bank has its own BP and PHASE switch, so the idle
bank's SEL junctions stay off BP, and every switch on the node is sized no wider than its resistance needs.
The array bench measures C_p by charge sharing with the real Gm netlist on the drain.

When a bank leaves the input, its floating part leaves with a point sample of the node, and each floating
unit's plate parasitic takes part of the node's last step. The arriving bank brings its top node at VREF at
the start of the other path's last window. The review put these three terms at about -20 dB of 2.6 GHz leak
before mismatch, so reject_2g6 is checked at every corner and over mismatch, and the parasitics named above
are kept small.

## Operation of one bank

Each path's Johnson counter steps on the falling edge of its own phase, so a bank's eight states cover two
frames (10 ns). States 0 to 3 integrate, states 4 to 7 read out and reset, and the other bank does the
opposite.

| State | BANK | SEL_k | PARK | EV | RST |
|---|---|---|---|---|---|
| 0 to 3 (integrate) | on | unit k on in state k | off | off | off |
| 4, 5 (share and read) | off | off | on | on | off |
| 6 (reset) | off | off | on | on | on |
| 7 (idle) | off | off | on | off | off |

P0 integrates in the first half of each period and P180 in the second, so P0's counter steps half a period
before P180's. EV joins a P0 bank with a P180 bank, so EV and RST of the I banks are decoded from the
lagging counter of the pair (P180's), and those of the Q banks from P270's. Both banks of the pair have then
finished their fourth window, and P0's BANK_A returns 0.625 ns after RST ends. The reset release is retimed
so that the leading counter (P0, P90) always steps first after reset, whatever the release time.

Every handover is break-before-make. Each bank's PARK line is the other bank's BANK line, so a bank must be
off the input before its plates are parked. The leaving bank's line falls two gates after its own phase's
falling edge, from a latch that held the counter's next state through the opposite window, while the
arriving bank's line waits for the counter flop as well, so the flop's delay is the gap. EV and RST start at
least 65 ps after the pair's BANK switches open. The qpsk and sequencer benches print these gaps.

In state k the selected unit's switched plate is on its bank's BP, and the PHASE switch grounds BP during the
window, so only that unit takes the current. The other three units of the bank have floating switched plates
and keep their charge as the top node moves, each with its own plate parasitic (about 19 fF with its SEL and
PARK junctions, 2.5 % of C_u). When the next unit is selected and its PHASE switch closes, the node returns to
VREF apart from what C_p carried over.

For readout the bank's top plates leave the input with their switched plates parked at VSS, and EV joins
the bank with its cross-connected partner onto SHARE (P0.P with P180.N onto XIP, P0.N with P180.P onto XIN,
and likewise P90 and P270 onto XQP and XQN), at VREF plus the signal, where the NMOS EV switch is strong. The
PMOS follower reads SHARE directly. In state 6 RST, with EV still on, returns the bank and SHARE to VREF
through a 40 um NMOS at VREF (about 25 ohm at ss_cold, with the four 8 um PARK switches in series on the
differential part, about 25 ohm more), against about 3.2 pF, a time constant near 0.16 ns, so one 1.25 ns
state leaves about 0.04 % of the old sample. The array bench prints the residue at every corner,
differential and common mode apart.

## Sequencer interface

The select lines drive NMOS only, so their PMOS complements go. The bank lines follow each counter's
last bit (BANK_A the complement of Q3, BANK_B Q3), but the leaving edge is taken from the own phase through
a latch that holds the next value of Q3 (cells/tomquad_sequencer.sp), so it does not wait for the flop. EV and
RST keep the first cut's decode but take it from P180's and P270's counters, gated by the pair's bank lines. The
sequencer keeps EVIA, EVIB, EVQA and EVQB as nets, since the benches read the readout timing from them.

| Signal | Lines | Load a line |
|---|---|---|
| SELx_k | 32 | two 20 um NMOS, about 60 fF |
| BANKx_A, BANKx_B (also the other bank's PARK) | 8 | two 30 um NMOS and eight 8 um NMOS, about 0.2 pF |
| EV (I A, I B, Q A, Q B) | 4 | four 20 um NMOS, about 0.1 pF |
| RST | 4 | four 40 um NMOS, about 0.2 pF |

## Buffer

The four followers become PMOS source followers with their bulk tied to their source, each with a PMOS
current source from VDD and loaded by the next stage's 2 pF. With SHARE at 0.1 V plus or minus 0.12 V the
output sits near 0.57 V, and the current source keeps more than 0.15 V at 1.08 V and 105 C with the
output 0.12 V above its level. doc/notes/follower-noise.md gives the sizes and their noise.

## References

VREF is a new reference, about 0.1 V, stiff against the resets (each returns about 3.2 pF to it every
2.5 ns, one of four banks). VSHIFT is no longer used. VCMA stays the Gm's common-mode target.

## Budgets that move

| Item | First cut | Second cut estimate |
|---|---|---|
| Series switch resistance while integrating, ss_cold | 13.4 kohm | about 120 ohm at rest, 140 ohm at +0.12 V |
| C_p on the array input | about 0.12 pF assumed, more in fact | about 0.5 pF, k_p about 0.43 |
| Unit reset residue, ss_cold | 72 % | under 1 % |
| Array MOS count | 420 | about 200 |

## Noise at the source

The source saw R_T = 1 kohm in parallel with the inductor's loss (about 1.44 kohm at Q = 10), 580 ohm at the
chip. The on-chip termination is raised so that the inductor's loss carries most of the termination, and
the bench L-match is retuned to step the 100 ohm source up to the new total. G times the resistance seen by
the source rises with it, which lowers F_gm, and the tails' noise stays common mode.

## What is checked

| Item | Bench |
|---|---|
| switch resistance in series with a unit at VREF and VREF plus and minus 0.15 V, every corner | array block bench |
| C_p of the array input by charge sharing | array block bench |
| reset residue at every corner, differential and common mode | array block bench |
| drain, array input and SHARE levels at every corner | qpsk (operating points) |
| gaps between BANK, PARK, EV and RST lines at ss_cold and ff_cold | array and qpsk |
| stage-by-stage gain at tt and ss_cold | qpsk and the Gm and array block benches |
| bank-to-bank difference with a -15 dBm carrier | compress |
| every specification row | as before |

## As built

The cell follows this plan with 200 MOS, 64 units and four coupling capacitors (cells/tomquad_array.sp), and
the sequencer had 396 devices (434 since its bank lines are released by the phase edges). Three things were added while it was built. VREF comes from an NMOS
follower biased from VBN, with 20 pF of cap_cmim, which sits in the bias cell (tomquad_vref in
cells/tomquad_bias.sp) so that the drawn array holds only NMOS and MIM. Eight 2 um NMOS hold the array inputs and SHARE
at VREF while the chip is in reset, so the coupling capacitors start charged to the drain level
(doc/notes/array-input-start-level.md). The lagging counter of each pair is held while the leading one is in
state 0, so the leading counter steps first after any reset release.

Before the array was drawn, the array bench (`signoff sim signoff/tomquad.toml array --corner X`, schematic
with estimated wire loads, Gm drain at VDD/2) gave:

| Corner | VREF (V) | Series path at VREF - 0.15, VREF, VREF + 0.15 V (ohm) | C_p, whole and array side (pF) | Reset residue, differential and common mode (%) |
|---|---|---|---|---|
| tt | 0.111 | 82, 87, 97 | 0.96, 0.70 | 0.007, -0.65 |
| ss_hot | 0.112 | 117, 127, 150 | 0.98, 0.71 | 0.21, -1.24 |
| ss_cold | 0.102 | 93, 103, 130 | 0.97, 0.70 | 0.07, -1.07 |
| ff_cold | 0.110 | 66, 69, 74 | 0.96, 0.69 | 0.00, -0.42 |

The series path and the residue meet their targets. C_p is about twice the 0.5 pF budget, so k_p is near 0.28
and the conversion gain is about 5 dB under what the budget allowed (doc/notes/array-input-capacitance.md).
The handover gaps in the sequencer bench were at least 143 ps (BANK to its PARK) and 181 ps (EV after the
pair's BANK opens) at ff_cold with the first bank line drivers. With the bank lines released by the phase
edges they are at least 66 ps and 69 ps at ff_cold (sequencer bench, schematic, signoff sim after commit
0489928).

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
