clkgen block bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../spice/clkgen.spice

* SUPPLIES
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vmid mid 0 {vdd/2}
Vnw nwell 0 {vdd}

* CLOCK
Vclk clksrc 0 pulse(0 {vdd} 1u 5n 5n 31.245u 62.5u)
Rclk clksrc clk 1k

* INJECT PATTERN
* A divide-by-four counter on the clock raises inject for one cycle in four,
* 1 ns after the rising clock edge, like the controller.
Aclk [clksrc] [dclk] clkadc
Aff1 dq1b dclk NULL NULL dq1 dq1b dff
Aff2 dq2b dq1b NULL NULL dq2 dq2b dff
Aand [dq1 dq2] dinject and2
Adac [dinject] [injsrc] injdac
Rinj injsrc inject 1k
.model clkadc adc_bridge(in_low=0.9 in_high=0.9)
.model dff d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model injdac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

Xclkgen clk inject ph1 ph1b ph2 ph2b phi phib vdda vssa clkgen

* SWITCH LOADS
* Gates of the saf switches (10 on ph1, 6 on ph2, 4 on phi) and of
* eight cmfb transmission gates, four on each phase, with the saf clock wiring.
Xl1n mid ph1 mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14
Xl1p mid ph1b mid nwell sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=14
Xl2n mid ph2 mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
Xl2p mid ph2b mid nwell sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
Xlin mid phi mid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xlip mid phib mid nwell sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Cl1 ph1 0 8f
Cl1b ph1b 0 8f
Cl2 ph2 0 5f
Cl2b ph2b 0 5f
Cli phi 0 4f
Clib phib 0 4f

* The latch starts closed at power-up, so give its first state.
.ic v(xclkgen.held)=0

.control
set noaskquit
tran 50n 751u
let v = vecmax(v(vdda))
let lo = 0.1*v
let hi = 0.9*v
let half = 0.5*v

* PH1 OFF TO PH2 AND PHI ON
* Taken in a cycle that injects. A switch counts as off once its gate is
* within 10 % of its off rail.
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
let t6 = -1
meas tran t1 when v(ph1)=$&lo fall=1 td=157u
meas tran t2 when v(ph1b)=$&hi rise=1 td=157u
meas tran t3 when v(ph2)=$&lo rise=1 td=157u
meas tran t4 when v(ph2b)=$&hi fall=1 td=157u
meas tran t5 when v(phi)=$&lo rise=1 td=157u
meas tran t6 when v(phib)=$&hi fall=1 td=157u
let off12 = t1
if t2 gt off12
  let off12 = t2
end
let on12 = t3
if t4 lt on12
  let on12 = t4
end
if t5 lt on12
  let on12 = t5
end
if t6 lt on12
  let on12 = t6
end
let gap12 = (on12 - off12)*1e9
let ok12 = (t1 gt 0) & (t2 gt 0) & (t3 gt 0) & (t4 gt 0) & (t5 gt 0) & (t6 gt 0)

* PH2 AND PHI OFF TO PH1 ON
let u1 = -1
let u2 = -1
let u3 = -1
let u4 = -1
let u5 = -1
let u6 = -1
meas tran u1 when v(ph2)=$&lo fall=1 td=188u
meas tran u2 when v(ph2b)=$&hi rise=1 td=188u
meas tran u3 when v(phi)=$&lo fall=1 td=188u
meas tran u4 when v(phib)=$&hi rise=1 td=188u
meas tran u5 when v(ph1)=$&lo rise=1 td=188u
meas tran u6 when v(ph1b)=$&hi fall=1 td=188u
let off21 = u1
if u2 gt off21
  let off21 = u2
end
if u3 gt off21
  let off21 = u3
end
if u4 gt off21
  let off21 = u4
end
let on21 = u5
if u6 lt on21
  let on21 = u6
end
let gap21 = (on21 - off21)*1e9
let ok21 = (u1 gt 0) & (u2 gt 0) & (u3 gt 0) & (u4 gt 0) & (u5 gt 0) & (u6 gt 0)

* INJECT SWITCHES OPEN FIRST
let w1 = -1
let w2 = -1
let w3 = -1
meas tran w1 when v(phi)=$&half fall=1 td=188u
meas tran w2 when v(ph2b)=$&half rise=1 td=188u
meas tran w3 when v(ph2)=$&half fall=1 td=188u
let lead = (w2 - w1)*1e9
if (w3 - w1) lt (w2 - w1)
  let lead = (w3 - w1)*1e9
end
let okw = (w1 gt 0) & (w2 gt 0) & (w3 gt 0)

* PULSE COUNT
* Any excursion of phi above 10 % of the supply counts as a pulse.
let phihigh = v(phi) gt lo
let injhigh = v(inject) gt half
let npts = length(phihigh)
let pulses = mean(phihigh[1,npts-1] gt phihigh[0,npts-2])*(npts-1)
let events = mean(injhigh[1,npts-1] gt injhigh[0,npts-2])*(npts-1)

* SUPPLY CURRENT
let iavg = 1
meas tran iavg avg i(vdd) from=126u to=751u
let iavg_na = -iavg*1e9
let power_nw = iavg_na*v

echo "RESULT gap_ph1_to_ph2_ns $&gap12 valid $&ok12"
echo "RESULT gap_ph2_to_ph1_ns $&gap21 valid $&ok21"
echo "RESULT phi_lead_over_bottom_ns $&lead valid $&okw"
echo "RESULT inject_events $&events phi_pulses $&pulses"
echo "RESULT supply_current_na $&iavg_na power_nw $&power_nw"
.endc
.end
