antialias_noise: noise of the anti-alias RC alone
* python3 -m filtertools.noise runs it in a folder that holds header.spice: models at tt and
* spice/antialias.spice.
.include header.spice

* RC from an ideal differential source at vdd/2
Vss vss 0 0
Vcm cm vss {vdd/2}
Vin inp cm dc 0 ac 1
Einn inn cm inp cm -1
Xaa inp inn outp outn vss antialias

* one resistor of the same size with 1 mV across it
Vdrop drop_p cm 1m
Vsense drop_n cm 0
Xr drop_p drop_n vss sky130_fd_pr__res_high_po w=1.41 l=7.48

.control
set num_threads=1
op
let resistance = 1m / abs(i(vsense))
print resistance

* output density, then every device's share
noise v(outp,outn) vin dec 20 1k 100Meg 1
setplot noise1
wrdata antialias_noise.txt onoise_spectrum inoise_spectrum
setplot noise2
print all
.endc
.end
