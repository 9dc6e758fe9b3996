* glitch: written by python3 -m finstep.glitch --deck benches/glitch.sp; do not edit
* codes, one per 10 ns symbol: 0 0 0 0 255 0 15 15 15 16 15 16 16 15 16 127 127 127 128 127 128 128 127 128 239 239 239 240 239 240 240 239 240
.include ../spice/dac_array.spice
.include ../spice/dac_core.spice

* supplies and reference
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IIREF iref 0 3.137e-05

* clock through 50 ohm, 100 ps edges: high at t = 0, falling at T/2 + jT (the latches capture)
VCLK clk_src 0 pwl(0n {vddd} 4.95n {vddd} 5.05n 0 9.95n 0 10.05n {vddd} 14.95n {vddd} 15.05n 0 19.95n 0
+ 20.05n {vddd} 24.95n {vddd} 25.05n 0 29.95n 0 30.05n {vddd} 34.95n {vddd} 35.05n 0 39.95n 0
+ 40.05n {vddd} 44.95n {vddd} 45.05n 0 49.95n 0 50.05n {vddd} 54.95n {vddd} 55.05n 0 59.95n 0
+ 60.05n {vddd} 64.95n {vddd} 65.05n 0 69.95n 0 70.05n {vddd} 74.95n {vddd} 75.05n 0 79.95n 0
+ 80.05n {vddd} 84.95n {vddd} 85.05n 0 89.95n 0 90.05n {vddd} 94.95n {vddd} 95.05n 0 99.95n 0
+ 100.05n {vddd} 104.95n {vddd} 105.05n 0 109.95n 0 110.05n {vddd} 114.95n {vddd} 115.05n 0
+ 119.95n 0 120.05n {vddd} 124.95n {vddd} 125.05n 0 129.95n 0 130.05n {vddd} 134.95n {vddd}
+ 135.05n 0 139.95n 0 140.05n {vddd} 144.95n {vddd} 145.05n 0 149.95n 0 150.05n {vddd}
+ 154.95n {vddd} 155.05n 0 159.95n 0 160.05n {vddd} 164.95n {vddd} 165.05n 0 169.95n 0
+ 170.05n {vddd} 174.95n {vddd} 175.05n 0 179.95n 0 180.05n {vddd} 184.95n {vddd} 185.05n 0
+ 189.95n 0 190.05n {vddd} 194.95n {vddd} 195.05n 0 199.95n 0 200.05n {vddd} 204.95n {vddd}
+ 205.05n 0 209.95n 0 210.05n {vddd} 214.95n {vddd} 215.05n 0 219.95n 0 220.05n {vddd}
+ 224.95n {vddd} 225.05n 0 229.95n 0 230.05n {vddd} 234.95n {vddd} 235.05n 0 239.95n 0
+ 240.05n {vddd} 244.95n {vddd} 245.05n 0 249.95n 0 250.05n {vddd} 254.95n {vddd} 255.05n 0
+ 259.95n 0 260.05n {vddd} 264.95n {vddd} 265.05n 0 269.95n 0 270.05n {vddd} 274.95n {vddd}
+ 275.05n 0 279.95n 0 280.05n {vddd} 284.95n {vddd} 285.05n 0 289.95n 0 290.05n {vddd}
+ 294.95n {vddd} 295.05n 0 299.95n 0 300.05n {vddd} 304.95n {vddd} 305.05n 0 309.95n 0
+ 310.05n {vddd} 314.95n {vddd} 315.05n 0 319.95n 0 320.05n {vddd} 324.95n {vddd} 325.05n 0
+ 329.95n 0 330.05n {vddd})
RCLK clk_src clk 50

* T and B through 50 ohm, 100 ps edges, moving just after each rising clock edge
VT14 t14_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 270.15n 0 270.25n {vddd} 280.15n {vddd}
+ 280.25n 0 290.15n 0 290.25n {vddd} 310.15n {vddd} 310.25n 0 320.15n 0 320.25n {vddd})
RT14 t14_src t14 50
VT13 t13_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 240.15n 0 240.25n {vddd})
RT13 t13_src t13 50
VT12 t12_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 240.15n 0 240.25n {vddd})
RT12 t12_src t12 50
VT11 t11_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 240.15n 0 240.25n {vddd})
RT11 t11_src t11 50
VT10 t10_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 240.15n 0 240.25n {vddd})
RT10 t10_src t10 50
VT9 t9_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 240.15n 0 240.25n {vddd})
RT9 t9_src t9 50
VT8 t8_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 240.15n 0 240.25n {vddd})
RT8 t8_src t8 50
VT7 t7_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 180.15n 0 180.25n {vddd} 190.15n {vddd}
+ 190.25n 0 200.15n 0 200.25n {vddd} 220.15n {vddd} 220.25n 0 230.15n 0 230.25n {vddd})
RT7 t7_src t7 50
VT6 t6_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 150.15n 0 150.25n {vddd})
RT6 t6_src t6 50
VT5 t5_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 150.15n 0 150.25n {vddd})
RT5 t5_src t5 50
VT4 t4_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 150.15n 0 150.25n {vddd})
RT4 t4_src t4 50
VT3 t3_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 150.15n 0 150.25n {vddd})
RT3 t3_src t3 50
VT2 t2_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 150.15n 0 150.25n {vddd})
RT2 t2_src t2 50
VT1 t1_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 150.15n 0 150.25n {vddd})
RT1 t1_src t1 50
VT0 t0_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 90.15n 0 90.25n {vddd} 100.15n {vddd}
+ 100.25n 0 110.15n 0 110.25n {vddd} 130.15n {vddd} 130.25n 0 140.15n 0 140.25n {vddd})
RT0 t0_src t0 50
VB3 b3_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 60.15n 0 60.25n {vddd} 90.15n {vddd}
+ 90.25n 0 100.15n 0 100.25n {vddd} 110.15n {vddd} 110.25n 0 130.15n 0 130.25n {vddd}
+ 140.15n {vddd} 140.25n 0 150.15n 0 150.25n {vddd} 180.15n {vddd} 180.25n 0 190.15n 0
+ 190.25n {vddd} 200.15n {vddd} 200.25n 0 220.15n 0 220.25n {vddd} 230.15n {vddd} 230.25n 0
+ 240.15n 0 240.25n {vddd} 270.15n {vddd} 270.25n 0 280.15n 0 280.25n {vddd} 290.15n {vddd}
+ 290.25n 0 310.15n 0 310.25n {vddd} 320.15n {vddd} 320.25n 0)
RB3 b3_src b3 50
VB2 b2_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 60.15n 0 60.25n {vddd} 90.15n {vddd}
+ 90.25n 0 100.15n 0 100.25n {vddd} 110.15n {vddd} 110.25n 0 130.15n 0 130.25n {vddd}
+ 140.15n {vddd} 140.25n 0 150.15n 0 150.25n {vddd} 180.15n {vddd} 180.25n 0 190.15n 0
+ 190.25n {vddd} 200.15n {vddd} 200.25n 0 220.15n 0 220.25n {vddd} 230.15n {vddd} 230.25n 0
+ 240.15n 0 240.25n {vddd} 270.15n {vddd} 270.25n 0 280.15n 0 280.25n {vddd} 290.15n {vddd}
+ 290.25n 0 310.15n 0 310.25n {vddd} 320.15n {vddd} 320.25n 0)
RB2 b2_src b2 50
VB1 b1_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 60.15n 0 60.25n {vddd} 90.15n {vddd}
+ 90.25n 0 100.15n 0 100.25n {vddd} 110.15n {vddd} 110.25n 0 130.15n 0 130.25n {vddd}
+ 140.15n {vddd} 140.25n 0 150.15n 0 150.25n {vddd} 180.15n {vddd} 180.25n 0 190.15n 0
+ 190.25n {vddd} 200.15n {vddd} 200.25n 0 220.15n 0 220.25n {vddd} 230.15n {vddd} 230.25n 0
+ 240.15n 0 240.25n {vddd} 270.15n {vddd} 270.25n 0 280.15n 0 280.25n {vddd} 290.15n {vddd}
+ 290.25n 0 310.15n 0 310.25n {vddd} 320.15n {vddd} 320.25n 0)
RB1 b1_src b1 50
VB0 b0_src 0 pwl(0n 0 40.15n 0 40.25n {vddd} 50.15n {vddd} 50.25n 0 60.15n 0 60.25n {vddd} 90.15n {vddd}
+ 90.25n 0 100.15n 0 100.25n {vddd} 110.15n {vddd} 110.25n 0 130.15n 0 130.25n {vddd}
+ 140.15n {vddd} 140.25n 0 150.15n 0 150.25n {vddd} 180.15n {vddd} 180.25n 0 190.15n 0
+ 190.25n {vddd} 200.15n {vddd} 200.25n 0 220.15n 0 220.25n {vddd} 230.15n {vddd} 230.25n 0
+ 240.15n 0 240.25n {vddd} 270.15n {vddd} 270.25n 0 280.15n 0 280.25n {vddd} 290.15n {vddd}
+ 290.25n 0 310.15n 0 310.25n {vddd} 320.15n {vddd} 320.25n 0)
RB0 b0_src b0 50

* outputs: the bench's 2 pF on each side
COUTP outp 0 2e-12
COUTN outn 0 2e-12

Xcore vdda vddd 0 clk t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 iref outp outn dac_core

* latch start: every slave holds the first code's bit while the operating point is solved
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

.options method=gear reltol=0.001
.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
let bad = -1e30
let vop = bad
op
let vop = v(outp)
if vop < -1e29
  echo "ERROR: the operating point failed"
  quit 1
end
tran 2p 330n 0 50p
wrdata glitch.dat v(outp) v(outn)
.endc
.end
