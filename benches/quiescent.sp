* Start from the quiescent filter in place of a cold start.
* The operating point at time zero holds every OTA output at vcmo, every CMFB control node at vbcm and every
* virtual ground at vcmi, so the integrator and CMFB capacitors start with the charge that they hold in the
* running filter with no signal. Left free, the operating point puts the OTA outputs near 0.1 V and the CMFB
* nodes where leakage leaves them; the common mode then climbs for 2 to 3 us, and through the drawn block's
* small asymmetry it rings biquad_hq's high-Q pole with some 12 mV at the output.
* The deck's control block sets ic_vcmo, ic_vcmi and ic_vbcm from an operating point of the references and the
* bias at its corner and sample, then resets: the .ic voltages are released when the transient starts.
.param ic_vcmo = 0.9 ic_vcmi = 0.45 ic_vbcm = 0.76
.ic v(xdut.s1_p)={ic_vcmo} v(xdut.s1_n)={ic_vcmo} v(xdut.hq_p)={ic_vcmo} v(xdut.hq_n)={ic_vcmo}
.ic v(xdut.xhq.o1_p)={ic_vcmo} v(xdut.xhq.o1_n)={ic_vcmo} v(xdut.xlq.o1_p)={ic_vcmo} v(xdut.xlq.o1_n)={ic_vcmo}
.ic v(outp)={ic_vcmo} v(outn)={ic_vcmo}
.ic v(xdut.xs1.cmfb)={ic_vbcm} v(xdut.xhq.cmfb1)={ic_vbcm} v(xdut.xhq.cmfb2)={ic_vbcm}
.ic v(xdut.xlq.cmfb1)={ic_vbcm} v(xdut.xlq.cmfb2)={ic_vbcm}
.ic v(xdut.xs1.vg_p)={ic_vcmi} v(xdut.xs1.vg_n)={ic_vcmi}
.ic v(xdut.xhq.vg1_p)={ic_vcmi} v(xdut.xhq.vg1_n)={ic_vcmi} v(xdut.xhq.vg2_p)={ic_vcmi} v(xdut.xhq.vg2_n)={ic_vcmi}
.ic v(xdut.xlq.vg1_p)={ic_vcmi} v(xdut.xlq.vg1_n)={ic_vcmi} v(xdut.xlq.vg2_p)={ic_vcmi} v(xdut.xlq.vg2_n)={ic_vcmi}
