# maeellipticsc datasheet

maeellipticsc is a fifth-order elliptic switched-capacitor low-pass filter for SKY130, built as a hard macro
that sits ahead of a monitor ADC. It is clocked at 10 MHz, passes 0 to 500 kHz within 0.5 dB and rejects 1 MHz
up to 1 MHz below the clock by at least 44 dB. Content within 1 MHz of the clock or its harmonics folds below
1 MHz, and content within 0.5 MHz of them folds into the passband, which only the anti-alias RC guards (Stopband
and aliases). Its response is set by capacitor ratios and the clock, and its output offset is trimmed once on
the tester and reloaded from the chip's non-volatile storage at every power-up. It works from 1.62 to 1.98 V
and from -40 to 125 C.

The figures below name the run and the netlist that gave them. "Extracted" means biquad_hq from its drawn
layout (Magic's extraction with capacitance, its parallel fingers merged into multi-finger devices) and every
other block from its schematic with estimated wire loads; "schematic" means schematics alone; "model" means
the real-number SystemVerilog model of the cascade (model/).

## Block and ports

```
 inp,inn -> antialias -> section1 -> biquad_hq -> biquad_lq -> outp,outn (to the ADC)
            RC 3.9 MHz    pole 0.8436  Q 5.0        Q 1.1
 clk -> clock_gen (two phases, early phases for bottom-plate sampling)
 iref -> bias, trim4..trim0 -> trim_dac -> folding nodes of biquad_lq's first OTA
```

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, common mode within 0.1 V of vdd/2, 0.8 Vpp differential full scale |
| outp, outn | out | differential output, drives the ADC's 1 pF a side; common mode as in the table below |
| clk | in | 10 MHz clock, 50% duty cycle; phase 1 is clk high |
| iref | in | 10 uA reference current into the pin |
| trim4 | in | trim sign, 1 moves the output negative |
| trim3 to trim0 | in | trim magnitude |
| vdd, vss | supply | 1.62 to 1.98 V |

The trim pins are driven by the trim register (rtl/trim_reg.sv), which sits in the chip's logic beside the macro.

| Register port | Direction | Function |
|---|---|---|
| clk | in | the filter's clock |
| rst_n | in | reset, active low, asserted at once and released on clk |
| sclk, sdi | in | tester's shift clock and serial code, trim4 first |
| sle | in | the shifted code moves to the outputs when sle rises |
| nv_valid, nv_code[4:0] | in | the stored code, loaded once after each reset while nv_valid is high |
| trim4 to trim0 | out | to the macro's trim pins |

## Sampling edge

The output is exact at the end of phase 1, when biquad_lq's output integrator has taken its charge, so the ADC
must sample at the falling edge of clk. In phase 2 the output moves with the input through the unswitched
capacitors, and a sample taken there sees the stopband rise to about -45 dB near 2.4 MHz. Every bench and the
model sample at the falling edge.

## Offset trim

On the tester you short the input, hold 27 C and 1.8 V, and measure the differential output offset. The code is
found by successive approximation: the sign at magnitude zero (a positive offset takes trim4 = 1), the magnitude
bits from 8 down to 1, each kept unless the offset changes sign, and then the better of magnitudes M and M + 1.
Each code is written through the register: shift five bits in on sdi with sclk, then raise sle and keep sclk
still for 400 ns. The code found is stored in the chip's non-volatile memory. After every reset the register
reads it once from nv_code while nv_valid is high, whether nv_valid rises before or after reset is released, and
a later tester write wins. Reset alone gives code 0. doc/trim_register.md gives the register in full.

## Performance

Every row below is from the CI run of a clean clone of commit cc45e88 (`.ci/run`, 2026-12-25), which ended with
SIGNOFF PASS on all four configurations, with the trim benches driving the DAC through the trim register. The worst value over the four corners is given, or over the 8 fixed-seed
mismatch samples at tt where the row names samples. The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 125 C,
resistors and capacitors high), ss_cold (1.62 V, -40 C, high) and ff_cold (1.98 V, -40 C, low).

| Parameter | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Passband gain at 125, 250, 375, 500 kHz, typical | -0.5 to 0.5 dB | -0.166 dB | tt | extracted |
| Passband gain at 125, 250, 375, 500 kHz | -0.5 to 0.5 dB | -0.229 dB | ss_hot | extracted |
| Gain at 1.0 and 1.25 MHz | at most -44 dB | -51.39 dB | ff_cold | extracted |
| Gain at 1.75 and 2.375 MHz | at most -44 dB | -50.18 dB | ff_cold | extracted |
| THD, 100 kHz at 0.8 Vpp differential output | at most -60 dBc | -75.2 dBc | ss_cold | extracted |
| Output offset after trim, -40 to 125 C, 1.62 to 1.98 V | -5 to 5 mV | -2.56 mV | tt sample 6 | extracted, register in Icarus |
| Output offset before trim | reported | -8.49 mV | tt sample 1 | extracted, register in Icarus |
| Rejection of 100 kHz supply ripple | at least 40 dB | 61.1 dB | tt sample 1 | extracted |
| Power at typical | at most 5 mW | 2.74 mW | tt | extracted |
| Start-up after a 1 us supply ramp | at most 5 us | 2.31 us | ss_cold | extracted, register in Icarus |
| Differential phase margin of every OTA | at least 60 deg | 63.6 deg | ss_cold | extracted |
| Common-mode phase margin of every OTA | at least 45 deg | 82.2 deg | ss_hot | extracted |
| Model minus transistors, gain at 500 kHz | -0.2 to 0.2 dB | +0.081 dB | ff_cold | model against extracted |
| OTA gain over 0.3 V a side | at least 59 dB | 60.33 dB | ss_hot | OTA and bias, schematic |
| Output OTA settling 40 ns into phase 1 | at most 100 ppm | 23.2 ppm | ss_hot | biquad_lq and its load, schematic |
| Common-mode error of biquad_lq's OTAs 2 us after a 100 mV step | at most 10 mV | 9.2 mV | ss_cold | biquad_lq and its load, schematic |
| Trim register bench, failures and unknown bits after reset | 0 | 0 and 0 | | register and model in Icarus |
| Trim register after the stock flow: violations, setup and hold slack | 0, at least 0 | 0, +78.39 ns, +0.195 ns | slow and fast libraries, 5% derate | routed register |

The stretch rows are met as well: the gain at 1.0 and 1.25 MHz is below -50 dB at every corner (-51.39 dB at
ff_cold), and THD is below -70 dBc (-75.2 dBc at ss_cold). With section1 and biquad_lq drawn as well, THD at
ss_cold fails the -70 dBc stretch but still meets the -60 dBc row (-65.9 dBc, whole signoff run of commit
6ba29fd). In the 8 mismatch samples the supply rejection lies between 61.1 and 74.3 dB.

The OTA's gain is at least 59.24 dB at the corner crossings outside CI (doc/crossings.md, commit 19b85fb).

## Trim span and step

| Parameter | Worst | Where |
|---|---|---|
| Mean step of one code, from the search | 1.969 to 2.134 mV | tt samples |
| Span at code +15 and -15, every sample | +29.1 and -30.0 mV | tt sample 1 |
| Span at code +15 and -15 | +26.9 and -26.9 mV | ff_cold |
| Smallest step of the DAC's current between codes | 0.986 LSB (0.960 LSB in the samples) | ss_cold (tt sample 7) |

These come from the same CI run. The step moves with the poly resistor of the DAC's replica, so the span is
smallest at ff_cold, where resistors are low. Every code is monotonic, so the search never steps the wrong way.

## Noise

The in-band output noise (0 to 500 kHz) is 987 uV rms differential at tt, which allows an SNR of 49.1 dB
against the 0.8 Vpp differential full scale. This is an estimate from each OTA's .noise in its section's loop,
integrated over the loop bandwidth and folded by the sampling, and the kT/C of every switched capacitor, each
referred to the output with the charge model; ngspice has no periodic noise analysis. biquad_hq's first OTA
(494 uV) and the kT/C of its 50 fF units (309 to 370 uV each) lead. No other corner was estimated. The model
with this noise and every OTA's cubic term gives an SNDR of 49.1 dB over the band for a 0.4 V peak tone at
100 kHz (doc/noise.md, doc/model.md).

## Output common mode

vcm_ref sets vcmo from the supply, and the switched capacitors load it through the divider, so vcmo sits a few
millivolts below vdd/2. Each OTA's CMFB holds its output common mode near vcmo, to within the errors below, which
the cmfb testbench measures on biquad_lq's two OTAs in their section's own load, with trim code 0, at the falling
clk edge 2 us after a 100 mV common-mode step (`signoff sim signoff/filter.toml cmfb`, schematic, commit
e21193b). The larger error of the two OTAs is given.

| Corner | Output - vcmo |
|---|---|
| tt | -3.1 mV |
| ss_hot | -4.8 mV |
| ss_cold | -9.2 mV |
| ff_cold | -1.0 mV |

The trim code moves the common mode of biquad_lq's first OTA, because the trim DAC puts its current into one
folding node: about +3.7 mV a code at ss_cold. In the start-up bench, with trim code +5, the worst OTA ends 6.1
to 11.2 mV from vcmo at 6.05 us, 11.2 mV at ss_cold (CI run of commit 43ba0f9, extracted). The start-up row's
window is 20 mV. In the quiescent filter with its input at mid-supply and trim code 0, the output common mode
sits 0.2 to 5.6 mV above vcmo at the four corners (`make common-mode` on the netlists of the CI run of commit
43ba0f9, doc/common_mode.md), where it sat 8 to 14 mV below vcmo before the cmfb devices were split (CI run of
commit fd54aa4).

## Stopband and aliases at every corner

The model, run with the parameters that the model bench measured at each corner in the same CI run, reads the
whole stopband on a 25 kHz grid (`make corners-report`, doc/corners.md). It agrees with the transistor tones
within 0.1 dB at 1.0 MHz, but reads 0.7 to 1.7 dB lower at 1.75 and 2.375 MHz and 2 to 3 dB lower in the notch
at 1.25 MHz, so its stopband peaks should be taken about 1.7 dB higher on transistors.

| Corner | Worst model gain over 1 to 5 MHz | 1 MHz, model / transistors | 1.25 MHz, model / transistors | 1.75 MHz, model / transistors | 2.375 MHz, model / transistors |
|---|---|---|---|---|---|
| tt | -50.90 dB at 1.950 MHz | -51.68 / -51.67 dB | -66.54 / -64.04 dB | -51.20 / -50.32 dB | -51.78 / -50.49 dB |
| ss_hot | -51.50 dB at 1.900 MHz | -51.89 / -51.92 dB | -66.83 / -63.85 dB | -51.72 / -50.63 dB | -52.60 / -50.95 dB |
| ss_cold | -51.31 dB at 1.925 MHz | -51.81 / -51.84 dB | -66.75 / -64.32 dB | -51.55 / -50.65 dB | -52.35 / -51.00 dB |
| ff_cold | -50.49 dB at 1.975 MHz | -51.55 / -51.45 dB | -66.35 / -64.43 dB | -50.85 / -50.18 dB | -51.23 / -50.23 dB |

The stopband peaks near 1.95 MHz, between the bench's tones. With the full 1.7 dB allowance the worst peak
is about -48.8 dB at ff_cold, inside the -44 dB of the specification but short of the -50 dB stretch there.

A tone near the clock or near twice the clock folds into the passband once sampled, and only the anti-alias RC
stands in its way. Its corner rises from 3.9 MHz at tt to 5.2 MHz at ff_cold, with resistors and capacitors
low. The model drives one 0.1 V tone at a time and reads its alias at 400 kHz:

| Corner | 9.6 MHz (to 400 kHz) | 10.4 MHz (to 400 kHz) | 19.6 MHz (to 400 kHz) | 20.4 MHz (to 400 kHz) |
|---|---|---|---|---|
| tt | -8.6 dB | -9.2 dB | -14.3 dB | -14.7 dB |
| ss_hot | -10.8 dB | -11.4 dB | -16.7 dB | -17.0 dB |
| ss_cold | -10.2 dB | -10.8 dB | -16.0 dB | -16.4 dB |
| ff_cold | -6.6 dB | -7.1 dB | -12.0 dB | -12.3 dB |

Content within 0.5 MHz of 10 MHz therefore reaches the ADC attenuated by only 7 to 11 dB, and near 20 MHz by 12
to 17 dB. The system must keep such content out of the input.

## Response and layout

![Model response at typical](model_response.png)

The model's response at typical parameters (`make model-response`, doc/model.md): the passband lies between
-0.196 and +0.059 dB up to 500 kHz, and the worst stopband gain over 1 to 5 MHz is -50.92 dB, at 1.95 MHz.

![biquad_hq layout](biquad_hq_layout.png)

section1 is 195.2 by 278.6 um, biquad_hq 221.2 by 517.4 um and biquad_lq 223.2 by 522.1 um, each clean in DRC
and matched in LVS (Layout). The figures above take section1 and biquad_lq from their schematics, because three
rows miss with them drawn and THD at ss_cold fails its -70 dBc stretch (below). The clock generator, bias,
references, trim DAC and anti-alias RC are not drawn.

## Not yet met

signoff/pending lists what stays open, and CI prints it:

- Outside CI, the clock phases' edges reach 1.1 to 1.55 ns at three corner crossings against the plan's 1 ns
  (doc/crossings.md).
- The trim DAC puts its current into one folding node of biquad_lq's first OTA, which moves that OTA's output
  common mode by about +3.7 mV a code at ss_cold. The start-up row is met at code +5, and at that rate codes
  above about 8 would leave its 20 mV window (not simulated).
- The sign-off's simulated time was cut by 12.6% against the 20% planned, and its CPU would take 80 to 100
  minutes of wall time on a two-core machine (README, Run time).
- With section1 and biquad_lq simulated from their drawn layouts, start-up does not settle within 6 us (the
  CMFBs' common mode ends 25 to 47 mV from vcmo), the trim step reads 2.72 to 2.87 mV against at most 2.3 mV,
  the output OTA settles to 1447 ppm in 40 ns against 100 ppm, and THD at ss_cold fails the -70 dBc stretch
  while it meets the -60 dBc row (whole signoff run of commit 6ba29fd).
