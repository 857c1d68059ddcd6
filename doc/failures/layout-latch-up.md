# PMOS fingers too far from the well tap

When the OTA's PMOS cascodes and sources moved to 20 um fingers, so that the block's rows became half as wide,
Magic's rules found 64 LU.3 errors in `signoff run signoff/biquad_hq.toml --only drc,lvs` on the draft of commit
ce79ae6: the top of each finger lay more than 15 um from the well tap along the bottom of its row. Every PMOS row
now has a second tap along its top.
