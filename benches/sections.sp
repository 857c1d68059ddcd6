* filter top level

* The sections are listed cells, drawn, so they come extracted from the configuration.
.include ../spice/elliptic_lowpass.spice
