.include ota.spice
.include bias.spice
.include cmfb.spice
.include saf.spice
.include clkgen.spice
.include satdet.spice

.subckt afe inp inn outp outn vcm clk inject vba vbb sat_ah sat_al sat_bh sat_bl vdda vssa
xcore inp inn outp outn vcm clk inject vba vbb an ap bn bp ncmfb nbias vrefn vrefp sat_ah sat_al sat_bh sat_bl vdda vssa afe_core
.ends afe

* Hold-state benches instance afe_core, which brings the gate nodes, ncmfb
* and the references out so that bench elements can reach them.
.subckt afe_core inp inn outp outn vcm clk inject vba vbb an ap bn bp ncmfb nbias vrefn vrefp sat_ah sat_al sat_bh sat_bl vdda vssa

* BLOCKS
xota an ap bn bp outp outn ncmfb nbias pbias ncas pcas vdda vssa ota
xbias nbias pbias ncas pcas vrefn vrefp vdda vssa bias
xcmfb outp outn ncmfb vcm nbias ph1 ph1b ph2 ph2b vdda vssa cmfb
* The saf's bottom-plate switches run on ph2, so each bottom plate moves to its
* reference in every ph2 and the resting top plate stays near its gate.
xsaf outp outn vba vbb an ap bn bp vcm vrefn vrefp ph1 ph1b ph2 ph2b phi phib ph2 ph2b vdda vssa saf
xclkgen clk inject ph1 ph1b ph2 ph2b phi phib vdda vssa clkgen
xsatdet vba vbb vcm ph1 ph1b ph2 ph2b sat_ah sat_al sat_bh sat_bl vdda vssa satdet

* Cin and Cf are built from one 1 pF unit (22.21 um square, edge term included),
* so their ratio does not depend on the MIM edge term. Top plates face the gate nodes.
* INPUT AND FEEDBACK CAPACITORS, GATE NODE AN
xcin_an0 an inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_an1 an inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_an2 an inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_an3 an inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_an4 an inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_an5 an inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_an6 an inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_an7 an inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcf_an an outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* INPUT AND FEEDBACK CAPACITORS, GATE NODE AP
xcin_ap0 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_ap1 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_ap2 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_ap3 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_ap4 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_ap5 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_ap6 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_ap7 ap inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcf_ap ap outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* INPUT AND FEEDBACK CAPACITORS, GATE NODE BN
xcin_bn0 bn inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bn1 bn inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bn2 bn inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bn3 bn inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bn4 bn inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bn5 bn inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bn6 bn inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bn7 bn inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcf_bn bn outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* INPUT AND FEEDBACK CAPACITORS, GATE NODE BP
xcin_bp0 bp inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bp1 bp inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bp2 bp inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bp3 bp inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bp4 bp inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bp5 bp inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bp6 bp inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin_bp7 bp inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcf_bp bp outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ESTIMATED PARASITICS
* Estimates that the layout will replace: MIM bottom plate to substrate at 5% of each
* capacitor, and 20 fF of wiring on each gate node.
cbp_in_an inp vssa 400f
cbp_f_an outn vssa 50f
cw_an an vssa 20f
cbp_in_ap inp vssa 400f
cbp_f_ap outn vssa 50f
cw_ap ap vssa 20f
cbp_in_bn inn vssa 400f
cbp_f_bn outp vssa 50f
cw_bn bn vssa 20f
cbp_in_bp inn vssa 400f
cbp_f_bp outp vssa 50f
cw_bp bp vssa 20f
.ends afe_core
