# Layout

The three sections of the filter (section1, biquad_hq and biquad_lq) are drawn in Magic from the kit's device
generators (magic::gencell with the sky130 procedures). Each OTA of a section is one placement of the OTA cell,
which layout/ota.tcl draws once with its CMFB. Each section has a script of its own (layout/section1.tcl,
layout/biquad_hq.tcl and layout/biquad_lq.tcl) that places the cell, draws the section's switches and capacitor
arrays and wires them. All four scripts source layout/tracks.tcl, which holds the shared procedures for devices,
rows, channels, tracks and spines, for reading and placing the OTA cell (read_ota, placed_cell), for the
crossings (across, start_under) and for the port labels (label_ports). Each script places its own rows and names
its own tracks. You build and extract them with the targets below.

| Command | Writes |
|---|---|
| `make layout` | build/layout/ota.gds and ota.ports, then the GDS of each section |
| `make extract` | Magic's netlist of each section from `signoff extract` (build/extracted/NAME.spice), and the same netlist with its parallel fingers merged (NAME_merged.spice) |
| `make layout-plot` | The pictures in this document |

The GDS is never committed. The extraction is flat and carries capacitance only. The sizes, netlist counts and
coupling tables below come from `make layout` and `make extract` on commit 421c40a, whose layout scripts are
those of commit 34d0694, unless a commit is named.

In every section the two halves are mirror images about the vertical axis x = 0. The P half is drawn at x < 0,
and the N half is the same drawing flipped, with every net swapped for its partner (vg1_p for vg1_n, inn for inp
and so on). Rows are stacked from the bottom up, each with its routing channel above it. The OTA cell is placed
unflipped and centred on the axis, and its ports take the names of the level above. Each port rises on met4
from the cell's top edge to its own track in the channel above the cell. The ports of a section are those of
its schematic, each labelled on metal in the top cell.

## Track plan

Routing keeps to met3 tracks and met4 risers and spines above the devices. In each channel, every net of the
row below gets a met3 track (0.4 um wide on a 0.8 um pitch), and every pin of that row rises on met4 from a via
stack to its own track. Nets that reach more than one channel are joined by met4 spines in two fields outside
the rows, P nets on the left and N nets on the right, shared nets in both. Inside a device, sources are joined on
met1 below the fingers, drains on met2 across their middle and gates on met1 above them, and the three via
stacks sit beside the device in the order gate, drain, source.

Tracks are ordered from the row upward: clocks, vdd, biases and references, the other nets that have no
partner, a vss shield, then the P and N nets. The virtual grounds and summing nodes lie between two vss shields,
and the outputs come last. A vss shield closes every channel that holds a P or N net. A summing node is the top
plate of a switched capacitor, so any wire of its own bottom plate running beside it adds to that capacitor.
Inside the shields each neighbour pair only couples a virtual ground to vcmi.

The vss spines run on to every shield, including those beyond the highest vss track of a section's top channel,
which they would not otherwise reach. draw_spines does this for every section since commit 34d0694. Before
that commit only section1's script did it, and the two shields above OTA1 of biquad_hq and biquad_lq floated
(design-failure note on floating shields in the top channel).

A P net and its partner take two neighbouring track heights. In its own half each net takes the lower one, and
the two swap on the axis. Both cross on the same path, mirrored, one bridging the other on met4 and the other
passing under it on met2, so each half's own net has the same neighbours above and below it whatever the order
of the channel. At its first crossing the P net bridges its partner, and the two swap layers at every later
crossing of the pair. start_under makes the P net pass under at the first crossing instead. A pair
that crosses the axis an odd number of times runs across it in one more of its channels, so that both nets carry
as much met2 as met4. Every track also runs as far as its partner's mirror image, so both nets of a pair run the
same length beside their neighbours.

## Coupling to the ripple

A supply ripple reaches both halves in common mode, and every node's common mode moves with it, so only the
difference between the halves' couplings turns it into an output. Each section's response bench (hq_response,
lq_response and s1_response) reads Magic's flat netlist and prints ripple_imbalance, the largest
|C(R, X_p) - C(R, X_n)| over the ripple nets R (vdd, vss, the five bias lines and vbcm, the six clock lines,
vcmo and vcmi) and the section's sensitive pairs X (its virtual grounds and summing nodes, and the folding nodes,
PMOS sources and CMFB refresh plates of its OTAs). The outputs and inputs are left out because they are driven.

The limit of 100 aF comes from the filter's psrr bench. biquad_hq's layout of commit 4eb3ea4, at 65.5 aF, gave
84.1 dB at tt without mismatch, and earlier drafts at 150 aF and 2.4 fF gave 77.6 and 61.5 dB (design-failure
note on the halves' coupling to the ripple). 100 aF therefore keeps a section's own share near 80 dB, well under
the schematic's mismatch.

## The OTA cell

![OTA cell](ota_layout.png)

The cell is 159.2 um wide and 130.7 um tall. It holds four rows, from the bottom up: the PMOS cascodes and
sources, the input pair with the tail halves, the folding sinks and NMOS cascodes, and the CMFB's refresh
(50 fF) and sense (100 fF) capacitors. Each MOS row also takes the CMFB switches of its polarity. The cell has its
own channels and its own spines, and every port's spine runs up to the top edge, where it is labelled on met4.
In its channels the inputs lie between two vss shields and the outputs come last. The input pair crosses the
axis once, because it has a track in one channel only.

| Port | Net |
|---|---|
| vg_p, vg_n | Inverting and non-inverting input (a virtual ground of the section) |
| out_p, out_n | Outputs |
| fold_p, fold_n | Folding nodes, under out_p and out_n |
| vbn, vbnc, vbp, vbpc, vbt | Bias lines |
| vcmo, vbcm | Output common-mode reference and CMFB bias reference |
| p1, p1b, p2, p2b | Clock phases |
| vdd, vss | Supply |

Every shared port (a bias, a clock, the supply) has a spine in each field, so it appears twice at the top edge,
once on each side. The PMOS sources, the tail, the CMFB node and the refresh capacitor plates stay inside the
cell. The folding nodes leave it because biquad_lq's trim DAC feeds those of its first OTA. Every other placement
renames them to nothing, which leaves the ports unconnected.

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

Magic's extraction of the cell alone couples 39.3 aF less from vss to vg_p than to vg_n. section1 offsets
this difference in its own channels (see its tracks).

## biquad_hq

![biquad_hq layout](biquad_hq_layout.png)

### Floorplan

The high-Q biquad (biquad_hq, with hq_core, both OTAs and both CMFBs) is 221.2 um wide and 517.4 um tall
(114,468 um2). Fourteen rows are stacked from the bottom up.

| Rows (bottom up) | Contents |
|---|---|
| 0 | OTA cell, as OTA2 and CMFB2 |
| 1 to 5 | Array 2 (CB, K3), its edge row with the CB and K5 fractions |
| 6, 7 | hq_core's NMOS and PMOS switches |
| 8 to 12 | Array 1 (CA, K6), its edge row with the CA, K1 and K4 fractions |
| 13 | OTA cell, as OTA1 and CMFB1 |

The cell's vg_p becomes vg1_p or vg2_p, and out_p becomes o1_p or outp. biquad_hq leaves both OTAs' folding
nodes unconnected.

### Capacitor arrays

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

### Tracks

The virtual grounds and summing nodes follow in the order vg1, sum1, sum2, vg2 between two vss shields, and the
second outputs come last. Each pair crosses the axis twice or four times. Each second-output track that crosses
its own half's vg1 spine runs on across the other half's vg1 spine (the procedure across), so that each first
virtual ground is crossed by both second outputs alike. The K6 units themselves sit side by side on the axis,
their bottom-plate strips facing each other.

### Coupling to the ripple

The largest differences between the halves' couplings:

| Nets | P less N |
|---|---|
| vss to vg1 | +38.3 aF |
| vss to vg2 | -24.6 aF |
| vss to the folding nodes, each OTA | -7.0 aF |
| vdd to the folding nodes, each OTA | +6.4 aF |
| vdd to vg1, vg2 | +3.1, +3.3 aF |
| vcmo to vg2 | +3.1 aF |
| vss to o1, outp (outputs, not in the figure) | +158.7, +160.0 aF |

The remaining differences come from the crossings, whose met2 and met4 halves see different surroundings in
different channels.

Before commit 34d0694 the two vss shields above OTA1 floated. In a build of the same scripts with draw_spines as
it was before that commit, the lower shield coupled 2.47 fF to each vg1 and 0.47 fF to each o1, and the upper
one 1.14 fF to each vg1, with 4.03 fF between the two. With both shields on vss, the coupling from vss to each
vg1 rises from 91.1 to 94.8 fF and to each o1 from 79.0 to 79.7 fF. vss to vg1 moves from +38.4 to +38.3 aF,
and the extracted K6 to CA at cap typ from +0.150% and +0.106% to +0.152% and +0.108% (P and N half).

### Results

| Check | Limit | Commit 70a89fa | Commit 34d0694 |
|---|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors | 0 errors | 0 errors |
| LVS | match | match | match |
| Capacitors between nets in Magic's netlist, summed | | 6344 fF | not read |
| Magic's netlist | | 264 transistors (24 of them shorted dummies), 74 MIMs | the same |
| After merge_fingers | | 90 transistors | 240 fingers into 90 devices, 24 dummies left out |
| hq_gain | -0.2 to 0.2 dB | +0.033 to +0.098 dB, four corners | +0.036 to +0.092 dB, tt |
| k6_ratio | -1% to 1% | +0.095% to +0.170%, four corners | +0.108% to +0.152%, tt |
| ripple_imbalance | at most 100 aF | 38.4 aF | 38.3 aF, tt |

DRC and LVS come from `signoff run signoff/biquad_hq.toml --only drc,lvs`, and the rows from `signoff sim
signoff/biquad_hq.toml hq_response --corner C`. Commit 70a89fa was run at the four corners with the OTA sizes of
that commit, and commit 34d0694 at tt. The netlist counts of commit 34d0694 come from `make extract`. In
between, the folding nodes became ports of the OTA cell (commit 2d9c366). Commit 9c1d4bc was still clean in
DRC and matched in LVS, with ripple_imbalance at 38.4 aF, and hq_response at tt then gave hq_gain +0.036 to +0.092 dB and k6_ratio +0.106%
to +0.150% (commits 2d9c366 and 25a2ad6, the same figures).

Note that each OTA output carries far more wiring than the 13 fF that the schematic's wire loads assumed. The
outputs run from the OTAs at the ends of the block to both arrays and to the switches in the middle. The
hq_response bench simulates the extracted netlist with this load, and hq_gain and k6_ratio are judged on it.

## biquad_lq

![biquad_lq layout](biquad_lq_layout.png)

### Floorplan

The low-Q biquad (biquad_lq, with lq_core, both OTAs and both CMFBs) is 223.2 um wide and 522.1 um tall
(116,549 um2). It places the OTA cell twice and draws lq_core's switches and capacitor arrays between them.

| Rows (bottom up) | Contents |
|---|---|
| 0 | OTA cell, as OTA2 and CMFB2 |
| 1 to 5 | Array 2 (CB, K3, K5), its edge row with the CB, K5 and K6 fractions |
| 6, 7 | lq_core's NMOS and PMOS switches |
| 8 to 12 | Array 1 (CA, K4), its edge row with the CA and K1 fractions |
| 13 | OTA cell, as OTA1 and CMFB1 |

The trim inputs are OTA1's folding nodes, which rise from the cell's fold_p and fold_n ports to one short track
each in the channel above OTA1 and are labelled there on met3. OTA2's folding nodes stay unconnected, as in
biquad_hq.

| Port | Net |
|---|---|
| inp, inn | Inputs |
| outp, outn | Outputs (the second integrator) |
| trimp, trimn | Trim currents, into OTA1's folding nodes under o1_p and o1_n |
| p1, p1b, p1e, p2, p2b, p2e | Clock phases |
| vcmo, vcmi | Output and input common-mode references |
| vbn, vbnc, vbp, vbpc, vbt, vbcm | Bias lines and CMFB bias reference |
| vdd, vss | Supply |

### Capacitor arrays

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

The tracks take biquad_hq's ranks and the same vss shields round vg1, sum1, sum2 and vg2. The k6_p spine runs
beside k5_p's, outside the shields, and the second outputs' tracks run across both vg1 spines where they cross
one. The trim tracks hold one riser each, so they do not cross the axis.

### Coupling to the ripple

The largest differences between the halves' couplings:

| Nets | P less N |
|---|---|
| vss to vg2 | -27.0 aF |
| vss to the folding nodes, each OTA (trimp and trimn for OTA1) | -7.0 aF |
| vdd to the folding nodes, each OTA | +6.4 aF |
| vss to vg1 | -5.5 aF |
| vdd to vg1, vg2 | +3.1 aF |
| p1 to vg1, vg2 | +2.1 aF |

biquad_lq had the same two floating shields above OTA1 until commit 34d0694. The extraction of commit 9c1d4bc
read -5.4 aF from vss to vg1 and -6.9 aF from vss to trimp and trimn, and the worst pair (vss to vg2) is the same
in both.

### Results

| Check | Limit | Commit 9c1d4bc | Commit 34d0694 |
|---|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors | 0 errors | 0 errors |
| LVS | match | match | match |
| Capacitors between nets in Magic's netlist, summed | | 6583 fF | not read |
| Magic's netlist | | 272 transistors (24 of them shorted dummies), 82 MIMs | the same |
| After merge_fingers | | 98 transistors | 248 fingers into 98 devices, 24 dummies left out |
| lq_gain | -0.2 to 0.2 dB | -0.132 to -0.011 dB, four corners | -0.113 to -0.024 dB, tt |
| ripple_imbalance | at most 100 aF | 27.0 aF, vss to vg2 | 27.0 aF, tt |

DRC and LVS come from `signoff run signoff/biquad_lq.toml --only drc,lvs`, and the rows from `signoff sim
signoff/biquad_lq.toml lq_response --corner C`. The four corners were run on commit 25a2ad6, whose GDS and
extracted netlist are those of commit 9c1d4bc. The netlist counts of commit 34d0694 come from `make extract`.

| Corner | lq_gain, 125 / 250 / 375 / 500 kHz |
|---|---|
| tt | -0.113 / -0.111 / -0.078 / -0.024 dB |
| ss_hot | -0.101 / -0.099 / -0.071 / -0.019 dB |
| ss_cold | -0.130 / -0.120 / -0.015 / -0.011 dB |
| ff_cold | -0.132 / -0.130 / -0.089 / -0.034 dB |

The ratios as extracted at cap typ, from `python3 -m filtertools.capacitors --extracted
build/extracted/biquad_lq.spice --section lq` on both commits, are within 0.04% of design for K1 and K5 and 0.28
to 0.31% high for K6 and K3, and K4 is 0.64 to 0.66% high in each half. K4 is a single unit, whose own fringe
between its plates (3.0 fF) is a larger share of it than of CA, which holds a long rectangle. The DC gain goes as
K1 to K4, so this ratio alone lowers the DC gain by about 0.056 dB (worked out from the ratios, not simulated
apart).

## section1

![section1 layout](section1_layout.png)

### Floorplan

The first-order section (section1, with s1_core, its OTA and its CMFB) is 195.2 um wide and 278.6 um tall
(54,388 um2). Its net pairs are vg, sum, c2, c3, the outputs and the inputs (inn for inp). Eight rows are stacked
from the bottom up.

| Rows (bottom up) | Contents |
|---|---|
| 0 | NMOS switches of C2, C3 and the summing node, the virtual-ground switch outermost |
| 1 | PMOS switches of C2 and C3 |
| 2 | Edge row with the CA and C3 rectangles |
| 3 to 6 | Capacitor array, two unit rows inside a ring of dummies |
| 7 | OTA cell, as OTA and CMFB |

The cell's ports keep their names but for out_p and out_n, which become outp and outn, and the folding nodes are
left unconnected. The C2 and C3 switches are the transmission gates of the schematic, each drawn as its NMOS in
row 0 and its PMOS in row 1.

### Capacitor array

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

### Tracks

The virtual ground and the summing node lie between two vss shields, in the order vg, sum, and the outputs come
last. The P half takes both inputs, C1 on inp and C2's switches on inn, so inn has its spine in the left field and
inp in the right, and the two cross the axis in the channel above the upper unit row. Every pair crosses the axis
twice.

With the crossing order of biquad_hq, the section's channels added as much vss coupling difference on vg as the
OTA cell's own -39.3 aF, so that the block read -76.5 aF (commit 4f90864). vg_p therefore passes under vg_n on
met2 at its first crossing and bridges it on met4 at the second (start_under, commit e350f69), which brings the
block to -1.9 aF.

### Coupling to the ripple

The largest differences between the halves' couplings:

| Nets | P less N |
|---|---|
| vss to the summing node | +22.8 aF |
| vss to the folding nodes | -7.0 aF |
| vdd to the folding nodes | +6.4 aF |
| vdd to vg | +3.1 aF |
| p1 to vg | +2.1 aF |
| vss to vg | -1.9 aF |
| vss to inp, inn (inputs, not in the figure) | -44.1 aF |
| vss to outp, outn (outputs, not in the figure) | -150.0 aF |

The halves are mirror images except where a pair crosses the axis, one net on met2 under the other's met4, and in
the OTA cell's ABBA input pair, so the differences arise there. The extraction of commit e350f69 gave the same
figures except -160.0 aF on the outputs.

### Results

| Check | Limit | Commit e350f69 | Commit 34d0694 |
|---|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors | 0 errors | 0 errors |
| LVS | match | match | match |
| Capacitors between nets in Magic's netlist, summed | | 3290 fF | not read |
| Magic's netlist | | 136 transistors (12 of them shorted dummies), 64 MIMs | the same |
| After merge_fingers | | 49 transistors | 124 fingers into 49 devices, 12 dummies left out |
| s1_gain | -0.2 to 0.2 dB | +0.026 to +0.058 dB, four corners | +0.029 to +0.051 dB, tt |
| ripple_imbalance | at most 100 aF | 22.8 aF | 22.8 aF, tt |

DRC and LVS come from `signoff run signoff/section1.toml --only drc,lvs`, and the rows from `signoff sim
signoff/section1.toml s1_response --corner C`. The netlist counts of commit 34d0694 come from `make extract`.
The extracted ratios to CA at cap typ (`python3 -m filtertools.capacitors --extracted
build/extracted/section1.spice --section s1`) are C1 -0.10% and -0.17%, C2 +0.58% and +0.59%, and C3 +0.12% and
+0.13% in the P and N half, on both commits.

The gain at each corner on commit e350f69, measured less the charge model, from 125 to 500 kHz:

| Corner | 125 kHz | 250 kHz | 375 kHz | 500 kHz |
|---|---|---|---|---|
| tt | +0.029 dB | +0.035 dB | +0.046 dB | +0.051 dB |
| ss_hot | +0.026 dB | +0.032 dB | +0.044 dB | +0.058 dB |
| ss_cold | +0.032 dB | +0.036 dB | +0.047 dB | +0.054 dB |
| ff_cold | +0.037 dB | +0.042 dB | +0.048 dB | +0.050 dB |

Each output carries 222 fF of wiring, against the 13 fF of wire load that the schematic assumed, and the
s1_response bench simulates the extracted netlist with it.

## The filter on the drawn sections

The filter's rows run with biquad_hq from its extraction and section1 and biquad_lq from their schematics, with
their estimated wire loads. Both were listed as drawn cells for a while, and the whole signoff run of a clean
clone of commit 6ba29fd (`signoff run -j 4 signoff/filter.toml`) then met every row but three:

| Row | Limit | With the three sections extracted | Design-failure note |
|---|---|---|---|
| startup | at most 5 us | not settled at 6.05 us, every corner | start-up common mode on the drawn sections |
| trim_step | 1.75 to 2.3 mV | 2.72 to 2.87 mV in the 8 samples | trim step on the drawn biquad_lq |
| ota_settling | at most 100 ppm | 1446.8 ppm at ss_hot | output OTA settling behind the drawn wiring |

Among the rows met, the passband gain fell to -0.254 dB at ss_hot, the 1 MHz rejection stayed at -51.7 dB or
less, THD at ss_cold rose to -65.9 dBc (the -70 dBc stretch missed), psrr read 53.0 to 72.0 dB in the 8 samples and
86.1 dB without mismatch (`--samples 0`, commit 421c40a), and the stability margins grew to 70.3 degrees
(differential) at ss_cold. So the two sections stay schematic in signoff/filter.toml until these three are
mended, and signoff/pending says so. Their own configurations judge them drawn.

The table gives the passband gain from 125 to 500 kHz at tt as each section was added, from `signoff sim
signoff/filter.toml passband --corner tt`. The CPU time is the user time from GNU time. The first two runs were
made side by side on the same machine, and so were the last two.

| Sections extracted | Configuration | Passband gain at tt | CPU |
|---|---|---|---|
| biquad_hq | before commit 829605d | -0.1648 to -0.0179 dB | 94.3 s |
| biquad_hq, section1 | commit 829605d | -0.1316 to +0.0028 dB | 101.3 s |
| biquad_hq, section1 | commit 34d0694 | -0.1301 to +0.0036 dB | 119.3 s |
| biquad_hq, section1, biquad_lq | commit 421c40a | -0.1709 to -0.0708 dB | 140.1 s |

section1 from its extraction took 7% more CPU than from its schematic, and biquad_lq 17% more. section1's
schematic in the first run carried no wire loads. biquad_lq's schematic still carried its wire loads in the first two
runs and none in the third, because they were removed on the branch that drew it. The README's results give the
figures of every row from the CI run.

Before section1 and biquad_lq were drawn, the filter's rows ran with biquad_hq alone extracted and the rest of the
filter from its schematics. `signoff sim signoff/filter.toml BENCH --corner tt` gave the following on commit
70a89fa and, with the earlier OTA sizes (NMOS cascodes of 24 um, one cmfb sink finger of 4 um), on commit beb7c2f.

| Bench | Commit 70a89fa | Commit beb7c2f |
|---|---|---|
| psrr, no mismatch | 84.5 dB | 84.3 dB |
| psrr, 8 mismatch samples | 59.7 to 78.3 dB (sample 5 lowest) | 62.3 to 74.9 dB |
| passband gain, 125 to 500 kHz | -0.163 to -0.018 dB | -0.168 to -0.019 dB |

The psrr row's limit is 40 dB. The schematic of commit 70a89fa gave 57.2 to 72.2 dB in its own 8 samples
(`--schematic`), so the lowest samples come from mismatch, not from the layout. Note that commit 70a89fa takes
the new OTA sizes without the bias block's new cascode devices, which stay as they were. With those devices as
well, the CI run of commit 43ba0f9 gave 60.9 to 74.4 dB in the 8 samples (sample 1 lowest) and the same block
figures as above.

## Offset spread of the drawn OTA

The extracted netlist writes each finger of a split device as a device of its own, with no m=, so every finger
draws its own mismatch. The kit's threshold mismatch divides one slope by the square root of l, w and mult, so
14 fingers of 10 um have the same spread as one device of 140 um, and the split does not change the expected
offset spread. `make ota-offset` runs the first OTA of biquad_hq alone at tt, schematic and extracted, in
unity-gain feedback (a DC servo from its output difference to its inputs, at the input common mode), with the
bias generator at the same seed, and prints the input offset of each mismatch sample. Run with 30 samples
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
