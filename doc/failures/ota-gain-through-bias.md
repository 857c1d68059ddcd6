# OTA gain not reached through the bias

The OTA's block testbench (benches/blocks/ota.sp, `signoff sim signoff/filter.toml ota` on commit d810721,
schematic) gives 59.36 dB at ss_hot as the lowest gain over 0.3 V a side, 64.14 dB at the centre, and 64.50,
65.59 and 66.16 dB at tt, ss_cold and ff_cold. At the centre of the swing at ss_hot the folding node sees
65 uS, and half of it is the output conductance of the L = 0.6 um input device (33 uS), so the NMOS side sets
the output resistance (2.0 MOhm against 11.7 MOhm on the PMOS side). At the ends of the swing the PMOS cascode
keeps only 77 mV above its saturation voltage (at 1.11 V and 1.62 V) and the NMOS cascode 128 mV, which costs
the other 5 dB.

Moving vbnc or vbpc by up to 0.1 V either way lowers the worst gain, because a higher folding node helps the
centre and starves the bottom of the swing. Less current in the PMOS sources raises it: 61.0 dB with about 20%
less, and 64 dB only with the PMOS sources starved to 4.6 uA, which the positive slew of the output OTA (set by
that current) cannot afford. No bias setting gives 66 dB at ss_hot, so bias.spice is unchanged and the ota_gain
row holds the OTA at 59 dB, the gain at which the passband rows were met. Reaching 66 dB needs a change of the
OTA's devices (a longer input pair or a gain-boosted cascode), which waits for the drawn OTA.

The crossings run (doc/crossings.md, commit 07aa90d) finds the gain lower still at two crossings: 57.56 dB at ss
with res and cap low (125 C, 1.62 V) and 58.21 dB at ff, 125 C and 1.62 V. With res low, vbnc sits 64 mV below its
ss_hot value, because the bias lifts it by a current through res_high_po, and the folding sinks keep only 37 to
50 mV above their saturation voltage. Putting vbnc back where it is at ss_hot gives only 58.94 dB there, and at
ff and 125 C the centre of the swing gives only 62.7 dB, so neither crossing reaches 59 dB through the bias.
