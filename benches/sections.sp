* filter sections and top level

* sections that no configuration lists as a cell
* biquad_hq is a listed cell, drawn, so it comes extracted from the configuration.
.include ../spice/s1_core.spice
.include ../spice/section1.spice
.include ../spice/lq_core.spice
.include ../spice/biquad_lq.spice
.include ../spice/elliptic_lowpass.spice
