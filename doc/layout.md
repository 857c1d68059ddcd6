# Layout

The high-Q biquad (biquad_hq, with hq_core, both OTAs and both CMFBs) is drawn in Magic from the kit's device
generators (magic::gencell with the sky130 procedures) by two scripts. layout/ota.tcl draws one OTA with its CMFB
as a cell of its own, and layout/biquad_hq.tcl places that cell twice, draws hq_core's switches and capacitor
arrays, and wires everything. Both scripts source layout/tracks.tcl, which holds the shared procedures for
devices, rows, channels, tracks and spines, for placing the OTA cell and for labelling the ports. Each script
places its own rows and names its own tracks. biquad_lq is drawn the same way by layout/biquad_lq.tcl (see
biquad_lq below). You build every cell with `make layout`, which writes build/layout/ota.gds,
build/layout/ota.ports, build/layout/biquad_hq.gds and build/layout/biquad_lq.gds, and you redraw the pictures
with `make layout-plot`. The GDS is never committed, and
the extraction is flat.

![biquad_hq layout](biquad_hq_layout.png)

## Floorplan

The block is 221.2 um wide and 517.4 um tall (114,470 um2). Its two halves are mirror images about the vertical
axis x = 0: the P half is drawn at x < 0, and the N half is the same drawing flipped, with every net swapped for
its partner (vg1_p for vg1_n, inn for inp and so on). Fourteen rows are stacked from the bottom up, each with its
routing channel above it.

| Rows (bottom up) | Contents |
|---|---|
| 0 | OTA cell, as OTA2 and CMFB2 |
| 1 to 5 | Array 2 (CB, K3), its edge row with the CB and K5 fractions |
| 6, 7 | hq_core's NMOS and PMOS switches |
| 8 to 12 | Array 1 (CA, K6), its edge row with the CA, K1 and K4 fractions |
| 13 | OTA cell, as OTA1 and CMFB1 |

The cell is placed unflipped, centred on the axis, and its ports take the names of the level above (vg_p
becomes vg1_p or vg2_p, out_p becomes o1_p or outp). Each port rises on met4 from the cell's top edge to its own
track in the channel above the cell. biquad_hq leaves the folding nodes (fold_p, fold_n) unconnected.

## The OTA cell

![OTA cell](ota_layout.png)

The cell is 159.2 um wide and 130.7 um tall. It holds four rows, from the bottom up: the PMOS cascodes and
sources, the input pair with the tail halves, the folding sinks and NMOS cascodes, and the CMFB's refresh
(50 fF) and sense (100 fF) capacitors. Each MOS row also takes the CMFB switches of its polarity. The cell has its
own channels and its own spines, and every port's spine runs up to the top edge, where it is labelled on met4.

| Port | Net |
|---|---|
| vg_p, vg_n | Inverting and non-inverting input (the first or second virtual ground) |
| out_p, out_n | Outputs |
| fold_p, fold_n | Folding nodes, under out_p and out_n (the trim inputs of biquad_lq's first OTA) |
| vbn, vbnc, vbp, vbpc, vbt | Bias lines |
| vcmo, vbcm | Output common-mode reference and CMFB bias reference |
| p1, p1b, p2, p2b | Clock phases |
| vdd, vss | Supply |

Every shared port (a bias, a clock, the supply) has a spine in each field, so it appears twice at the top edge,
once on each side. The PMOS sources, the tail, the CMFB node and the refresh capacitor plates stay inside the
cell. The folding nodes leave it because biquad_lq's trim DAC feeds them, and biquad_hq leaves both ports
unconnected.

The input pair is drawn ABBA across the axis, 7 fingers of 10 um a segment, so each device is two segments of
70 um, the inner two on vg_n and the outer two on vg_p. Every segment sits between two 2-finger dummies whose
gate, source and drain are on vdd, so both inputs have the same neighbours. The tail is split into two halves of
4 x 16 um, one each side. LVS merges the fingers back into the schematic's devices.

| Device | Schematic | Drawn |
|---|---|---|
| Input pair (M1, M2) | 140 / 0.6 | 2 segments of 7 x 10 / 0.6 |
| Tail (MT) | 128 / 2 | 4 x 16 / 2 each half |
| PMOS cascode (MCPP) | 160 / 1 | 8 x 20 / 1 |
| PMOS source (MPP) | 120 / 2 | 6 x 20 / 2 |
| Folding sink (MSP1) | 48.9 / 1 | 4 x 12.225 / 1 |
| CMFB sink (MSP2) | 4 / 0.5, nf = 2 | 2 x 2 / 0.5 |
| NMOS cascode (MCNP) | 36 / 0.6 | 6 x 6 / 0.6 |

Every other device is drawn as written in its schematic, with one finger. The sizes stand in one table at the
top of layout/ota.tcl (model, finger width, length and fingers of a segment), so a size change is one edit
there and the matching one in the schematic. Each MOS row has a substrate or well tap along its bottom, and PMOS
rows a second one along their top, because the 20 um fingers would otherwise reach past the 15 um latch-up
distance (LU.3). NMOS taps go to vss and NWELL taps to vdd. vss is the only net that taps the substrate.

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
upper edge of array 2. Every MIM has its top plate on the node that the schematic names first (the virtual
ground or summing node), and its bottom plate reaches met4 through the kit cell's own strip, which faces the
axis. Capacitor rows leave 1.5 um free on each side of the axis for the track crossings.

## Track plan

Routing keeps to met3 tracks and met4 risers and spines above the devices. In each channel, every net of the
row below gets a met3 track (0.4 um wide on a 0.8 um pitch), and every pin of that row rises on met4 from a via
stack to its own track. Nets that reach more than one channel are joined by met4 spines in two fields outside
the rows, P nets on the left and N nets on the right, shared nets in both. Inside a device, sources are joined on
met1 below the fingers, drains on met2 across their middle and gates on met1 above them, and the three via
stacks sit beside the device in the order gate, drain, source.

Tracks are ordered from the row upward: clocks, vdd, biases and references, the other nets that have no
partner, a vss shield, then the P and N nets. In biquad_hq the virtual grounds and summing nodes follow in the
order vg1, sum1, sum2, vg2 between two vss shields, and the second outputs come last. In the cell the inputs
lie between two vss shields and the outputs come last. A vss shield closes every channel that holds a P or N
net. A summing node is the top plate of a switched capacitor, so any wire of its own bottom plate running beside
it adds to that capacitor, and inside the shields each neighbour pair only couples a virtual ground to vcmi.

A P net and its partner take two neighbouring track heights. In its own half each net takes the lower one, and
the two swap on the axis. Both cross on the same path, mirrored, one bridging the other on met4 and the other
passing under it on met2. So each half's own net has the same neighbours above and below it whatever the order
of the channel. A pair that crosses the axis an odd number of times runs across it in one more of its channels,
so that both nets carry as much met2 as met4. In biquad_hq each pair now crosses twice or four times. In the
cell the input pair crosses once, because it has a track in one channel only. Every track also runs as far as
its partner's mirror image, so both nets of a pair run the same length beside their neighbours.

Each second-output track that crosses its own half's vg1 spine runs on across the other half's vg1 spine, so that
each first virtual ground is crossed by both second outputs alike. The K6 units themselves sit side by side on
the axis, their bottom-plate strips facing each other.

## Coupling to the ripple

A supply ripple reaches both halves in common mode, and every node's common mode moves with it, so only the
difference between the halves' couplings turns it into an output. The hq_response bench reads Magic's flat
netlist and prints ripple_imbalance, the largest |C(R, X_p) - C(R, X_n)| over the ripple nets R (vdd, vss, the
five bias lines and vbcm, the six clock lines, vcmo and vcmi) and the sensitive pairs X (vg1, vg2, sum1, sum2,
the folding nodes, the PMOS sources and the CMFB refresh plates of both OTAs). Its limit of 100 aF comes from
the filter's psrr bench. The layout of commit 4eb3ea4, at 65.5 aF, gave 84.1 dB at tt without mismatch, and
earlier drafts at 150 aF and 2.4 fF gave 77.6 and 61.5 dB (design-failure note on the halves' coupling to the
ripple), so 100 aF keeps the layout's own share near 80 dB, well under the schematic's mismatch. The outputs
are left out because they are driven.

The largest differences of the drawn block, from `signoff extract signoff/biquad_hq.toml biquad_hq` on commit
70a89fa:

| Nets | P less N |
|---|---|
| vss to vg1 | +38.4 aF |
| vss to vg2 | -24.6 aF |
| vss to the folding nodes, each OTA | -7.0 aF |
| vdd to the folding nodes, each OTA | +6.4 aF |
| vdd to vg1, vg2 | +3.1, +3.3 aF |
| vcmo to vg2 | +3.1 aF |
| vss to o1, outp (outputs, not in the figure) | +158.6, +160.0 aF |

The remaining differences come from the crossings, whose met2 and met4 halves see different surroundings in
different channels.

## Results

The checks below are from the drawn and extracted block of commit 70a89fa, with the OTA sizes of that commit.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| DRC, Magic's full rules | 0 errors |
| LVS | match |
| Capacitors between nets in Magic's netlist, summed | 6344 fF |
| Magic's netlist | 264 transistors (24 of them shorted dummies) and 74 MIMs, 90 transistors after merge_fingers |
| hq_gain, four corners | +0.033 to +0.098 dB (limit -0.2 to 0.2 dB) |
| k6_ratio, four corners | +0.095% to +0.170% (limit -1% to 1%) |
| ripple_imbalance | 38.4 aF (limit 100 aF) |

DRC and LVS come from `signoff run signoff/biquad_hq.toml --only drc,lvs`, and the rows from `signoff sim
signoff/biquad_hq.toml hq_response --corner C` at each corner. With the folding nodes as ports of the OTA cell,
commit 9c1d4bc is still clean in DRC and matched in LVS, ripple_imbalance is still 38.4 aF, and hq_response at tt
gave hq_gain +0.036 to +0.092 dB and k6_ratio +0.106% to +0.150% (commits 2d9c366 and 25a2ad6, the same figures). The filter's rows on the same extraction,
with its fingers merged (`make extract`), gave the following, from `signoff sim signoff/filter.toml BENCH
--corner tt` on commit 70a89fa and, with the earlier OTA sizes (NMOS cascodes of 24 um, one cmfb sink finger of 4
um), on commit beb7c2f. The rest of the filter is simulated from its schematics.

| Bench | Commit 70a89fa | Commit beb7c2f |
|---|---|---|
| psrr, no mismatch | 84.5 dB | 84.3 dB |
| psrr, 8 mismatch samples | 59.7 to 78.3 dB (sample 5 lowest) | 62.3 to 74.9 dB |
| passband gain, 125 to 500 kHz | -0.163 to -0.018 dB | -0.168 to -0.019 dB |

The psrr row's limit is 40 dB. The schematic of commit 70a89fa gave 57.2 to 72.2 dB in its own 8 samples (`--schematic`), so the
lowest samples come from mismatch, not from the layout. Note that commit 70a89fa takes the new OTA sizes without
the bias block's new cascode devices, which stay as they were. With those devices as well, the CI run of commit
43ba0f9 gave 60.9 to 74.4 dB in the 8 samples (sample 1 lowest) and the same block figures as above.

Note that each OTA output carries far more wiring than the 13 fF that the schematic's wire loads assumed. The
outputs run from the OTAs at the ends of the block to both arrays and to the switches in the middle. The
hq_response bench simulates the extracted netlist with this load, and hq_gain and k6_ratio are judged on it.

## biquad_lq

![biquad_lq layout](biquad_lq_layout.png)

The low-Q biquad (biquad_lq, with lq_core, both OTAs and both CMFBs) is drawn by layout/biquad_lq.tcl in the
same way as biquad_hq. It places the OTA cell twice and draws lq_core's switches and capacitor arrays between
them, with the halves mirrored about x = 0 and every net swapped for its partner. The block is 223.2 um wide and
522.1 um tall (116,550 um2).

| Rows (bottom up) | Contents |
|---|---|
| 0 | OTA cell, as OTA2 and CMFB2 |
| 1 to 5 | Array 2 (CB, K3, K5), its edge row with the CB, K5 and K6 fractions |
| 6, 7 | lq_core's NMOS and PMOS switches |
| 8 to 12 | Array 1 (CA, K4), its edge row with the CA and K1 fractions |
| 13 | OTA cell, as OTA1 and CMFB1 |

The ports of the block are those of its schematic, each labelled on metal in the top cell. The trim inputs are
OTA1's folding nodes, which rise from the cell's fold_p and fold_n ports to one short track each in the channel
above OTA1 and are labelled there on met3. OTA2's folding nodes stay unconnected at this level, as in biquad_hq.

| Port | Net |
|---|---|
| inp, inn | Inputs |
| outp, outn | Outputs (the second integrator) |
| trimp, trimn | Trim currents, into OTA1's folding nodes under o1_p and o1_n |
| p1, p1b, p1e, p2, p2b, p2e | Clock phases |
| vcmo, vcmi | Output and input common-mode references |
| vbn, vbnc, vbp, vbpc, vbt, vbcm | Bias lines and CMFB bias reference |
| vdd, vss | Supply |

### Arrays

The arrays follow the rules of biquad_hq's, with three unit columns a half, a dummy column and dummy end rows.
The single units of K4, K3 and K5 sit side by side on the axis. CA has five units a half, an odd count, so its P
units' centroid lies 1.12 um left of the axis and its N units' centroid as far right (a fifth of the inner
column's 5.585 um). CB's four units a half put both centroids on the axis. The tables give the unit rows as
drawn, seen from above, without the dummy end rows.

Array 1, first integrator (CA top plates on vg1, K4 top plates on sum1):

| Row | | | | | | | | |
|---|---|---|---|---|---|---|---|---|
| upper | D | CA p | CA n | K4 p | K4 n | CA p | CA n | D |
| lower | D | CA n | CA p | CA p | CA n | CA n | CA p | D |

Array 2, second integrator (CB and K3 top plates on vg2, K5 top plates on sum2):

| Row | | | | | | | | |
|---|---|---|---|---|---|---|---|---|
| upper | D | CB n | CB p | K3 p | K3 n | CB n | CB p | D |
| lower | D | CB p | CB n | K5 p | K5 n | CB p | CB n | D |

The edge rows hold the rectangles, P on the left and its mirror on the right, outward from the axis: CA and K1
at the lower edge of array 1, CB, K5 and K6 at the upper edge of array 2, both facing the switches. K5 and K6
are switched into sum2, so their top plates are on the summing node, while K3's and CB's are on vg2.

| Capacitor | Drawn, each half |
|---|---|
| CA | 5 units and 11.768 x 3.014 um |
| K1 | 10.908 x 3.08 um |
| K4 | 1 unit |
| CB | 4 units and 8.429 x 3.378 um |
| K5 | 1 unit and 11.573 x 3.028 um |
| K6 | 9.809 x 3.188 um |
| K3 | 1 unit |

### Tracks

The track plan is biquad_hq's, with the same ranks and the same vss shields round vg1, sum1, sum2 and vg2. The
k6_p spine runs beside k5_p's, outside the shields, and the second outputs' tracks run across both vg1 spines
where they cross one. The trim tracks hold one riser each, so they do not cross the axis.

### Results

The checks below come from the drawn and extracted block of commit 9c1d4bc, and the rows from commit 25a2ad6,
whose GDS and extracted netlist are the same.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| DRC, Magic's full rules | 0 errors |
| LVS | match |
| Capacitors between nets in Magic's netlist, summed | 6583 fF |
| Magic's netlist | 272 transistors (24 of them shorted dummies) and 82 MIMs, 98 transistors after merge_fingers |
| lq_gain, four corners | -0.132 to -0.011 dB (limit -0.2 to 0.2 dB) |
| ripple_imbalance | 27.0 aF, vss to vg2 (limit 100 aF) |

DRC and LVS come from `signoff run signoff/biquad_lq.toml --only drc,lvs`, and the rows from `signoff sim
signoff/biquad_lq.toml lq_response --corner C` at each corner.

| Corner | lq_gain, 125 / 250 / 375 / 500 kHz |
|---|---|
| tt | -0.113 / -0.111 / -0.078 / -0.024 dB |
| ss_hot | -0.101 / -0.099 / -0.071 / -0.019 dB |
| ss_cold | -0.130 / -0.120 / -0.015 / -0.011 dB |
| ff_cold | -0.132 / -0.130 / -0.089 / -0.034 dB |

The ratios as extracted at cap typ, from `python3 -m filtertools.capacitors --extracted
build/extracted/biquad_lq.spice --section lq`, are within 0.04% of design for K1 and K5 and 0.28 to 0.31% high
for K6 and K3, and K4 is 0.64 to 0.66% high in each half. K4 is a single unit, whose own fringe between its
plates (3.0 fF) is a larger share of it than of CA, which holds a long rectangle. The DC gain goes as K1 to K4,
so this ratio alone lowers the DC gain by about 0.056 dB (worked out from the ratios, not simulated apart).

The largest differences between the halves' couplings to the ripple, from the same extraction:

| Nets | P less N |
|---|---|
| vss to vg2 | -27.0 aF |
| vss to the folding nodes, each OTA (trimp and trimn for OTA1) | -7.0, -6.9 aF |
| vdd to the folding nodes, each OTA | +6.4 aF |
| vss to vg1 | -5.4 aF |
| vdd to vg1, vg2 | +3.1 aF |
| p1 to vg1, vg2 | +2.1 aF |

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

# section1 layout

The first-order section (section1, with s1_core, its OTA and its CMFB) is drawn on the plan of biquad_hq by
layout/section1.tcl. The script places the OTA cell once, draws s1_core's switches and its one capacitor array,
and wires them on its own tracks and spines with the procedures of layout/tracks.tcl. `make layout` writes
build/layout/section1.gds after the OTA cell, and `make layout-plot` redraws the picture.

![section1 layout](section1_layout.png)

## Floorplan

The block is 195.2 um wide and 278.7 um tall (54,404 um2). Its halves are mirror images about x = 0, the P half
at x < 0, with every net swapped for its partner (vg_p for vg_n, sum_p for sum_n, c2_p, c3_p, outp, and inn for
inp). Eight rows are stacked from the bottom up, each with its routing channel above it.

| Rows (bottom up) | Contents |
|---|---|
| 0 | NMOS switches of C2, C3 and the summing node, the virtual-ground switch outermost |
| 1 | PMOS switches of C2 and C3 |
| 2 | Edge row with the CA and C3 rectangles |
| 3 to 6 | Capacitor array, two unit rows inside a ring of dummies |
| 7 | OTA cell, as OTA and CMFB |

The cell is placed as in biquad_hq, and its ports keep their names but for out_p and out_n, which become outp
and outn. The C2 and C3 switches are the transmission gates of the schematic, each drawn as its NMOS in row 0
and its PMOS in row 1.

## Capacitor array

CA, C2 and C1 share one array of 50 fF units (4.85 x 4.85 um), two unit rows inside a ring of dummy units whose
plates both sit on vss. P and N units alternate along each row and in each column. The table gives the array as
drawn, seen from above, with D for a dummy and the two ring rows left out.

| Row | | | | | | | | | | | | | | |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| upper | D | C2 n | CA p | CA n | CA p | CA n | C1 p | C1 n | CA p | CA n | CA p | CA n | C2 p | D |
| lower | D | C2 p | CA n | CA p | CA n | CA p | CA n | CA p | CA n | CA p | CA n | CA p | C2 n | D |

C2's two units of each half share one column, so its centroid lies on the axis. C1 is one unit a half and sits
next to the axis, 4.86 um from it. CA has nine units a half, so the halves cannot hold equal numbers of its P
units, and in this order the centroid of CA p lies 0.54 um right of the axis and that of CA n 0.54 um left.

The rectangles sit in the edge row below the array, CA (12.862 x 2.945 um) next to the axis and C3 (16.583 x 2.789
um) outward, P on the left and its mirror on the right. The script reads their sizes from the capacitor block of
spice/s1_core.spice, so a new block written by the capacitor script reaches the layout at the next `make layout`.
Every MIM has its top plate on the virtual ground (CA, C1) or the summing node (C2, C3).

## Track plan

The tracks follow the plan of biquad_hq. The virtual ground and the summing node lie between two vss shields, in
the order vg, sum, and the outputs come last. The P half takes both inputs, C1 on inp and C2's switches on inn,
so inn has its spine in the left field and inp in the right, and the two cross the axis in the channel above the
upper unit row. Every pair crosses the axis twice. The vss spines run on up to the shields above the vss track
of the top channel, which they would not otherwise reach (design-failure note on floating shields in the top
channel).

The OTA cell alone, extracted by Magic, couples 39.3 aF less from vss to vg_p than to vg_n, and with the crossing
order of biquad_hq the section's channels added as much again, so that the block read -76.5 aF (commit 4f90864).
vg_p therefore passes under vg_n on met2 at its first crossing and bridges it on met4 at the second, which
brings the block to -1.9 aF.

## Results

The checks below are from the drawn and extracted block of commit e350f69, with the OTA cell of that commit.
DRC and LVS come from `signoff run signoff/section1.toml --only drc,lvs`, the netlist from `signoff extract
signoff/section1.toml section1`, and the rows from `signoff sim signoff/section1.toml s1_response --corner C` at
each corner.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| DRC, Magic's full rules | 0 errors |
| LVS | match |
| Capacitors between nets in Magic's netlist, summed | 3290 fF |
| Magic's netlist | 136 transistors (12 of them shorted dummies) and 64 MIMs, 49 transistors after merge_fingers |
| Extracted ratios to CA at tt, P and N half | C1 -0.10% and -0.17%, C2 +0.58% and +0.59%, C3 +0.12% and +0.13% |
| s1_gain, four corners | +0.026 to +0.058 dB (limit -0.2 to 0.2 dB) |
| ripple_imbalance | 22.8 aF (limit 100 aF) |

The gain at each corner, measured less the charge model, from 125 to 500 kHz:

| Corner | 125 kHz | 250 kHz | 375 kHz | 500 kHz |
|---|---|---|---|---|
| tt | +0.029 dB | +0.035 dB | +0.046 dB | +0.051 dB |
| ss_hot | +0.026 dB | +0.032 dB | +0.044 dB | +0.058 dB |
| ss_cold | +0.032 dB | +0.036 dB | +0.047 dB | +0.054 dB |
| ff_cold | +0.037 dB | +0.042 dB | +0.048 dB | +0.050 dB |

The largest differences between the halves' couplings to the ripple, P less N, read from Magic's netlist as the bench reads them, are the same at every corner:

| Nets | P less N |
|---|---|
| vss to the summing node | +22.8 aF |
| vss to the folding nodes | -7.0 aF |
| vdd to the folding nodes | +6.4 aF |
| vdd to vg | +3.1 aF |
| p1 to vg | +2.1 aF |
| vss to vg | -1.9 aF |
| vss to inp, inn (inputs, not in the figure) | -44.1 aF |
| vss to outp, outn (outputs, not in the figure) | -160.0 aF |

The halves are mirror images except where a pair crosses the axis, one net on met2 under the other's met4, and in
the OTA cell's ABBA input pair, so the differences arise there. Each output carries 222 fF of wiring, against the 13 fF of wire load
that the schematic assumed, and the s1_response bench simulates the extracted netlist with it.
