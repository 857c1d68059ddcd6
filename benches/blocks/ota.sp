ota: differential DC gain over the output swing and saturation margins

* tighten the operating point
* The input difference is a few hundred microvolts, so the default tolerances would swamp the slope.
.options reltol=1e-7 vntol=1e-10 abstol=1e-15 gmin=1e-15

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vss iref 10u
Rref iref vss 10meg
Xbias iref itrim vbn vbnc vbp vbpc vbt vbcm vdd vss bias
Xvcm vcmo vcmi vdd vss vcm_ref
Rtrim itrim vss 10k

* input at vcmi through the source impedance
* Bdiff closes a DC loop from the output difference back to the input, so vtarget sets the output
* difference and the slope of output over input is the open-loop gain.
Vtarget target 0 0
Bdiff vid 0 v = v(target) - (v(outp) - v(outn))
Bsrc_p src_p 0 v = v(vcmi) + v(vid)/2
Bsrc_n src_n 0 v = v(vcmi) - v(vid)/2
Rsrc_p src_p inp 100
Rsrc_n src_n inn 100

* output common mode servo in place of the switched CMFB
Bcm cmfb 0 v = v(vbcm) + 10*((v(outp) + v(outn))/2 - v(vcmo))

* OTA with its port wire loads and the ADC input
Xdut inp inn outp outn cmfb fold_p fold_n vbn vbnc vbp vbpc vbt vdd vss ota
Cw_outp outp vss 15f
Cw_outn outn vss 15f
Cw_fold_p fold_p vss 5f
Cw_fold_n fold_n vss 5f
XCadc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCadc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(fold_p) v(vbn) v(vbnc) v(cmfb) v(vbcm)

* sweep the output difference a little past 0.3 V a side
dc vtarget -0.63 0.63 0.01
let vod = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let slope = deriv(vod)/deriv(vin)

* keep the slopes inside the swing
let inside = abs(vod) le 0.6
let covered = maximum(inside*(vod)) - minimum(inside*(vod))
echo "output difference covered: $&covered V"
let gain_db = 20*log10(minimum(slope*inside + 1e6*(1 - inside)))
let centre = length(slope)/2
let gain_centre_db = 20*log10(slope[centre])
echo "gain at the centre: $&gain_centre_db dB"
if covered < 1.19
  echo "error: the sweep did not cover 0.3 V a side"
  quit 1
end
print gain_db

* saturation margin of every device at the centre and both ends of the swing
* operating point at the centre
alter vtarget dc = 0
op
let fold = v(fold_p)
let gate_vbn = v(vbn)
let gate_vbnc = v(vbnc)
let servo = v(cmfb) - v(vbcm)
echo "folding node $&fold V, vbn $&gate_vbn V, vbnc $&gate_vbnc V, cmfb less vbcm $&servo V"

echo "Vds less Vdsat in mV, at an output difference of -0.6, 0 and +0.6 V"
foreach point -0.6 0 0.6
  alter vtarget dc = $point
  op
  foreach device xmt.msky130_fd_pr__pfet_01v8_lvt xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt xmsp1.msky130_fd_pr__nfet_01v8 xmsp2.msky130_fd_pr__nfet_01v8 xmsn1.msky130_fd_pr__nfet_01v8 xmsn2.msky130_fd_pr__nfet_01v8 xmcnp.msky130_fd_pr__nfet_01v8 xmcnn.msky130_fd_pr__nfet_01v8 xmpp.msky130_fd_pr__pfet_01v8_lvt xmpn.msky130_fd_pr__pfet_01v8_lvt xmcpp.msky130_fd_pr__pfet_01v8_lvt xmcpn.msky130_fd_pr__pfet_01v8_lvt
    let margin = 1000*(abs(@m.xdut.{$device}[vds]) - abs(@m.xdut.{$device}[vdsat]))
    echo "  $point V  $device  $&margin"
  end
end
.endc
.end
