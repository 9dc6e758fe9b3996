* core_toggle: a design check of dac_core at tt: 5 clock periods, every T/B bit toggling each period
* (clock buffer delay and edges, gate crossing, cell skew, common-source node excursion, supply power).
* Standalone: make core-check (runs from build/core_check with the kit's .spiceinit; post: core_toggle.py).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../xschem/latch_driver.spice
.include ../xschem/sw_pair.spice
.include ../xschem/cs_array.spice
.include ../xschem/bias_mirror.spice
.include ../xschem/rload.spice
.include ../../spice/dac_array.spice
.include ../../spice/dac_core.spice
.param vdd=1.2 vddd=1.2
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* CLK through 50 ohm, 100 ps edges, HIGH at t = 0, falling at 5 ns + jT
VCLKS clks 0 pwl(0 {vddd} 4.95n {vddd} 5.05n 0 9.95n 0 10.05n {vddd} 14.95n {vddd} 15.05n 0 19.95n 0 20.05n {vddd} 24.95n {vddd} 25.05n 0 29.95n 0 30.05n {vddd} 34.95n {vddd} 35.05n 0 39.95n 0 40.05n {vddd} 44.95n {vddd} 45.05n 0 49.95n 0 50.05n {vddd})
RCLK clks clk 50
* every T/B bit: 0 for the capture at 5 ns, then toggling 0.2 ns after each rising edge, 100 ps edges
VDAT dats 0 pwl(0 0 10.15n 0 10.25n {vddd} 20.15n {vddd} 20.25n 0 30.15n 0 30.25n {vddd} 40.15n {vddd} 40.25n 0)
RT14 dats t14 50
RT13 dats t13 50
RT12 dats t12 50
RT11 dats t11 50
RT10 dats t10 50
RT9 dats t9 50
RT8 dats t8 50
RT7 dats t7 50
RT6 dats t6 50
RT5 dats t5 50
RT4 dats t4 50
RT3 dats t3 50
RT2 dats t2 50
RT1 dats t1 50
RT0 dats t0 50
RB3 dats b3 50
RB2 dats b2 50
RB1 dats b1 50
RB0 dats b0 50
IIREF iref 0 31.37u
COUTP outp 0 2p
COUTN outn 0 2p
Xcore vdda vddd 0 clk t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 iref outp outn dac_core
.control
let bad = -1e30
let vop = bad
op
let vop = v(vddd)
if vop < -1e29
  echo "ERROR: the operating point failed"
  quit 1
end
save v(clk) v(xcore.clkl) v(outp) v(outn) v(xcore.gp18) v(xcore.gn18) v(xcore.gp4) v(xcore.gn4) v(xcore.gp3) v(xcore.gn3) v(xcore.gp0) v(xcore.gn0) v(xcore.xarray.cs18) v(xcore.xarray.cs3) v(xcore.xarray.cs0) i(VDDD) i(VDDA)
tran 2p 52n 0 10p
wrdata core.dat v(clk) v(xcore.clkl) v(outp) v(outn) v(xcore.gp18) v(xcore.gn18) v(xcore.gp4) v(xcore.gn4) v(xcore.gp3) v(xcore.gn3) v(xcore.gp0) v(xcore.gn0) v(xcore.xarray.cs18) v(xcore.xarray.cs3) v(xcore.xarray.cs0) i(VDDD) i(VDDA)
meas tran idd avg i(VDDD) from=10n to=50n
meas tran ida avg i(VDDA) from=10n to=50n
let pd_uw = -idd*1.2*1e6
let pa_uw = -ida*1.2*1e6
echo "p_vddd_uw = $&pd_uw"
echo "p_vdda_uw = $&pa_uw"
.endc
.end
