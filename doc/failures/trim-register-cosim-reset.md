# Trim register under d_cosim across a reset

The trim sample resets ngspice at -40 and 125 C, and after each reset the code must be reloaded through the
register's nv_code and nv_valid, as in the product. The register would run in Icarus inside ngspice's d_cosim
model. A counter driven by a clock and a reset was run through d_cosim, then the same transient was run again
after an ngspice `reset` (`make cosim-reset`, ngspice 45 and Icarus 13 on this machine).

The first run counts correctly. After the reset, d_cosim reports "mismatched XSPICE/co-simulator input counts:
2/0" and "output counts: 3/0", Icarus prints "This VVP simulation has already run and can not be reused", and the
transient hangs until the script stops it. Icarus's simulation library runs once in a process, and d_cosim loads
it once, so a circuit that ngspice resets can't restart its Verilog.

There is no fix inside the project short of splitting each trim sample into separate ngspice processes, which
would also have to repeat the same mismatch draw in each. The trim bench therefore keeps its ideal code sources,
and the item stands in signoff/pending with a reason that starts with 'tool:'. The register's reload after a warm
reset is checked in the logic bench, and the startup bench, one run with no reset, drives the trim DAC through
the register.

## One ngspice process a part, and what it costs

A later run split the trim sample as above (`filtertools/trim_bench.py --register`, or `TRIM_REGISTER=1`, and
`make trim-register`; working tree after commit 5191ba8). Each part of the sample, the search, hold and span at
27 C and each end of temperature, loads the one deck with the register (benches/trim_register_tester.sp) in a
Python process of its own, so d_cosim starts Icarus once in each. A short run in shared ngspice showed first
that a reset before the first analysis and mid-run `alter`s of the register's input sources between stops
leave d_cosim working (a counter through d_cosim counted the clk edges after a reset release written by
`alter`). The tester writes each code on sclk and sdi, sign bit first, and raises sle; at each end storage
offers the chosen code with nv_valid high and the register loads it after its reset, and the bench reads
back the code on the DAC's pins after every write and at every reading. The quiescent starts still come from an
operating point of the deck with ideal code sources, because an operating point followed by a reset would
leave d_cosim unable to run.

It works, and it is slow. trim_span at tt through the register took 563 s, against 160 s with ideal code
sources (`signoff sim`, one run each on an otherwise lightly loaded machine), and read +30.970 and -30.975 mV
against +31.048 and -31.013 mV; its code-0 reading was -0.445 mV against -0.319 mV with the same circuit
state, a difference of the time steps alone.

The cause is ngspice's time step, not Icarus. 2 us of the trim deck at tt, run in batch:

| Deck | Time points | Newton iterations | Seconds |
|---|---|---|---|
| ideal code sources | 2,498 | 11,896 | 31.3 |
| register, its clk from the filter's clock | 8,481 | 30,926 | 74.0 |
| register with its clk input held low | 8,481 | 30,889 | 69.2 |
| ideal code sources and one adc_bridge on a grounded source, nothing else digital | 8,481 | 30,887 | 64.9 |

With any XSPICE event-driven instance in the circuit, ngspice takes its time steps within the first 10 ns
after each clock edge about six times shorter (median 0.045 ns against 0.27 ns over 0.5 to 1 us), in each of the
three variants above. The trim samples are a third of the sign-off's run time already, so the trim and trim_span
benches of the sign-off keep ideal code sources, and the item stays in signoff/pending with a reason that
starts with 'tool:'. `make trim-register` runs the span at tt and two trim samples through the register
outside the sign-off.

Two trim samples through the register (`TRIM_REGISTER=1 signoff sim signoff/filter.toml trim --samples 2`, on a
clone of commit 228df71, at the lowest priority while the CI run of that commit held every core) were stopped
by the bench's time limit during their search, so no trim figure comes from that mode yet. Their first readings
differ from those with ideal code sources by more than the time steps explain at tt: the untrimmed offsets read
-10.528 and +5.710 mV against -10.676 and +6.359 mV, and sample 2 read -9.812 mV at code -8 against -8.694 mV.
Either the register's deck does not draw quite the same mismatch as the ideal sources' deck, or the time steps
move the offset that much in a sample; this was not looked into further. Within one mode every part loads one
deck, so the search and the ends of a sample share their draw either way.

The extra time points came from ngspice lowering trtol to 1 whenever the circuit holds an XSPICE instance
(design-failure note on the start-up run's time step). The trim bench now sets xtrtol to 7, and the register's
trim_span at tt took 134 s of CPU against 105 s with ideal code sources, one after the other on the working
tree after commit 39025be, reading +31.040 and -31.045 mV against +31.048 and -31.013 mV.

The extra time points came from ngspice itself, which lowers trtol from 7 to 1 for the whole circuit whenever an
XSPICE instance is present (design-failure note on the start-up run's time step). With `set xtrtol=7` the trim
bench's register mode costs about 1.3 times the ideal code sources at tt, and the sign-off's trim and trim_span
benches now run through the register (`--register`). Eight samples through the register read every offset within
0.17 mV and every span within 0.21 mV of the same samples with ideal code sources (register mode of commit
54ce4c5 through `signoff sim`, against the CI run of commit 43ba0f9), and
trim_span at the four corners within 0.03 mV, so the earlier differences came from the time steps at trtol 1.
