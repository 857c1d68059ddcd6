* filter sections and top level

* sections that no configuration lists as a cell
.include ../spice/s1_core.spice
.include ../spice/section1.spice
.include ../spice/hq_core.spice
.include ../spice/biquad_hq.spice
.include ../spice/lq_core.spice
.include ../spice/biquad_lq.spice
.include ../spice/elliptic_lowpass.spice
