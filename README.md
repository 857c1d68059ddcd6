# maeellipticsc

maeellipticsc is a fifth-order elliptic switched-capacitor low-pass filter, built as a hard macro for SKY130. It is
clocked at 10 MHz, passes 0 to 500 kHz and rejects 1 MHz up to 1 MHz below the clock by at least 44 dB. Content
within 1 MHz of the clock or its harmonics folds below 1 MHz, and content within 0.5 MHz of them folds into the
passband, which only the anti-alias RC guards (datasheet, Stopband and aliases). It sits ahead of the monitor ADC
of an optical-link transceiver, where it separates pilot tones and power readings from a photodiode signal that
also carries data-rate content. Its response is set by capacitor ratios and the clock, so it does not move with
resistor or capacitor spread, and its output offset is trimmed once on the tester. It works from 1.62 to 1.98 V and
from -40 to 125 C.

```
 inp,inn -> antialias -> section1 -> biquad_hq -> biquad_lq -> outp,outn (to the ADC)
            RC 3.9 MHz    pole 0.8436  Q 5.0        Q 1.1
                                                     ^ first OTA
 clk -> clock_gen -> p1 p1b p1e p2 p2b p2e           |
 iref -> bias -> vbn vbnc vbp vbpc vbt vbcm, itrim   |
 vdd -> vcm_ref -> vcmo = vdd/2, vcmi = vdd/4        |
 trim4..trim0, itrim -> trim_dac -> trimp, trimn ----+
```

A passive RC of res_high_po and MIM attenuates content near the clock by only 7 to 17 dB (datasheet, Stopband and
aliases). Five identical fully differential folded-cascode OTAs with switched-capacitor common-mode feedback
realize a first-order section, a high-Q biquad and a low-Q biquad. Switches at virtual grounds are lvt NMOS devices
on early phases, so the charge is sampled on the bottom plates. The trim DAC puts a current into the folding nodes
of biquad_lq's first OTA, the last OTA whose offset reaches the output.

## Results

The figures below come from the CI run of a clean clone of commit cc45e88 (`.ci/run` with an empty HOME on this
session's machine, 2026-12-25). All four configurations ended with SIGNOFF PASS. Every row of the filter runs with
biquad_hq from its extracted layout (capacitance, parallel fingers merged), its two OTAs drawn as the OTA cell,
and the other blocks, section1 and biquad_lq among them, from their schematics with estimated wire loads
(signoff/pending, filter-on-drawn-sections, says why). section1 and biquad_lq are judged drawn in their own
configurations. The rows of the block testbenches (trim DAC, OTA, CMFB, switch) run on schematics alone, and the
logic and flow rows on the trim register. The worst value over the four corners is given, and over the 8
fixed-seed mismatch samples at tt where the row names samples.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Passband gain at 125, 250, 375, 500 kHz, typical (function_tt) | -0.5 to 0.5 dB | -0.166 dB | tt | filter, biquad_hq extracted | met |
| Passband gain at 125, 250, 375, 500 kHz (passband_gain) | -0.5 to 0.5 dB | -0.229 dB | ss_hot | filter, biquad_hq extracted | met |
| Gain at 1.0 and 1.25 MHz (stopband_gain) | at most -44 dB | -51.39 dB | ff_cold | filter, biquad_hq extracted | met, and the -50 dB stretch |
| Gain at 1.75 and 2.375 MHz (stopband_extra, own row) | at most -44 dB | -50.18 dB | ff_cold | filter, biquad_hq extracted | met |
| THD, 100 kHz at 0.8 Vpp differential (thd) | at most -60 dBc | -75.2 dBc | ss_cold | filter, biquad_hq extracted | met, and the -70 dBc stretch |
| Offset after trim, -40 to 125 C, 1.62 to 1.98 V (offset_trimmed) | -5 to 5 mV | -2.56 mV | tt sample 6 | filter, biquad_hq extracted, register in Icarus | met |
| Offset before trim (offset_untrimmed) | reported, -25 to 25 mV | -8.49 mV | tt sample 1 | filter, biquad_hq extracted, register in Icarus | reported |
| Rejection of 100 kHz supply ripple (psrr) | at least 40 dB | 61.1 dB | tt sample 1 | filter, biquad_hq extracted | met |
| Power at typical (power_tt) | at most 5 mW | 2.74 mW | tt | filter, biquad_hq extracted | met |
| Differential phase margin, every OTA, both switch states (dm_phase_margin) | at least 60 deg | 63.6 deg | ss_cold | filter, biquad_hq extracted | met |
| Common-mode phase margin, every OTA (cm_phase_margin) | at least 45 deg | 82.2 deg | ss_hot | filter, biquad_hq extracted | met |
| Start-up from a 1 us supply ramp (startup) | at most 5 us | 2.31 us | ss_cold | filter, biquad_hq extracted, register in Icarus | met |
| Code the register loads from storage in the start-up run (startup_register_code, own row) | exactly +5 | +5 | every corner | register in Icarus | met |
| Model minus transistors at 500 kHz (model_agreement) | -0.2 to 0.2 dB | +0.081 dB | ff_cold | model against the filter, biquad_hq extracted | met |
| Trim register bench around the model (logic_bench, logic_reset) | no failure, no unknown bit | 0 and 0 | Icarus | register and model | met |
| Trim register through the stock flow (flow_violations, flow_setup_slack, flow_hold_slack) | no violation, no negative slack | 0, +78.39 ns, +0.195 ns | slow and fast, 5% derate | routed register | met |
| Trim step from the search (trim_step, own row) | 1.75 to 2.3 mV | 1.969 to 2.134 mV | tt samples | filter, biquad_hq extracted | met |
| Trim span at code +15 and -15, every sample (own rows) | at least 25 mV each way | 29.1 and -30.0 mV | tt sample 1 | filter, biquad_hq extracted | met |
| Trim span at code +15 and -15 (own rows) | at least 25 mV each way | 26.9 and -26.9 mV | ff_cold | filter, biquad_hq extracted | met |
| Smallest trim DAC step (trim_monotonic, own rows) | at least 0.5 LSB | 0.986 LSB, 0.960 LSB in the samples | ss_cold, tt sample 7 | trim DAC and bias | met |
| OTA gain over 0.3 V a side (ota_gain, own row) | at least 59 dB | 60.33 dB | ss_hot | OTA and bias | met |
| Common mode of biquad_lq's two OTAs 2 us after a 100 mV step (cmfb_common_mode, own row) | at most 10 mV from vcmo | 9.22 mV | ss_cold | biquad_lq and its load | met |
| Output OTA settling 40 ns into phase 1 (ota_settling, own row) | at most 100 ppm | 23.2 ppm | ss_hot | biquad_lq and its load | met |
| Switch settling to vcmo (tg_settling, own row) | at most 1000 ppm | 134 ppm | ss_cold | one K5 branch | met |
| biquad_hq alone against its charge model (hq_gain) | -0.2 to 0.2 dB | +0.098 dB | ff_cold | biquad_hq extracted (Magic's netlist) | met |
| K6 to CA as extracted (k6_ratio, own row) | within 1% of 0.1998 | +0.17% | ff_cold | biquad_hq extracted (Magic's netlist) | met |
| Halves' coupling to the ripple nets as extracted (ripple_imbalance, own row) | at most 100 aF | 38.3 aF | tt | biquad_hq extracted (Magic's netlist) | met |
| biquad_lq alone against its charge model (lq_gain, own row) | -0.2 to 0.2 dB | -0.132 dB | ff_cold | biquad_lq extracted (Magic's netlist) | met |
| Halves' coupling to the ripple nets (ripple_imbalance, own row) | at most 100 aF | 27.0 aF | tt | biquad_lq extracted (Magic's netlist) | met |
| section1 alone against its charge model (s1_gain, own row) | -0.2 to 0.2 dB | +0.058 dB | ss_hot | section1 extracted (Magic's netlist) | met |
| Halves' coupling to the ripple nets (ripple_imbalance, own row) | at most 100 aF | 22.8 aF | tt | section1 extracted (Magic's netlist) | met |
| Nets that reach no device, only couplings (floating_metal, own row) | none | 0 in each section | every corner | each section extracted (Magic's netlist) | met |

Each drawn section is clean in DRC and matches its schematic in LVS in the same run, and the four planted faults
were caught: the CMFB's refresh switches with vcmo and vbcm swapped in the cell and in the OTA cell's layout
(cmfb_common_mode), the OTA's cascodes at 0.15 um in the schematic and in the OTA cell's layout (ota_gain), the
loaded flag that reset does not clear (logic_bench) and a switch phase in biquad_hq's layout (LVS).
doc/model-fault.md shows that the OTA fault moves the model's figures. doc/datasheet.md collects the figures for
the integrator.

![Response](doc/response.png)

The line is the charge model of the capacitor script at tt with ideal OTAs and the 3.9 MHz anti-alias RC. The
points are the transistor-level gains of the passband and stopband records of the CI run of commit d8d45fe
(`make plots` draws the figure again from the last run). In the passband the points lie within 0.25 dB of the
model, and below it at 125 and 500 kHz, mostly from the OTAs' finite gain (doc/passband-budget.md).

Open items, with their reasons, are listed in signoff/pending, which CI prints.

## Getting started

You need the project's sign-off command `signoff`, ngspice 45 with its shared library (libngspice) and its
d_cosim Icarus bridge, Icarus Verilog 13, Magic, Yosys, OpenROAD and OpenSTA, OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A) and Python 3.11. `signoff` is the project's sign-off tool: only a last line of
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the list in signoff/pending.

Run the filter at typical and print its response (the passband and stopband records at tt, about 8 minutes):

```
make response
```

Run the tests:

```
make test
```

Both commands install the Python packages they need (requirements.txt). CI runs `.ci/run`, which calls
`make test`, draws and extracts the three sections with `make extract`, then runs `signoff run` on the configurations in
signoff/ side by side, the filter's on every core and each drawn section's on two, each timed by GNU time, and prints
signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, common mode within 0.1 V of vdd/2, 0.8 Vpp differential full scale |
| outp, outn | out | differential output at a common mode of vdd/2, drives the ADC's 1 pF a side |
| clk | in | 10 MHz clock, 50% duty cycle; phase 1 is clk high |
| iref | in | 10 uA reference current into the pin |
| trim4 | in | trim sign: 1 moves the output negative |
| trim3 to trim0 | in | trim magnitude, about 2.06 mV of output a step at tt without mismatch (30.9 mV at code +15) |
| vdd, vss | supply | 1.62 to 1.98 V |

The output is exact at the end of phase 1, when biquad_lq's output integrator has taken its charge. The ADC must
sample at the falling edge of clk. In phase 2 the output moves with the input through the unswitched
capacitors, and the charge model shows a sample taken there seeing the stopband rise to about -45 dB near 2.4 MHz.

## Offset trim

The tester shorts the input, measures the differential output offset at 27 C and 1.8 V, and finds the code by
successive approximation. It decides the sign at magnitude zero (a positive offset takes trim4 = 1), tries the
magnitude bits from 8 down to 1, keeping each one unless the offset changes sign, and finally keeps the better
of magnitudes M and M + 1. The code is then held. `filtertools/trim_search.py` is that procedure, and the trim
bench runs it on the transistor-level filter with the trim register in Icarus driving the DAC (d_cosim): the
tester writes each code through sclk, sdi and sle, and the register reloads the chosen code from nv_code after
each reset at the ends of temperature. d_cosim runs Icarus once an ngspice process, so each part of a sample runs
in a process of its own with one seed (design-failure note on the trim register under d_cosim). With ngspice's
trtol kept at 7 under the register, the 8 samples through the register read every offset within 0.17 mV and
every span within 0.21 mV of the same samples with ideal code sources on the DAC's pins (`TRIM_REGISTER=1
signoff sim signoff/filter.toml trim --samples 8` with the sources of commit 54ce4c5, against the CI run of commit
43ba0f9), and trim_span at the four corners within 0.03 mV.

## Verification

Every bench is a plain ngspice deck under benches/, or a Python command, and `signoff` runs it at the corners of
the specification. The post scripts in filtertools/ sample the output once a clock period at the falling edge of
clk and measure gain and harmonics by coherent DFT, or, where the record starts while biquad_hq's ring from the
tones' onset is still there (passband, stopband, hq_response), by a least-squares fit of the tones together with
that decaying mode (filtertools/modefit.py; design-failure note on the fitted ring).

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 125 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |

Every block has its own testbench in benches/blocks, and `make blocks CORNER=ss_hot` runs them all at one corner.
`make crossings` runs the shortest of them at the crossings of the ranges that the four corners leave out, outside
CI, and writes doc/crossings.md.

### Run time

Each run is one ngspice process on one thread. `.ci/run` signs off the four configurations side by side, the
filter's on every core and each drawn section's on two, and times each `signoff run` with GNU time. The figures
below come from clean-clone runs of `.ci/run` with an empty HOME on the 8-core machine of the session named, each
timed whole by `env time -v`.

| Clean-clone .ci/run | Wall time | CPU (user and system) | filter.toml | biquad_hq.toml | biquad_lq.toml | section1.toml |
|---|---|---|---|---|---|---|
| commit 6977316, shared/ beside the clone (this session) | 26.5 min | 173.9 min | 25.8 min, 151.8 CPU min | 7.7 min, 8.7 | 7.3 min, 8.5 | 4.2 min, 4.1 |
| commit 6977316, no shared/ beside it, lock not compared (this session) | 24.6 min | 160.2 min | 24.0 min, 140.1 CPU min | 7.1 min, 7.8 | 6.9 min, 7.8 | 3.8 min, 3.8 |
| commit cc45e88 (last session) | 29.3 min | 198.6 min | 28.5 min, 170.9 CPU min | 9.8 min, 11.0 | 9.1 min, 10.9 | 4.9 min, 5.0 |
| commit 1baa26f (last session) | 28.0 min | 186.0 min | 27.0 min, 164.3 CPU min | 8.0 min, 7.6 (ss_cold failed) | 7.6 min, 8.7 | 4.3 min, 4.4 |
| commit df3d04b (the session before) | 25.8 min | 171.6 min | 25.1 min | 6.2 min | | |

The run of commit 1baa26f failed: biquad_hq's operating point at ss_cold did not converge in gmin stepping, and
five reruns of the same deck converged. The section benches now hold the OTA outputs, virtual grounds and CMFB
nodes for the operating point. The two new configurations add 15.9 CPU minutes and fit beside the filter's tail,
so the wall time grew by 3.5 minutes over the run of commit df3d04b, part of it the machine's own drift between
sessions. ngspice 45's rusage gives analysis and elapsed times from the wall clock, so the time of each run below
is read from its files, from its deck or command line to its log's last write (`python3 scripts/bench_times.py`),
and with up to fourteen runs on the eight cores these times run long against the CPU that GNU time gives.

| Bench | Simulated | Runs | s at tt | Longest s (where) | Minutes |
|---|---|---|---|---|---|
| passband | 14 us, record from 6 us with the ring fitted out | 4 corners | 223 | 353 | 17.2 |
| stopband | 13 us, record from 5 us with the ring fitted out | 4 corners | 217 | 345 | 17.0 |
| thd | 35 us | 4 corners | 479 | 728 | 35.3 |
| psrr | 22 us | 8 samples | 156 | 170 | 20.5 |
| power | 5 us | tt | 42 | 42 | 0.7 |
| startup, register in Icarus | 6 us | 4 corners | 51 | 94 | 3.9 |
| stability | AC, both switch states | 4 corners | 54 | 115 | 6.4 |
| trim | about 50 us | 8 samples | 557 | 564 | 66.0 |
| trim_span | 13 us | 4 corners | 100 | 201 | 8.7 |
| model, block runs and an 8 us record | 8 us | 4 corners | 72 | 125 | 6.0 |
| cmfb, biquad_lq alone | 2 us | 4 corners | 66 | 68 | 4.5 |
| logic, flow | Icarus, OpenROAD | 1 each | 2, 79 | 79 | 1.4 |
| trim_dac, ota, ota_settling, tg | DC, AC and short transients | 18 | | 196 (ota_settling) | 4.7 |
| hq_response (biquad_hq.toml) | biquad_hq alone, 13 us | 4 corners | 243 | 319 | 16.9 |
| lq_response (biquad_lq.toml) | biquad_lq alone, 11 us | 4 corners | 231 | 304 | 17.3 |
| s1_response (section1.toml) | section1 alone, 11 us | 4 corners | 104 | 178 | 8.3 |
| sum, faults left out | | | | | 234.8 |

The whole filter's simulated time, counted from the decks and benches with the start-up run at its cost a
microsecond, fell from 1071 to 936 us, 12.6%, in the last session (doc/run-time.md). With section1 and biquad_lq
drawn in the filter, a run of the passband at tt took 7% and 17% more CPU (layout document, the filter on the
drawn sections), so the whole filter would cost about a quarter more once they are listed there.

The two runs of commit 6977316 differ by 13.7 CPU minutes (8.6%) on one machine with the same sources, so a saving
smaller than that needs runs side by side. On two cores their CPU would take 80 to 87 minutes of wall time, and
that of commit cc45e88 about 100, near CI's 120-minute limit, and more on a slower machine. This stands in
signoff/pending as cpu-budget.

## Layout

The three sections of the signal path are drawn in Magic from the kit's device generators (`make layout`, into
build/layout). The OTA with its CMFB is one cell of its own (layout/ota.tcl, with every device size in one table at
its top), and each section has one script that places its arrays, its switches and its OTA cells:
layout/section1.tcl (one OTA), layout/biquad_hq.tcl and layout/biquad_lq.tcl (two each, with the trim inputs on
biquad_lq's first OTA's folding nodes). The scripts share the track procedures of layout/tracks.tcl. Each section
is clean in the kit's KLayout deck and in Magic's full rules and matches its schematic in LVS, and each has its own
configuration (signoff/section1.toml, signoff/biquad_hq.toml, signoff/biquad_lq.toml) whose bench simulates its
extracted netlist alone at the four corners: its gain at 125 to 500 kHz against the charge model of its designed
capacitors with ideal amplifiers (s1_gain, hq_gain, lq_gain) and the largest difference between the halves'
couplings to the supply, biases, clocks and references (ripple_imbalance). biquad_hq adds its K6 to CA ratio as
extracted (k6_ratio). All but hq_gain are rows of the project's own. The layout document gives the floorplans, the
cell, the arrays, the track plan and the extracted figures of each section.

The filter's rows run on biquad_hq's extraction with the parallel fingers of each device merged into one
multi-finger device (`make extract`, python3 -m filtertools.merge_fingers, into build/extracted). A drawn finger is
one transistor in Magic's netlist, and the merged netlist holds 90 transistors with every capacitance kept, so the
whole filter simulates in about three quarters of the time (the model bench's filter record at tt took 136 s of
CPU against 182 s, side by side on copies of commit 424f83b). A device of nf fingers carries exactly the current of
nf single fingers in the kit's models (14 fingers of 10 um against one device of nf = 14 and 140 um, checked with an
operating point at tt), and the model bench's record at tt moved by 0.002 dB between the two netlists. The dummies
with every terminal on one net are left out. `make extract` merges section1 and biquad_lq the same way (49 and 98
transistors). The sections' own configurations keep Magic's own netlists for their rows.

section1 and biquad_lq stay schematic in the filter's configuration, with their estimated wire loads. With both
listed as drawn cells, a whole signoff run of a clean clone of commit 6ba29fd met every row but start-up (the
CMFBs' common mode ends 25 to 47 mV from vcmo), trim_step (2.72 to 2.87 mV, because biquad_lq's sum1 wiring raises
the gain from its first OTA's offset to the output), ota_settling (1447 ppm at ss_hot behind the drawn wiring) and
the -70 dBc THD stretch, which failed at ss_cold (-65.9 dBc, inside the -60 dBc row). signoff/pending holds this as
filter-on-drawn-sections, and the layout document and the design-failure notes give the figures. LVS compares each
drawn section against a copy of its schematic less the wire loads, which `make layout` writes into build/lvs.

## Model, trim register and noise

The real-number model in model/ steps each section's charge equations once a clock phase, with each OTA's gain,
settling error and offset and the capacitors of the netlists (biquad_hq's extracted ratios). The model bench
measures those parameters at every corner, runs the model and a transistor record of the whole filter with the
same 500 kHz input, and prints their difference (model_agreement). `make model-response` and `make model-sndr`
write its 0 to 5 MHz response and its long-record SNDR to doc/model.md, and `make corners-report` the model's
stopband and alias rejection at every corner to doc/corners.md.

The trim register (rtl/trim_reg.sv, doc/trim_register.md) holds the code, takes the tester's writes and reloads
the stored code after every reset. Its testbench in benches/logic runs around the model in Icarus (`make logic`),
and `make flow` takes it through the stock OpenROAD flow for sky130hd (flow/). The startup bench drives the
trim DAC through the register under ngspice's d_cosim.

`make noise` estimates the in-band output noise from each OTA's .noise and the kT/C of every switched capacitor
(doc/noise.md), because ngspice has no periodic noise analysis. doc/datasheet.md collects the figures for the
integrator.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block. Most are hand-written. The device lines of ota.spice and bias.spice were first typed out by a throwaway script and have been edited by hand since. The capacitor blocks of s1_core, hq_core and lq_core are written by `python3 -m filtertools.capacitors --write`, and say so |
| benches/ | ngspice testbenches and their shared fixture, block testbenches in benches/blocks, the trim register's Icarus testbench in benches/logic |
| filtertools/ | capacitor script and charge model, record reading, coherent DFT, post scripts, trim search and trim bench, the model, logic and flow benches, the noise estimate and the reports |
| model/ | the real-number SystemVerilog model of the cascade |
| rtl/ | the trim register in SystemVerilog |
| flow/ | the stock OpenROAD flow's settings and the trim register's SDC |
| layout/ | the Magic scripts that draw the OTA cell, section1, biquad_hq and biquad_lq, and their shared track procedures |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| tests/ | unit tests, test inputs in tests/cases and planted faults in tests/faults |
| doc/ | design review, design notes, the layout and failures met on the way |
