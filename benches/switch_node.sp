* switch_node: dac_core with every T/B bit toggling each period, common-source nodes, gate skew and VDDL
.include ../spice/dac_array.spice
.include ../spice/dac_core.spice

* supplies and reference
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IIREF iref 0 31.37u

* clock through 50 ohm, 100 ps edges, high at t = 0 and falling at 5 ns + jT
VCLK clk_src 0 pwl(0 {vddd} 4.95n {vddd} 5.05n 0 9.95n 0 10.05n {vddd} 14.95n {vddd} 15.05n 0
+ 19.95n 0 20.05n {vddd} 24.95n {vddd} 25.05n 0 29.95n 0 30.05n {vddd} 34.95n {vddd} 35.05n 0
+ 39.95n 0 40.05n {vddd} 44.95n {vddd} 45.05n 0 49.95n 0 50.05n {vddd})
RCLK clk_src clk 50

* every bit through 50 ohm, 100 ps edges: 0 for the capture at 5 ns, then toggling 0.15 ns after
* each rising edge, so that each capture from 15 ns on moves every cell
VDAT dat_src 0 pwl(0 0 10.15n 0 10.25n {vddd} 20.15n {vddd} 20.25n 0 30.15n 0 30.25n {vddd}
+ 40.15n {vddd} 40.25n 0)
RT14 dat_src t14 50
RT13 dat_src t13 50
RT12 dat_src t12 50
RT11 dat_src t11 50
RT10 dat_src t10 50
RT9 dat_src t9 50
RT8 dat_src t8 50
RT7 dat_src t7 50
RT6 dat_src t6 50
RT5 dat_src t5 50
RT4 dat_src t4 50
RT3 dat_src t3 50
RT2 dat_src t2 50
RT1 dat_src t1 50
RT0 dat_src t0 50
RB3 dat_src b3 50
RB2 dat_src b2 50
RB1 dat_src b1 50
RB0 dat_src b0 50

* outputs: the bench's 2 pF on each side
COUTP outp 0 2p
COUTN outn 0 2p

Xcore vdda vddd 0 clk t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 iref outp outn dac_core

* latch start: every slave holds the bit at t = 0 (X = D = 0, Y = 1) while the operating point is
* solved; without it the latches sit at their metastable point and the first capture kicks the bias
.ic v(xcore.xl18.x)=0 v(xcore.xl18.y)={vddd}
.ic v(xcore.xl17.x)=0 v(xcore.xl17.y)={vddd}
.ic v(xcore.xl16.x)=0 v(xcore.xl16.y)={vddd}
.ic v(xcore.xl15.x)=0 v(xcore.xl15.y)={vddd}
.ic v(xcore.xl14.x)=0 v(xcore.xl14.y)={vddd}
.ic v(xcore.xl13.x)=0 v(xcore.xl13.y)={vddd}
.ic v(xcore.xl12.x)=0 v(xcore.xl12.y)={vddd}
.ic v(xcore.xl11.x)=0 v(xcore.xl11.y)={vddd}
.ic v(xcore.xl10.x)=0 v(xcore.xl10.y)={vddd}
.ic v(xcore.xl9.x)=0 v(xcore.xl9.y)={vddd}
.ic v(xcore.xl8.x)=0 v(xcore.xl8.y)={vddd}
.ic v(xcore.xl7.x)=0 v(xcore.xl7.y)={vddd}
.ic v(xcore.xl6.x)=0 v(xcore.xl6.y)={vddd}
.ic v(xcore.xl5.x)=0 v(xcore.xl5.y)={vddd}
.ic v(xcore.xl4.x)=0 v(xcore.xl4.y)={vddd}
.ic v(xcore.xl3.x)=0 v(xcore.xl3.y)={vddd}
.ic v(xcore.xl2.x)=0 v(xcore.xl2.y)={vddd}
.ic v(xcore.xl1.x)=0 v(xcore.xl1.y)={vddd}
.ic v(xcore.xl0.x)=0 v(xcore.xl0.y)={vddd}

.save v(clk) v(xcore.clkl) v(outp) v(outn) v(xcore.gp18) v(xcore.gp17) v(xcore.gp16) v(xcore.gp15)
+ v(xcore.gp14) v(xcore.gp13) v(xcore.gp12) v(xcore.gp11) v(xcore.gp10) v(xcore.gp9) v(xcore.gp8)
+ v(xcore.gp7) v(xcore.gp6) v(xcore.gp5) v(xcore.gp4) v(xcore.gp3) v(xcore.gp2) v(xcore.gp1)
+ v(xcore.gp0) v(xcore.gn18) v(xcore.gn17) v(xcore.gn16) v(xcore.gn15) v(xcore.gn14) v(xcore.gn13)
+ v(xcore.gn12) v(xcore.gn11) v(xcore.gn10) v(xcore.gn9) v(xcore.gn8) v(xcore.gn7) v(xcore.gn6)
+ v(xcore.gn5) v(xcore.gn4) v(xcore.gn3) v(xcore.gn2) v(xcore.gn1) v(xcore.gn0) v(xcore.xarray.cs18)
+ v(xcore.xarray.cs17) v(xcore.xarray.cs16) v(xcore.xarray.cs15) v(xcore.xarray.cs14)
+ v(xcore.xarray.cs13) v(xcore.xarray.cs12) v(xcore.xarray.cs11) v(xcore.xarray.cs10)
+ v(xcore.xarray.cs9) v(xcore.xarray.cs8) v(xcore.xarray.cs7) v(xcore.xarray.cs6)
+ v(xcore.xarray.cs5) v(xcore.xarray.cs4) v(xcore.xarray.cs3) v(xcore.xarray.cs2)
+ v(xcore.xarray.cs1) v(xcore.xarray.cs0) v(xcore.vddl)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let bad = -1e30
let vop = bad
op
let vop = v(outp)
if vop < -1e29
  echo "ERROR: the operating point failed"
  quit 1
end
tran 2p 52n 0 10p
wrdata switch_node.dat v(clk) v(xcore.clkl) v(outp) v(outn) v(xcore.gp18) v(xcore.gp17)
+ v(xcore.gp16) v(xcore.gp15) v(xcore.gp14) v(xcore.gp13) v(xcore.gp12) v(xcore.gp11) v(xcore.gp10)
+ v(xcore.gp9) v(xcore.gp8) v(xcore.gp7) v(xcore.gp6) v(xcore.gp5) v(xcore.gp4) v(xcore.gp3)
+ v(xcore.gp2) v(xcore.gp1) v(xcore.gp0) v(xcore.gn18) v(xcore.gn17) v(xcore.gn16) v(xcore.gn15)
+ v(xcore.gn14) v(xcore.gn13) v(xcore.gn12) v(xcore.gn11) v(xcore.gn10) v(xcore.gn9) v(xcore.gn8)
+ v(xcore.gn7) v(xcore.gn6) v(xcore.gn5) v(xcore.gn4) v(xcore.gn3) v(xcore.gn2) v(xcore.gn1)
+ v(xcore.gn0) v(xcore.xarray.cs18) v(xcore.xarray.cs17) v(xcore.xarray.cs16) v(xcore.xarray.cs15)
+ v(xcore.xarray.cs14) v(xcore.xarray.cs13) v(xcore.xarray.cs12) v(xcore.xarray.cs11)
+ v(xcore.xarray.cs10) v(xcore.xarray.cs9) v(xcore.xarray.cs8) v(xcore.xarray.cs7)
+ v(xcore.xarray.cs6) v(xcore.xarray.cs5) v(xcore.xarray.cs4) v(xcore.xarray.cs3)
+ v(xcore.xarray.cs2) v(xcore.xarray.cs1) v(xcore.xarray.cs0) v(xcore.vddl)
.endc
.end
