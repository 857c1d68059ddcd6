# Passband budget at the measured OTA gain

The passband rows (function_tt at tt, passband_gain at every corner) hold the gain at 125, 250, 375 and 500 kHz to
the specification's limit of -0.5 to +0.5 dB. The 500 kHz tone is the tightest, because the ideal cascade already
gives -0.217 dB there. The architecture's passband budget (Budgets) assumed 66 dB of OTA DC gain. The OTA gives
less. Its own row, ota_gain, holds it to at least 59 dB. With the NMOS cascode at W = 36 um (commit e21193b), its
block testbench gives 60.33 dB at ss_hot as the lowest gain over 0.3 V a side, and the block testbenches at the
corner crossings give 59.24 dB at ff_hot_low_supply and 59.41 dB at ss_hot_rc_low, outside CI (doc/crossings.md,
commit 19b85fb), all on the schematic. The finite-gain line of the budget is recomputed below at 59 dB, the row's
limit, and at 59.25 dB for the crossings.

## How the figures are made

The charge model (filtertools/charge_model.py) carries finite gain. At the end of each phase every virtual ground
sits at -out/A, so every capacitor on that node, the integrating one included, keeps a charge error. One gain A
applies to all five OTAs. Every computed figure in this note was printed on commit 9fe42f3 by

```
python3 -m filtertools.passband_budget
```

which designs the capacitors as the netlists hold them, centring included (+0.10 dB of DC gain in section1 and 1.2%
more Q in biquad_hq), and samples the output at the falling clk edge. You can give other gains with `--gains`, and
the figures at 59.25, 60.33 and 65.46 dB below come from `--gains 66,60.33,59.25,59` and `--gains 65.46,60.33`,
printed on commit e21193b. The figures marked as the architecture's
are not computed here, because the model does not contain those effects. Measured figures are from the
transistor-level schematic and name their run.

## Finite-gain loss

The loss is the gain at A minus the gain of the same capacitors with ideal amplifiers, without the anti-alias RC.

| OTA gain | 125 kHz | 250 kHz | 375 kHz | 500 kHz |
|---|---|---|---|---|
| 66 dB | -0.014 | -0.017 | -0.024 | -0.062 |
| 59 dB | -0.032 | -0.039 | -0.054 | -0.140 |
| 59.25 dB | -0.031 | -0.038 | -0.053 | -0.136 |

Against the ideal sections, the same cascade gives the errors below. The centring alone lifts the four tones by
0.10 to 0.19 dB, and finite gain takes back part of it.

| OTA gain | 125 kHz | 250 kHz | 375 kHz | 500 kHz |
|---|---|---|---|---|
| ideal amplifiers | +0.100 | +0.102 | +0.108 | +0.185 |
| 66 dB | +0.086 | +0.084 | +0.084 | +0.123 |
| 59 dB | +0.068 | +0.063 | +0.054 | +0.045 |
| 59.25 dB | +0.069 | +0.064 | +0.055 | +0.049 |

Finite gain lowers the Q of both biquads, which the model reads from the pole pairs of one clock period's state
map. The high-Q section's Q falls by 12.4/A, as the design review found for that section as built, and the low-Q
section's by about 3.8/A, less than the 5/A of the architecture.

| OTA gain | high-Q f0 (kHz) | high-Q Q | change | low-Q f0 (kHz) | low-Q Q | change |
|---|---|---|---|---|---|---|
| ideal amplifiers | 523.55 | 5.0744 | | 408.13 | 1.1283 | |
| 66 dB | 523.17 | 5.0427 | -0.62% | 408.00 | 1.1262 | -0.19% |
| 59 dB | 522.71 | 5.0041 | -1.39% | 407.84 | 1.1235 | -0.42% |
| 59.25 dB | 522.73 | 5.0060 | -1.35% | 407.85 | 1.1237 | -0.41% |

The loss is the same with the anti-alias RC at 3.9 or at 2.9 MHz, to 0.001 dB, so one figure stands in both columns
of the budget.

## Budget at 500 kHz

The table takes the architecture's lines and replaces its finite-gain line, which gave -0.058 dB typical and -0.086
dB at the worst corner for 66 dB, by the charge model's figure.

| Contribution | Typical, 59 dB | Worst corner, 59 dB | Worst corner, 59.25 dB | From |
|---|---|---|---|---|
| ideal sections | -0.217 | -0.217 | -0.217 | architecture, and the model |
| anti-alias RC (3.9 MHz, 2.9 MHz at ss_hot) | -0.071 | -0.127 | -0.127 | architecture, and the model |
| section1's C2 reset against the RC | -0.018 | -0.024 | -0.024 | architecture |
| continuous input through the unswitched capacitors | -0.018 | -0.018 | -0.018 | architecture |
| finite OTA gain | -0.140 | -0.140 | -0.136 | charge model |
| settling, ratio error at the cap corners, mismatch | -0.03 | -0.06 | -0.06 | architecture |
| sum before centring | -0.494 | -0.586 | -0.582 | |
| centring as built | +0.185 | +0.185 | +0.185 | charge model |
| sum | -0.309 | -0.401 | -0.397 | |
| margin to -0.5 dB | 0.19 | 0.10 | 0.10 | |

The sum holds the specification's limit at 59 dB with 0.10 dB to spare at the worst corner. Finite gain only lowers
the four tones, so it does not bring the response nearer the +0.5 dB limit.

## Measured passband

The figures below are from the clean-clone CI run of commit 43ba0f9, with biquad_hq extracted and its OTA cells
drawn at the new sizes, and the other blocks from their schematics. For comparison, the charge model with the
anti-alias RC is given at the lowest gain over the swing that the OTA's block testbench reports at that corner
on the same sizes.

| Row | Corner | Measured | Charge model | Before (CI run of commit 228df71) |
|---|---|---|---|---|
| function_tt | tt | -0.166 dB | -0.168 dB at 65.46 dB, 3.9 MHz | -0.167 dB |
| passband_gain | ss_hot | -0.229 dB | -0.279 dB at 60.33 dB, 2.9 MHz | -0.244 dB |

Note that the four 0.1 V tones keep each OTA's output within about 0.2 V a side, mostly near the centre, so the
OTAs of the measurement have more gain than the lowest over the swing, and the ss_hot measurement lies above the
model at that gain. The budget's -0.401 dB at 59 dB lies 0.17 dB below the measured -0.229 dB.

## What the model leaves out

The model puts no capacitance at a virtual ground beyond the network's. With finite gain the OTA's own input
capacitance also keeps a charge of out/A. Added as 100, 300 and 500 fF to ground at every virtual ground (`--gains
59 --virtual-ground-ff 100` and so on), it lowered the 500 kHz loss at 59 dB from 0.140 dB to 0.133, 0.121 and
0.109 dB, because it lowers the high-Q pole frequency and takes a little less of its Q. Leaving it out errs on the
safe side for the passband rows.

## biquad_hq alone

The hq_gain row holds the drawn block within 0.2 dB of its charge model with ideal amplifiers, so its finite-gain
loss counts against that window.

| OTA gain | 125 kHz | 250 kHz | 375 kHz | 500 kHz |
|---|---|---|---|---|
| 66 dB | +0.000 | +0.002 | +0.006 | -0.031 |
| 59 dB | +0.001 | +0.005 | +0.013 | -0.070 |
| 59.25 dB | +0.001 | +0.005 | +0.012 | -0.068 |

## Rows at risk at the crossings

No passband row fails on this budget at 59.25 dB, and passband_gain keeps 0.10 dB at the worst corner. That sum
is pessimistic, because neither crossing with the lowest gain has the 2.9 MHz anti-alias corner of ss_hot
(ss_hot_rc_low has res and cap low, ff_hot_low_supply typical ones). The crossings are not sign-off corners, so no
row is run there. hq_gain keeps 0.13 dB at 500 kHz after the 0.068 dB of finite gain. A K6 1% high, at the edge of
its own row, costs about 0.07 dB more at 500 kHz (the design review, finding 18) and would leave about 0.06 dB.

The lines that carry most of the remaining uncertainty are the architecture's, which the model does not contain:
the settling, ratio and mismatch line (-0.06 dB at the worst corner) and section1's C2 against the RC. The output
OTA's settling row (ota_settling) is met at ss_hot with 23.2 ppm on commit e21193b (schematic), and the settling
line has not been recomputed from it.