# Trim register

The trim register (rtl/trim_reg.sv) holds the 5-bit offset trim code and drives trim4 to trim0 of the trim DAC.
It runs on clk, which runs whenever the filter does. After reset it takes the code from the chip's non-volatile
storage once, and the tester can overwrite the code at any time through a serial port of its own.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 10 MHz filter clock |
| rst_n | in | reset, active low, asserted asynchronously and released on clk |
| sclk | in | tester's shift clock, asynchronous to clk |
| sdi | in | serial code, taken on the rising edge of sclk |
| sle | in | load strobe, the code moves to the outputs when sle rises |
| nv_valid | in | high while nv_code holds the stored code |
| nv_code[4:0] | in | stored code, in the bit order of trim4 to trim0 |
| trim4 | out | sign, set for a negative code |
| trim3 to trim0 | out | magnitude |

## Registers

| Register | Clock | Reset | Function |
|---|---|---|---|
| reset_sync[1:0] | clk | 0 | releases reset two clk edges after rst_n rises |
| shift[4:0] | sclk | 0 | serial code |
| sle_sync[1:0], sle_last | clk | 1 | sle synchroniser and edge detector |
| nv_sync[1:0] | clk | 0 | nv_valid synchroniser |
| loaded | clk | 0 | set by the first stored load or by any tester load |
| code[4:0] | clk | 0 | the outputs |

## Tester write

You shift the five bits in on sdi, trim4 first and trim0 last, each taken on a rising edge of sclk. Then you raise
sle. Two clk edges later the synchronised sle rises, and at the next edge the shift register is copied to the
outputs. The copy is not timed across the two clocks, so sclk must stay still from sle rising until four clk
periods (400 ns) later. Bits shifted while sle is low never reach the outputs. A tester write sets the loaded flag,
so a later nv_valid pulse cannot override it until the next reset.

## Stored code

After reset is released the outputs are 0. As soon as the synchronised nv_valid is high and the loaded flag is
clear, nv_code is copied to the outputs and the flag is set. It does not matter whether nv_valid rose before or
after reset was released. Every reset clears the flag, so a warm reset with nv_valid still high reloads the code.
If sle rises in the same clk period as the stored load, the tester's code is taken. The sle synchroniser resets
high, so an sle that is high when reset is released is not taken for a write.

## Verification

`make logic` compiles the register, its testbench (benches/logic/trim_reg_tb.sv) and the cascade model in
Icarus, and runs it into build/logic. The register drives the model's trim input, and each check prints pass or
MISS. The testbench checks reset alone (and counts the unknown output bits after it), nv_valid high before reset
release, nv_valid rising after release, a warm reset, a tester write after a stored load, nv_valid toggling after a
write, a shift with sle low, back-to-back writes and sle high across reset release. It then sets the codes +1,
-1, +7, -7, +15 and -15 through the register and requires the model's settled output to move by 0.7 to 1.4 times
2.06 mV a step, with the code's sign. The model is every SystemVerilog file in model/, packages first, and
`LOGIC_MODEL` can name another folder.

`make flow` takes the register through the stock OpenROAD flow for sky130hd (flow/config.mk and
flow/trim_reg.sdc) into build/flow, repairing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries. It then loads each corner alone in OpenSTA with the final netlist and parasitics, derates early paths
by 0.95 and late ones by 1.05, and prints the detailed-route and antenna violations and the worst setup and hold
slack of the two corners. The die is 80 um square. The SDC declares clk and sclk at 100 ns each as
asynchronous groups, and the strobes, reset and stored code are false paths from their pins because each passes
two flops before it is used.
