# maeellipticsc

maeellipticsc is a fifth-order elliptic switched-capacitor low-pass filter, built as a hard macro for SKY130. It is
clocked at 10 MHz, passes 0 to 500 kHz and rejects 1 MHz and above by at least 44 dB. It sits ahead of the monitor
ADC of an optical-link transceiver, where it separates pilot tones and power readings from a photodiode signal
that also carries data-rate content. Its response is set by capacitor ratios and the clock, so it does not move
with resistor or capacitor spread, and its output offset is trimmed once on the tester. It works from 1.62 to
1.98 V and from -40 to 125 C.

```
 inp,inn -> antialias -> section1 -> biquad_hq -> biquad_lq -> outp,outn (to the ADC)
            RC 3.9 MHz    pole 0.8436  Q 5.0        Q 1.1
                                                     ^ first OTA
 clk -> clock_gen -> p1 p1b p1e p2 p2b p2e           |
 iref -> bias -> vbn vbnc vbp vbpc vbt vbcm, itrim   |
 vdd -> vcm_ref -> vcmo = vdd/2, vcmi = vdd/4        |
 trim4..trim0, itrim -> trim_dac -> trimp, trimn ----+
```

A passive RC of res_high_po and MIM removes content near the clock. Five identical fully differential
folded-cascode OTAs with switched-capacitor common-mode feedback realize a first-order section, a high-Q biquad
and a low-Q biquad. Switches at virtual grounds are lvt NMOS devices on early phases, so the charge is sampled
on the bottom plates. The trim DAC puts a current into the folding nodes of biquad_lq's first OTA, the last OTA
whose offset reaches the output.

## Results

The figures below come from `signoff run signoff/filter.toml` on commit 2a02020, run on the development machine
on 2026-12-24. Every figure is from the schematic with estimated wire loads; nothing is drawn or extracted yet. The
worst value over the four corners is given, and over the 8 fixed-seed mismatch samples at tt where the row
names samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Passband gain at 125, 250, 375, 500 kHz, typical | -0.5 to 0.5 dB | -0.181 dB | tt | met |
| Passband gain at 125, 250, 375, 500 kHz | -0.5 to 0.5 dB | -0.254 dB | ss_hot | met |
| Gain at 1.0 and 1.25 MHz | at most -44 dB | -51.80 dB | ff_cold | met, and the -50 dB stretch |
| Gain at 1.75 and 2.375 MHz (own row) | at most -44 dB | -50.28 dB | ff_cold | met |
| THD, 100 kHz at 0.8 Vpp differential | at most -60 dBc | -72.5 dBc | ss_cold | met, and the -70 dBc stretch |
| Offset after trim, -40 to 125 C, 1.62 to 1.98 V | -5 to 5 mV | 2.66 mV | tt, sample 2 | met |
| Offset before trim | reported (-25 to 25 mV) | 20.2 mV | tt, sample 4 | reported |
| Rejection of 100 kHz supply ripple | at least 40 dB | 61.6 dB | tt, sample 7 | met |
| Power at typical | at most 5 mW | 2.27 mW | tt | met |
| Differential phase margin, every OTA, both switch states | at least 60 deg | 67.5 deg | ss_cold | met |
| Common-mode phase margin, every OTA | at least 45 deg | 83.9 deg | ff_cold | met |
| Start-up from a 1 us supply ramp | at most 5 us | 3.60 us | ss_cold | met |
| Trim span at code +15 and -15 (own rows) | at least 25 mV each way | 27.3 and -25.5 mV | ff_cold | met |
| Trim step, from the search (own row) | 1.6 to 2.4 mV | 1.01 mV | tt, sample 2 | missed |
| Model agreement, logic, flow | | | | not built |

![Response](doc/response.png)

The line is the charge model of the capacitor script at tt with ideal OTAs and the 3.9 MHz anti-alias RC. The
points are the transistor-level gains of the passband and stopband records of the same run (`make plots` draws
the figure again from the last run). The transistor passband lies 0.1 to 0.2 dB below the model, mostly from the
OTAs' finite gain.

Open items, with their reasons, are listed in signoff/pending, which CI prints. The in-band noise figure is not
computed yet.

## Getting started

You need the project's sign-off command `signoff`, ngspice 45 with its shared library (libngspice), the SKY130
PDK under `$PDK_ROOT` (sky130A) and Python 3.11. `signoff` is the project's sign-off tool: only a last line of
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
`make test` and then `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, common mode within 0.1 V of vdd/2, 0.8 Vpp differential full scale |
| outp, outn | out | differential output at a common mode of vdd/2, drives the ADC's 1 pF a side |
| clk | in | 10 MHz clock, 50% duty cycle; phase 1 is clk high |
| iref | in | 10 uA reference current into the pin |
| trim4 | in | trim sign: 1 moves the output negative |
| trim3 to trim0 | in | trim magnitude, about 2 mV of output a step at tt without mismatch (30.5 mV at code +15) |
| vdd, vss | supply | 1.62 to 1.98 V |

The output is exact at the end of phase 1, when biquad_lq's output integrator has taken its charge. The ADC must
sample at the falling edge of clk. In phase 2 the output moves with the input through the unswitched
capacitors, and the charge model shows a sample taken there seeing the stopband rise to about -45 dB near 2.4 MHz.

## Offset trim

The tester shorts the input, measures the differential output offset at 27 C and 1.8 V, and finds the code by
successive approximation. It decides the sign at magnitude zero (a positive offset takes trim4 = 1), tries the
magnitude bits from 8 down to 1, keeping each one unless the offset changes sign, and finally keeps the better
of magnitudes M and M + 1. The code is then held. `filtertools/trim_search.py` is that procedure, and the trim
bench runs it on the transistor-level filter.

## Verification

Every bench is a plain ngspice deck under benches/, or a Python command, and `signoff` runs it at the corners of
the specification. The post scripts in filtertools/ sample the output once a clock period at the falling edge of
clk and measure gain and harmonics by coherent DFT.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 125 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |

### Run time

Each run is one ngspice process on one thread, and `signoff run` keeps about eight of them going at once. The
times below are the wall time of each run in the same `signoff run` of commit 2a02020 on an 8-core machine, with
eight runs sharing the cores, so they are close to CPU time (`python3 scripts/bench_times.py` prints them from the
build folder).

| Bench | Simulated | Runs | s at tt | Longest s (corner) |
|---|---|---|---|---|
| passband | 30 us | 4 corners | 251 | 840 (ff_cold) |
| stopband | 30 us | 4 corners | 259 | 837 (ff_cold) |
| thd | 35 us | 4 corners | 307 | 925 (ff_cold) |
| psrr | 30 us | 8 samples | 246 | 291 |
| power | 5 us | tt | 44 | 44 |
| startup | 10 us | 4 corners | 90 | 231 (ff_cold) |
| stability | AC | 4 corners | 26 | 33 |
| trim | about 102 us | 8 samples | 948 | 973 |
| trim_span | 21 us | 4 corners | 157 | 475 (ff_cold) |

The simulator runs the whole filter at about 8.3 s a simulated microsecond at tt, and at about 28 s a microsecond
at ff_cold, where the run takes 1.5 times as many time points and far longer for each; the cause has not been looked into. The runs add up to 269 minutes, and the spec group of
`signoff run` took 39 minutes of wall time. A whole `.ci/run` on a clean clone of commit 25a5c1d, with an empty HOME, took 42.0 minutes of wall time
(265 CPU minutes) and ended in SIGNOFF OPEN. That is over the 30 minutes CI aims at. The eight trim samples
(about 16 minutes each) and the ff_cold runs set it.

## Layout

biquad_hq is drawn in Magic from the kit's device generators by layout/biquad_hq.tcl (`make layout`, into
build/layout). It is clean in the kit's KLayout deck and in Magic's full rules and matches its schematic in LVS.
signoff/biquad_hq.toml judges it, with the hq_response bench simulating its extracted netlist alone at the four
corners: its gain at 125 to 500 kHz against its charge model (hq_gain) and its K6 to CA ratio as extracted
(k6_ratio, a row of the project's own). doc/layout.md gives its floorplan, arrays, track plan and extracted
figures.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block. Most are hand-written. The device lines of ota.spice and bias.spice were first typed out by a throwaway script and have been edited by hand since. The capacitor blocks of s1_core, hq_core and lq_core are written by `python3 -m filtertools.capacitors --write`, and say so |
| benches/ | ngspice testbenches and their shared fixture, block testbenches in benches/blocks |
| filtertools/ | capacitor script and charge model, record reading, coherent DFT, post scripts, trim search and trim bench |
| layout/ | the Magic script that draws biquad_hq |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| tests/ | unit tests, test inputs in tests/cases and planted faults in tests/faults |
| doc/ | design review, design notes, the layout and failures met on the way |
