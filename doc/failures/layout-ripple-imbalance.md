# Halves unequal in their coupling to the ripple

With biquad_hq extracted from the layout of commit d63169e, the filter's psrr bench gave 48.6 dB at tt without
mismatch, against 214 dB with its schematic, and 47.4 and 49.8 dB in mismatch samples 1 and 2 against 62.5 and
66.0 dB. A supply ripple reaches both halves in common mode, so only the difference between the halves'
couplings turns it into an output. Magic's flat netlist of that commit showed these differences, each the P net's
capacitance less the N net's:

| Nets | Difference |
|---|---|
| vcmo to inn and inp | +5.37 fF |
| vcmo to fold2_p and fold2_n | -4.31 fF |
| vss to vg2_p and vg2_n | +3.73 fF |
| vss to vg1_p and vg1_n | -1.34 fF |
| vdd to outp and outn | +0.96 fF |
| tail1 to vg1_p and vg1_n | +0.58 fF |
| vdd to fold1_p and fold1_n | +0.49 fF |
| vdd to vg1_p and vg1_n | +0.10 fF |

There were three causes. The channels sorted the tracks of a row by name, so every P net lay one track above its
partner and nearer to whatever ran above it, such as the vdd tap of the next PMOS row. The input pair is ABBA, so
its outer segments (on vg_p and fold_p) are mirror images of each other rather than of their partners. Only
their gate and drain stacks faced the dummy's vdd diffusion, and their tracks ran about 15 um further beside
the vss shields. Note that vss counts here as much as vdd, because the virtual grounds and every other node
carry the common mode, which moves with the supply.

Four attempts were run, each on a scratch copy of the working tree after commit d63169e, with `signoff sim
signoff/filter.toml psrr --corner tt` on the merged extraction:

| Attempt | psrr at tt |
|---|---|
| vss shields between the nets with and without a partner, a dummy beside every pair segment | 46.2 dB |
| P and N tracks twisted: each takes the lower of two heights in its own half and swaps on the axis, one net on a met3 jog and the other on a met4 bridge | 61.5 dB |
| as above, and each track runs as far as its partner's mirror image | 77.6 dB |
| as above, both nets crossing on the same mirrored path, one on met4 and one on met2, the layers alternating from one crossing of a pair to the next | 84.1 dB |

The last is the fix (commit 4eb3ea4). Its largest difference is 65.5 aF (vss to fold), from the folding nodes'
single crossing, and no difference to vdd, a bias, a clock or a reference exceeds 10 aF. In the 8 mismatch
samples at tt it gave 61.6, 66.4, 75.1, 69.5, 59.6, 63.5, 60.4 and 65.4 dB, so sample 5 stayed 0.4 dB short of
60 dB. The hq_response bench now prints the largest difference over the ripple nets and the sensitive pairs
(ripple_imbalance), judged in signoff/biquad_hq.toml.

The same track plan carried over to the OTA cell, where a pair that crosses the axis an odd number of times now
runs across it in one more channel. With the cell (commit beb7c2f) the largest difference fell to 41.5 aF, and the
8 samples gave 64.4, 62.3, 65.5, 74.9, 63.1, 64.0, 63.3 and 67.4 dB, 84.3 dB without mismatch. The schematic of
that commit gave 62.5, 66.0, 70.1, 66.4, 66.0, 69.0, 60.9 and 64.0 dB (`--schematic`). Note that a sample of the
extracted netlist is not the same draw as the sample of the same number in the schematic, because the devices
are numbered differently, so only the spreads compare.

With the OTA sizes of commit 70a89fa the extraction gives 84.5 dB without mismatch and 61.9, 65.3, 78.3, 62.5,
59.7, 68.4, 61.7 and 60.3 dB in the samples. The schematic of that commit falls lower on its own, with 62.6,
65.5, 70.9, 57.2, 67.1, 72.2, 60.7 and 63.8 dB, so the shortfall of the lowest sample comes from the mismatch at
these sizes and not from the layout. Four attempts are recorded here, and the best lowest sample is the 62.3 dB
of commit beb7c2f.
