* filter sections and top level

* sections that no configuration lists as a cell
* section1 and biquad_hq are listed cells, drawn, so they come extracted from the configuration.
.include ../spice/lq_core.spice
.include ../spice/biquad_lq.spice
.include ../spice/elliptic_lowpass.spice
