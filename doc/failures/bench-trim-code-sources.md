# Trim code sources after the fixture split

The startup bench drives the trim DAC through the register in Icarus, so the five sources that held the code at
zero left benches/fixture.sp for benches/trim_zero.sp, which every other deck and command bench includes. The
model bench had been written against the old fixture and did not include the new file. Its filter run then had
trim4 to trim0 floating, and ngspice stopped with "singular matrix: check node trim0" (`signoff sim
signoff/filter.toml model --corner tt`, on a copy of commit 6412cbf with the planted OTA fault applied). The
model bench now includes benches/trim_zero.sp, and a search for fixture.sp found no other bench without it.

The first startup deck with the register read the code back with `v(trim3)[last_point] > 0.9`. In a control
block ngspice takes `>` for an output redirect and stopped with "ambiguous output redirect", so the run gave no
figure (`signoff sim signoff/filter.toml startup --corner tt` on a copy of commit 222f37a with the change). The
comparison is written `gt`, and the same run then read code +5.
