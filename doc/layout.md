# biquad_hq layout

The high-Q biquad (biquad_hq, with hq_core, both OTAs and both CMFBs) is drawn by layout/biquad_hq.tcl, a Magic
script that places the kit's own device cells (magic::gencell with the sky130 generators) and wires them
itself. You build it with `make layout`, which writes build/layout/biquad_hq.gds, and you redraw the picture
below with `make layout-plot`. The GDS is never committed.

![biquad_hq layout](biquad_hq_layout.png)

## Floorplan

The block is 168.3 um wide and 439.4 um tall (73,967 um2). Its two halves are mirror images about the vertical
axis x = 0: the P half is drawn at x < 0, and the N half is the same drawing flipped, with every net swapped for
its partner (vg1_p for vg1_n, inn for inp and so on). Twenty rows are stacked from the bottom up, each with its
routing channel above it.

| Rows (bottom up) | Contents |
|---|---|
| 0 | OTA2's PMOS cascodes and sources, two of CMFB2's PMOS switches |
| 1 | OTA2's input pair and tail halves, the other two PMOS switches |
| 2 | OTA2's folding sinks and NMOS cascodes, CMFB2's NMOS switches |
| 3 | CMFB2 refresh (50 fF) and sense (100 fF) capacitors |
| 4 to 8 | Array 2 (CB, K3), its edge row with the CB and K5 fractions |
| 9, 10 | hq_core's NMOS and PMOS switches |
| 11 to 15 | Array 1 (CA, K6), its edge row with the CA, K1 and K4 fractions |
| 16 | CMFB1 capacitors |
| 17 to 19 | OTA1, mirrored from OTA2 |

The OTA input pair is drawn ABBA across the axis: 7 fingers of 10 um a segment, so each device is two segments
of 70 um, with a 2-finger dummy at each outer end whose gate, source and drain sit on vdd. The tail is split
into two halves of 4 x 16 um, one each side. The larger devices are split into fingers as below; LVS merges
them back into the schematic's devices.

| Device | Schematic | Drawn, each half |
|---|---|---|
| Input pair (M1, M2) | 140 / 0.6 | 2 x (7 x 10) / 0.6 |
| Tail (MT) | 128 / 2 | 4 x 16 / 2 |
| PMOS cascode (MCPP) | 160 / 1 | 8 x 20 / 1 |
| PMOS source (MPP) | 120 / 2 | 6 x 20 / 2 |
| Folding sink (MSP1) | 48.9 / 1 | 4 x 12.225 / 1 |
| NMOS cascode (MCNP) | 24 / 0.6 | 4 x 6 / 0.6 |

Every other device is drawn as written in its schematic, with one finger. Each MOS row has a substrate or well
tap along its bottom, and PMOS rows a second one along their top, because the 20 um fingers would otherwise
reach past the 15 um latch-up distance (LU.3). NMOS taps go to vss and NWELL taps to vdd. vss is the only net
that taps the substrate.

## Capacitor arrays

Each integrator's capacitors form one array of 50 fF units (4.85 x 4.85 um), two unit rows inside a ring of
dummy units whose plates both sit on vss. P and N units alternate, so that after the mirror each ratio's
centroid lies on the axis. The tables give the arrays as drawn, seen from above, with D for a dummy.

Array 1, first integrator (top plates on vg1):

| Row | | | | | | | | |
|---|---|---|---|---|---|---|---|---|
| ring | D | D | D | D | D | D | D | D |
| upper | D | CA p | CA n | K6 p | K6 n | CA p | CA n | D |
| lower | D | CA n | CA p | D | D | CA n | CA p | D |
| ring | D | D | D | D | D | D | D | D |

Array 2, second integrator (top plates on vg2):

| Row | | | | | | |
|---|---|---|---|---|---|---|
| ring | D | D | D | D | D | D |
| upper | D | CB p | K3 p | K3 n | CB n | D |
| lower | D | CB n | D | D | CB p | D |
| ring | D | D | D | D | D | D |

The fractional rectangles sit in an edge row next to their array, P on the left and its mirror on the right:
CA, K1 and K4 (outward from the axis) at the lower edge of array 1, facing the switches, and CB and K5 at the
upper edge of array 2. The CMFB capacitors form a row of their own beside each OTA. Every MIM has its top plate
on the node that the schematic names first (the virtual ground or summing node), and its bottom plate reaches
met4 through the kit cell's own strip, which faces the axis.

## Track plan

Routing keeps to two layers above the devices. In each channel, every net of the row below gets one met3 track
(0.4 um wide on a 0.8 um pitch), and every pin of that row rises on met4 from a via stack to its own track.
Nets that reach more than one channel are joined by met4 spines in two fields outside the rows, P nets on the
left and N nets on the right, shared nets in both. Inside a device, sources are joined on met1 below the
fingers, drains on met2 across their middle and gates on met1 above them, and the three via stacks sit beside
the device in the order gate, drain, source, so that a switch's gate riser never runs next to a virtual ground.

Tracks are ordered from the row upward: clocks, vdd, biases and references, other signals, then the virtual
grounds and summing nodes in the order vg1, sum1, sum2, vg2 between two vss shield tracks, and the OTA outputs
last. Spines are ordered from the core outward: vg1, sum1, vss, sum2, vg2, vss, then the outputs and other
signals, and the clocks outermost. A summing node is the top plate of a switched capacitor, so any wire of its
own bottom plate running beside it adds to that capacitor; inside the shields each neighbour pair only couples a
virtual ground to vcmi. The OTA outputs (o1_p, o1_n, outp, outn) get a free place on each side of their tracks
and spines, because they drive the longest wires.

Each second-output track that crosses its own half's vg1 spine runs on across the other half's vg1 spine, so
that each first virtual ground is crossed by both second outputs alike. The K6 units themselves sit side by
side on the axis, their bottom-plate strips facing each other.

## Results

The checks below come from `make layout` and `signoff run signoff/biquad_hq.toml` in the CI run of a clean clone
of commit d8d45fe, so they are from the drawn and extracted block with the OTA's 200 uA tail.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| DRC, Magic's full rules | 0 errors |
| LVS | match: 124 devices after parallel devices are merged, 20 ports |
| Extracted wiring capacitance, whole block | 4687 fF |
| hq_gain, four corners | +0.024 to +0.092 dB (limit -0.2 to 0.2 dB) |
| k6_ratio, four corners | +0.12% to +0.37% (limit -1% to 1%) |
| Planted fault (tests/faults/layout_vg_switch_phase.patch) | caught by LVS: p1e gains and p2e loses two switch gates |
| Verdict of that run | SIGNOFF PASS |

The capacitances below come from `signoff extract signoff/biquad_hq.toml` on commit c4184bc, before the OTA's tail
and folding sinks were widened. They have not been extracted again since. The block has grown from 439.4 to 450.2 um in height.

| Extracted wiring capacitance | P half | N half |
|---|---|---|
| vg1 to the same half's second output | 0.351 fF | 0.331 fF |
| vg1 to the other half's second output, K6's own unit included | 3.054 fF | 3.046 fF |
| vg1 to the same and the other second output, K6's top plates on vss | 0.351 / 0.322 fF | 0.332 / 0.334 fF |
| vg1 to the same half's first output, CA's own units included | 14.32 fF | 14.07 fF |
| Second output (outp, outn), total | 164.2 fF | 167.6 fF |
| First output (o1_p, o1_n), total | 141.7 fF | 137.6 fF |

The third row comes from a copy of layout/biquad_hq.tcl in which only the two K6 units' top plates are moved to
vss, extracted the same way, so it isolates the routing: each first virtual ground sees the two second outputs
within 0.03 fF of each other. The unit's own fringe (about
2.7 fF) adds to K6 and to CA alike, so it does not move the K6 to CA ratio. Clock couplings to the virtual
grounds are equal in the two halves to within 0.001 fF (at most 0.41 fF, to p1b), so they act in common mode.

Note that each OTA output carries about 140 to 170 fF of wiring, against the 13 fF that the schematic's wire
loads assumed. The outputs run from the OTAs at the ends of the block to both arrays and to the switches in the
middle. The hq_response bench simulates the extracted netlist with this load, and hq_gain and k6_ratio are
judged on it.

## Offset spread of the drawn OTA

The extracted netlist writes each finger of a split device as a device of its own, with no m=, so every finger
draws its own mismatch. The kit's threshold mismatch divides one slope by the square root of l, w and mult, so
14 fingers of 10 um have the same spread as one device of 140 um, and the split does not change the expected
offset spread. `make ota-offset` runs the first OTA of biquad_hq alone at tt, schematic and extracted, in unity-gain
feedback (a DC servo from its output difference to its inputs, at the input common mode), with the bias
generator at the same seed, and prints the input offset of each mismatch sample. Run with 30 samples
(`python3 -m filtertools.ota_offset --samples 30 --jobs 2`) on commit 3af1fcc, with the OTA's 200 uA tail:

| Netlist | Mean | Standard deviation | Range |
|---|---|---|---|
| Schematic | -0.52 mV | 1.64 mV | -4.40 to +1.79 mV |
| Extracted | -0.06 mV | 1.97 mV | -4.58 to +4.88 mV |

The ratio of the variances is 1.44, below the 2.1 that a two-sided test at 5% would need with 29 and 29 degrees
of freedom, so the two spreads do not differ at this sample size. Without mismatch (`--nominal`, same commit) both
netlists give 0.000 mV. The same run on commit ded04fb, with the earlier 160 uA tail, gave 1.74 and 2.08 mV.
A sample of one netlist is not the same draw as the sample of the same seed in the other, because the devices
are numbered differently, so only the spreads can be compared.
