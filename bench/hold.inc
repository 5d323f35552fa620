* Hold-state DC closure for .op, .ac and .noise benches. In the hold state the
* inject switches are open and the gate nodes, the averaged nodes and ncmfb have
* no DC path, so each gets a 1 TH inductor to its equilibrium. The inductors are
* open at audio frequencies and noiseless, and no transient bench uses them.
* A gate node settles where its Cc transfers no net charge, which the top-plate
* parasitic of Cc moves to vref + (vout - vcm) + khold (vcm - vref). Junction
* leakage moves it further by I/(fb Cc), up to about 60 mV at 70 C; nshift and
* pshift stand for that shift on the NMOS and PMOS gates.
.param khold=0.15
.func settled(vref, vcm) {vref + khold*(vcm - vref)}

* The gate shifts come from the nodes nshift and pshift, so that a bench can step them with
* alter inside one run. An alterparam needs a reset, which expands the kit's device models
* again.
.subckt hold_state_stepped an ap bn bp vba vbb ncmfb outp outn vcm vrefn vrefp nbias nshift pshift
ean an_eq 0 vol='v(outn) - v(vcm) + settled(v(vrefn), v(vcm)) + v(nshift)'
eap ap_eq 0 vol='v(outn) - v(vcm) + settled(v(vrefp), v(vcm)) + v(pshift)'
ebn bn_eq 0 vol='v(outp) - v(vcm) + settled(v(vrefn), v(vcm)) + v(nshift)'
ebp bp_eq 0 vol='v(outp) - v(vcm) + settled(v(vrefp), v(vcm)) + v(pshift)'
eba vba_eq 0 vol='v(outn)'
ebb vbb_eq 0 vol='v(outp)'
ecm ncmfb_eq 0 vol='v(nbias) + 0.5*(v(outp) + v(outn)) - v(vcm)'
lan an an_eq 1T
lap ap ap_eq 1T
lbn bn bn_eq 1T
lbp bp bp_eq 1T
lba vba vba_eq 1T
lbb vbb vbb_eq 1T
lcm ncmfb ncmfb_eq 1T
.ends hold_state_stepped

.subckt hold_state an ap bn bp vba vbb ncmfb outp outn vcm vrefn vrefp nbias nshift=0 pshift=0
vnshift nshift_level 0 {nshift}
vpshift pshift_level 0 {pshift}
xclosure an ap bn bp vba vbb ncmfb outp outn vcm vrefn vrefp nbias nshift_level pshift_level hold_state_stepped
.ends hold_state

* Settled start for whole-circuit transients. Each element conducts only in the
* operating point that starts the run (time = 0) and is open for all t > 0, so it
* sets the settled state as an initial condition and takes no part in the run.
.subckt settled_state an ap bn bp vba vbb ncmfb outp outn vcm vrefn vrefp nbias
ban an 0 i='time > 0 ? 0 : 1m*(v(an) - settled(v(vrefn), v(vcm)))'
bap ap 0 i='time > 0 ? 0 : 1m*(v(ap) - settled(v(vrefp), v(vcm)))'
bbn bn 0 i='time > 0 ? 0 : 1m*(v(bn) - settled(v(vrefn), v(vcm)))'
bbp bp 0 i='time > 0 ? 0 : 1m*(v(bp) - settled(v(vrefp), v(vcm)))'
bba vba 0 i='time > 0 ? 0 : 1m*(v(vba) - v(outn))'
bbb vbb 0 i='time > 0 ? 0 : 1m*(v(vbb) - v(outp))'
bcm ncmfb 0 i='time > 0 ? 0 : 1m*(v(ncmfb) - v(nbias) - 0.5*(v(outp) + v(outn)) + v(vcm))'
.ends settled_state

* Differential output offset at the start of a run, held only in the operating
* point like settled_state.
.subckt output_offset outp outn vcm offset=0.1
bop outp 0 i='time > 0 ? 0 : 1m*(v(outp) - v(vcm) - offset/2)'
bon outn 0 i='time > 0 ? 0 : 1m*(v(outn) - v(vcm) + offset/2)'
.ends output_offset
