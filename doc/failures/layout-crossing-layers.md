# Both nets of a crossing on met4

The first draft of section1 failed LVS in `signoff run signoff/section1.toml --only drc,lvs` with "the ports inp
and inn are shorted". In the channel above the upper unit row, inn and inp swap heights on the axis, and both
crossed on a met4 bridge. Each crossing takes its layer from a count of the pair's crossings, and the rising net
of the pair raised that count when it was drawn. In biquad_hq the falling net always came first, because its
name sorts first (vg1_n before vg1_p, outn before outp). In section1 the P half's net is inn, which sorts before
inp, so inp read the raised count and took met4 as well.

Both nets of one crossing now take the same crossing number, whichever is drawn first, and one passes on met2
under the other's met4. The section then matched, and biquad_hq's GDS stayed the same on every layer and label
(KLayout XOR against the build of commit 8c401dd).
