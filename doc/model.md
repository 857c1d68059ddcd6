<!-- written by python3 -m filtertools.model_report (make model-response, make model-sndr); edit the generator -->
# Real-number model

The real-number model (model/) steps each section's charge equations once a clock phase, with the OTA gain, settling
error and offset of each amplifier and the capacitors of the netlists. Its input comes through the anti-alias RC,
integrated on a 1 ns step, with section1's C2 sharing charge with it at the start of phase 1, and the output is sampled
at the falling clk edge. The model bench (`signoff sim signoff/filter.toml model --corner CORNER`) compares it with
the transistor-level filter at 500 kHz at each corner.

You compile it with `iverilog -g2012` from model/charge_pkg.sv, the section files and
model/elliptic_lowpass_model.sv, whose ports are these:

| Port | Direction | Type | Meaning |
|---|---|---|---|
| clk | input | logic | 10 MHz clock, phase 1 while high |
| vin | input | real | differential input (V) |
| trim[4:0] | input | logic | trim code, trim[4] set for a negative code, trim[3:0] the magnitude |
| vout | output | real | differential output (V), sampled at the falling clk edge |

Every parameter is a plusarg with a typical default, and a value that does not read as a number stops the run:

| Plusarg | Meaning |
|---|---|
| +s1_c1 ... +lq_cb | capacitors in fF, named as in the capacitor blocks of the section netlists |
| +s1_gain, +hq1_gain, +hq2_gain, +lq1_gain, +lq2_gain | OTA DC gain (V/V) |
| +s1_settling ... +lq2_settling | fraction of each phase's step left unsettled |
| +s1_offset ... +lq2_offset | OTA input-referred offset (V), at the virtual ground |
| +s1_cubic ... +lq2_cubic | cubic term c of the OTA, whose input is vout (1 + c vout^2) / gain (1/V^2) |
| +aa_r_ohm, +source_r_ohm, +aa_cdiff_ff, +aa_ccm_ff, +aa_step_ns | anti-alias leg and source resistance, its capacitors and the integration step |
| +trim_step_mv | output shift of one trim step (mV) |
| +noise_uv, +noise_seed | rms of the white noise added to each output sample (uV) and its seed |

model/tb_record.sv drives the model from a file of input values and writes the output at every falling clk edge.

Typical parameters are those that the model bench measured at tt: OTA gain 2043.5 (66.21 dB), settling
error 1e-08, offset 0 V, cubic term 0.09648 /V2 and an anti-alias leg of 2000.6 Ohm, with the
designed capacitors of every section.

<!-- begin response -->
## Response

The response was run at commit 8a97d64 with `make model-response`: 199 tones of
1 mV peak on a 25 kHz grid from 25 kHz to
4.975 MHz in one record, read by coherent DFT over 2000 output samples after
1000 periods of settling, with the cubic term left out. The passband gain lies between
-0.196 and +0.059 dB up to 500 kHz, and the worst stopband gain over 1 to
5 MHz is -50.92 dB, at 1.95 MHz.

![Model response](model_response.png)

| Frequency (kHz) | Gain (dB) |
|---|---|
| 125 | -0.098 |
| 250 | -0.058 |
| 375 | -0.085 |
| 500 | -0.183 |
| 1000 | -51.687 |
| 1250 | -66.558 |
| 1750 | -51.221 |
| 2375 | -51.811 |
| 3900 | -61.066 |
| 4975 | -95.264 |
<!-- end response -->

<!-- begin sndr -->
## Long-record SNDR

The SNDR was run at commit 165c302 with local changes with `make model-sndr`: one coherent tone (41 cycles in
4096 output samples, after 1000 periods of settling) through the model with every OTA's cubic term
and white output noise drawn from seed 7, 3120.9 uV rms a sample, so that 986.9 uV rms
falls in the band (the in-band estimate of make noise, total_rms_v of noise.json). The noise is an estimate from .noise and kT/C, because ngspice has no periodic noise
analysis. The SNDR is 49.14 dB over DC to 500 kHz, for a 0.4 V peak differential input at 100.098 kHz. Without the noise, the cubic terms alone give 102.67 dB.
<!-- end sndr -->
