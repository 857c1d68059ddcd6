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
