# MIM units too close to other met3

The first drawn biquad_hq placed the MIM units 0.8 um apart and the channel tracks 1.2 um from the capacitor rows.
`signoff run signoff/biquad_hq.toml --only drc,lvs` on that first draft, before commit 124301a, found 171 capm.2b_a
errors in the kit's KLayout deck and 2,880 capm.11 errors in Magic's rules, because a bottom plate needs 1.2 um to
any other met3 and the MIM itself 1.34 um. The units are now 1.4 um apart and every capacitor row keeps 1.6 um to
the tracks on either side. The same run found the drain strap's met2 too close to the edges of its via1 cuts (100
m2.5 and 600 met2.5 errors), and commit 124301a still had them at the strap's ends. The strap is now 0.34 um tall
and runs 0.2 um past the last drain.
