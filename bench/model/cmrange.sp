Denmur model: output common mode against a common shift of the NMOS or PMOS gate nodes
.include ../../spice/afe.spice
.include ../hold.inc
.include ../mems.inc

* Plain Newton fails at every point of this closure and spends its 1000 iterations (itl1)
* before gmin stepping finds the point, so the deck starts with gmin stepping. The table is
* the same to 10 nV at tt and costs a third of the time.
.option noopiter

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 10k

* HOLD STATE
vclk clksrc 0 {vdd}
rclk clksrc clk 1k
vinject injectsrc 0 0
rinject injectsrc inject 1k

* MEMS SOURCES
vsrcp srcp 0 0
vsrcn srcn 0 0
xmemsp inp srcp vcm mems
xmemsn inn srcn vcm mems

* FRONT END AND LOADS
xdut inp inn outp outn vcm clk inject vba vbb an ap bn bp ncmfb nbias vrefn vrefp sat_ah sat_al sat_bh sat_bl vdda 0 afe_core
cloadp outp 0 1p
cloadn outn 0 1p

* DIFFERENTIAL CLOSURE
* Each gate follows half the output difference about its settled level, so the
* differential loop is closed as in hold.inc, but the gates take no part in the
* common mode: only the CMFB (ncmfb closed at its switched-capacitor equilibrium)
* holds it, and the sources nshift and pshift move the NMOS and PMOS gates together.
vnshift nshift 0 0
vpshift pshift 0 0
ean an_eq 0 vol='0.5*(v(outn) - v(outp)) + settled(v(vrefn), v(vcm)) + v(nshift)'
eap ap_eq 0 vol='0.5*(v(outn) - v(outp)) + settled(v(vrefp), v(vcm)) + v(pshift)'
ebn bn_eq 0 vol='0.5*(v(outp) - v(outn)) + settled(v(vrefn), v(vcm)) + v(nshift)'
ebp bp_eq 0 vol='0.5*(v(outp) - v(outn)) + settled(v(vrefp), v(vcm)) + v(pshift)'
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

.control
* SHIFTS
* Every point is a fresh operating point. The shifts are set on sources, so no point needs a
* reset and a new expansion of the kit's models. A dc sweep would gain nothing: from a point
* that gmin stepping found, Newton fails at the next one even 1 nV away, and every point
* falls back to gmin stepping.
let shifts = vector(41)*0.025 - 0.5
let ncm = vector(41)
let pcm = vector(41)
let index = 0
while index lt 41
  let shift = shifts[index]
  alter vnshift dc = $&shift
  alter vpshift dc = 0
  op
  let ncm[index] = 0.5*(v(outp) + v(outn)) - v(vcm)
  alter vnshift dc = 0
  alter vpshift dc = $&shift
  op
  let pcm[index] = 0.5*(v(outp) + v(outn)) - v(vcm)
  let index = index + 1
end
let index = 0
while index lt 41
  let shift = shifts[index]
  let n = ncm[index]
  let p = pcm[index]
  echo "cm $&shift $&n $&p"
  let index = index + 1
end
.endc
.end
