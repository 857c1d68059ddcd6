# Output OTA slow on large steps

In its own network (benches/blocks/ota_settling.sp, `signoff sim signoff/filter.toml ota_settling --corner ss_hot`
on commit ccfaf68, schematic) biquad_lq's output OTA settles to 54 ppm 40 ns into phase 1 when its output moves
35 mV, but to 93, 119 and 139 ppm when it moves 121, 142 and 151 mV, after a step from -0.4 to +0.4 V
differential at the section's input. The largest output step of a full-scale tone at 500 kHz is 126 mV a period,
which lands at about 100 ppm.

## Cause

In the unchanged copy's deck below, rerun with the OTA's inputs and folding nodes saved, the error falls by a
factor of 3.3 every 5 ns from 10 ns on, for small and large steps alike. That is one mode with a time constant of
about 4.3 ns, so the error 40 ns in is the size of that mode times exp(-40/4.3), about 90 ppm of the step. A large
step leaves the first 5 ns with the mode larger and of the other sign. The OTA's input difference reaches 48 mV,
one folding node rises by 55 mV as the current of its NMOS cascode falls, and the output then approaches its final
value from below, where a small step overshoots. The first attempt below shows that the PMOS sources' current does
not set this error, so the time constant, which follows the input pair's gm, is what mends it.

## Attempts

The settling figures are from a copy of commit 1978999 with the attempt's sizes in the OTA and the bias block, run
with `signoff sim signoff/filter.toml ota_settling --corner ss_hot -j 1`. On that commit the bench stopped at an
unknown hq_core, which had left library.cells when biquad_hq was listed with its layout, so the copy put hq_core
back there. The gain figures are from `signoff sim signoff/filter.toml ota --corner <corner> -j 1` on commit
1978999 with the same sizes, given below for ss_hot, tt, ss_cold and ff_cold. Unchanged, the copy gives 141 ppm
(54, 61, 94, 120 and 141 ppm for steps of 35, 86, 121, 142 and 151 mV) and 59.38, 64.50, 65.59 and 66.22 dB.

The first attempt put 40 uA in place of 30 uA in each PMOS source and cascode at the same current density. The
sources became W = 320, L = 4 um, since at W = 160, L = 2 um the gain fell to 57.8 dB at ss_hot. The PMOS cascodes
became W = 213.3 um, the NMOS cascodes W = 32 um and the vbn sinks W = 44.4 um, and the PMOS reference and the
common-mode replica in the bias block were scaled alike. The gain held at 59.25, 64.30, 65.49 and 65.94 dB, but the
error stayed at 142 ppm.

The second attempt raised the tail from 160 to 200 uA (W = 128 um) and the vbn sinks from 90 to 110 uA
(W = 48.9 um), with the common-mode replica's tail and sink scaled alike (W = 32 and 24.45 um). The input device's
gm at ss_hot rises from 0.94 to 1.11 mS. The error falls to 38 ppm (26, 14, 24, 32 and 38 ppm for the five steps)
and the gain rises to 59.78, 64.88, 65.98 and 66.60 dB. The gain rises because the ends of the swing are set by the
PMOS cascode's headroom, which the tail leaves alone, and the extra gm outweighs the lower resistance at the
folding node. The smallest saturation margin is still the PMOS cascode's 78 mV at ss_hot, and the tail keeps
161 mV at ss_cold, 11 mV less than before.

The third attempt raised the tail to 180 uA (W = 115.2 um) and the vbn sinks to 100 uA (W = 44.4 um), with the
replica at W = 28.8 and 22.2 um. It gives 71 ppm and 59.60, 64.71, 65.81 and 66.43 dB.

## Fix

The second attempt's sizes are kept, since they meet both rows with the larger margin. They cost 40 uA in each of
the five OTAs, about 0.36 mW at 1.8 V. biquad_hq is drawn with them (the tail as two halves of 4 x 16 um, each
folding sink as 4 x 12.225 um). The phase-line load of the block benches now includes hq_core
(see Block benches without hq_core), and in the sign-off configuration the settling bench gives 38.0 ppm at ss_hot (`signoff sim
signoff/filter.toml ota_settling --corner ss_hot`, commit d0b7b83).

The larger gm also lowers the trim DAC's step at the output by about 16%, so the DAC's step copy was widened to
bring it back near 2.06 mV (see Trim step spread by mismatch).
