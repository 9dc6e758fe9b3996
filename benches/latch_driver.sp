Finstep latch_driver bench: crossing, switch-node excursion, delay and energy of one latch driver

VDDD vddd 0 {vddd}
VDDD2 vddd2 0 {vddd}
VDDA vdda 0 {vdd}
* clocks, high at t = 0, falling at 5 ns + jT
* The 130 ps ramps give about the 105 ps (10-90 %) of the clock buffer in dac_core. Every corner is
* written out, because a repeating PWL loses breakpoints.
VCLK clk 0 pwl(0 {vddd} 4.935n {vddd} 5.065n 0 9.935n 0 10.065n {vddd} 14.935n {vddd} 15.065n 0
+ 19.935n 0 20.065n {vddd} 24.935n {vddd} 25.065n 0 29.935n 0 30.065n {vddd}
+ 34.935n {vddd} 35.065n 0 39.935n 0 40.065n {vddd} 44.935n {vddd} 45.065n 0
+ 49.935n 0 50.065n {vddd} 54.935n {vddd} 55.065n 0 59.935n 0 60.065n {vddd}
+ 64.935n {vddd} 65.065n 0 69.935n 0 70.065n {vddd})
VCLK2 clk2 0 pwl(0 {vddd} 4.935n {vddd} 5.065n 0 9.935n 0 10.065n {vddd} 14.935n {vddd} 15.065n 0
+ 19.935n 0 20.065n {vddd} 24.935n {vddd} 25.065n 0 29.935n 0 30.065n {vddd}
+ 34.935n {vddd} 35.065n 0 39.935n 0 40.065n {vddd} 44.935n {vddd} 45.065n 0
+ 49.935n 0 50.065n {vddd} 54.935n {vddd} 55.065n 0 59.935n 0 60.065n {vddd}
+ 64.935n {vddd} 65.065n 0 69.935n 0 70.065n {vddd})
VD d 0 pwl(0 {vddd} 10.3n {vddd} 10.4n 0 20.3n 0 20.4n {vddd} 30.3n {vddd} 30.4n 0 40.3n 0 40.4n {vddd})

XDUT vddd 0 clk d gp gn latch_driver
XDUT2 vddd2 0 clk2 d gp2 gn2 latch_driver

* copy 1: gate wire and the 8u bench pair (l 0.13u, bulks on VDDA)
CWP gp 0 10f
CWN gn 0 10f
XSWP drp gp cs vdda sg13_lv_pmos w=8u l=0.13u ng=2
XSWN drn gn cs vdda sg13_lv_pmos w=8u l=0.13u ng=2
VDRP drp 0 0.125
VDRN drn 0 0.125
* 16 units of 3.922 uA, and the cascode drain and wire on the common-source node
ICS vdda cs 62.75u
CCS vdda cs 30f
* copy 2: the project's switch pair, weight 16, same common-source model
CWP2 gp2 0 10f
CWN2 gn2 0 10f
XSW2 vdda cs2 gp2 gn2 drp2 drn2 sw_pair wt=16
VDRP2 drp2 0 0.125
VDRN2 drn2 0 0.125
* off level: one switch of the pair, gate at 0, carrying a tenth of the cell's current
XSWOFF droff 0 soff soff sg13_lv_pmos w=12.8u l=0.18u ng=4
VDROFF droff 0 0.125
IOFF vdda soff 6.275u
ICS2 vdda cs2 62.75u
CCS2 vdda cs2 30f

.control
* sentinels: a measure that does not run leaves its sentinel, and the run fails below
let bad = -1e30
let vop = bad
let tc3 = bad
let tc4 = bad
let tx3 = bad
let tx4 = bad
let vx3 = bad
let vx4 = bad
let cs3 = bad
let cs4 = bad
let cs5 = bad
let mx3 = bad
let mn3 = bad
let mx4 = bad
let mn4 = bad
let mx5 = bad
let mn5 = bad
let tf3a = bad
let tf3b = bad
let tr3a = bad
let tr3b = bad
let tf4a = bad
let tf4b = bad
let tr4a = bad
let tr4b = bad
let qtog = bad
let qhold = bad
let qclk = bad
let vs = bad
let ux3 = bad
let ux4 = bad
let wx3 = bad
let wx4 = bad
let ds3 = bad
let ds4 = bad
let hx3 = bad
let lx3 = bad
let hx4 = bad
let lx4 = bad
let gp44 = bad
let gn44 = bad
let gp54 = bad
let gn54 = bad
let gp69 = bad
let dmin2 = bad
let voff = bad
let gn69 = bad
* the operating point must converge by itself (no transient fallback)
op
let vop = v(vddd)
if vop < -1e29
  echo "ERROR: the operating point failed"
  quit 1
end
tran 1p 70n 0 5p
meas tran vs find v(vddd) at=1n
let vh = vs/2
let v10 = 0.1*vs
let v90 = 0.9*vs
* k=3: D falls (GP rises, GN falls); k=4: D rises (GP falls, GN rises)
meas tran tc3 when v(clk)=vh fall=1 from=34.5n
meas tran tc4 when v(clk)=vh fall=1 from=44.5n
meas tran tx3 when v(gp)=v(gn) from=34.9n to=39n
meas tran tx4 when v(gp)=v(gn) from=44.9n to=49n
meas tran vx3 find v(gp) when v(gp)=v(gn) from=34.9n to=39n
meas tran vx4 find v(gp) when v(gp)=v(gn) from=44.9n to=49n
* common-source node over the whole period after each falling edge (clock edges and the D move included)
meas tran cs3 find v(cs) at=34.7n
meas tran cs4 find v(cs) at=44.7n
meas tran cs5 find v(cs) at=54.7n
meas tran mx3 max v(cs) from=34.7n to=44.7n
meas tran mn3 min v(cs) from=34.7n to=44.7n
meas tran mx4 max v(cs) from=44.7n to=54.7n
meas tran mn4 min v(cs) from=44.7n to=54.7n
meas tran mx5 max v(cs) from=54.7n to=64.7n
meas tran mn5 min v(cs) from=54.7n to=64.7n
* copy 2 (sw_pair, weight 16)
meas tran ux3 when v(gp2)=v(gn2) from=34.9n to=39n
meas tran ux4 when v(gp2)=v(gn2) from=44.9n to=49n
meas tran wx3 find v(gp2) when v(gp2)=v(gn2) from=34.9n to=39n
meas tran wx4 find v(gp2) when v(gp2)=v(gn2) from=44.9n to=49n
meas tran ds3 find v(cs2) at=34.7n
meas tran ds4 find v(cs2) at=44.7n
meas tran hx3 max v(cs2) from=34.7n to=44.7n
meas tran lx3 min v(cs2) from=34.7n to=44.7n
meas tran hx4 max v(cs2) from=44.7n to=54.7n
meas tran lx4 min v(cs2) from=44.7n to=54.7n
* gate drive of the more-on switch, from the first transition on
let glow2 = (v(gp2) + v(gn2) - abs(v(gp2) - v(gn2)))/2
let drive2 = v(cs2) - glow2
meas tran dmin2 min drive2 from=14.7n to=70n
meas tran voff find v(soff) at=1n
* output edges, 90 % to 10 % and 10 % to 90 %
meas tran tf3a when v(gn)=v90 fall=1 from=34.9n
meas tran tf3b when v(gn)=v10 fall=1 from=34.9n
meas tran tr3a when v(gp)=v10 rise=1 from=34.9n
meas tran tr3b when v(gp)=v90 rise=1 from=34.9n
meas tran tf4a when v(gp)=v90 fall=1 from=44.9n
meas tran tf4b when v(gp)=v10 fall=1 from=44.9n
meas tran tr4a when v(gn)=v10 rise=1 from=44.9n
meas tran tr4b when v(gn)=v90 rise=1 from=44.9n
* energy from VDDD: two toggling periods (20-40 ns), two holding periods (50-70 ns)
meas tran qtog integ i(VDDD) from=20n to=40n
meas tran qhold integ i(VDDD) from=50n to=70n
* charge into the CLK input on one rising edge (60 ns): the load this cell puts on the clock buffer
meas tran qclk integ i(VCLK) from=59.7n to=60.5n
* logic: GP = not D, GN = D after each capture
meas tran gp44 find v(gp) at=44.5n
meas tran gn44 find v(gn) at=44.5n
meas tran gp54 find v(gp) at=54.5n
meas tran gn54 find v(gn) at=54.5n
meas tran gp69 find v(gp) at=69.5n
meas tran gn69 find v(gn) at=69.5n
let missing = 0
foreach m tc3 tc4 tx3 tx4 vx3 vx4 cs3 cs4 cs5 mx3 mn3 mx4 mn4 mx5 mn5 tf3a tf3b tr3a tr3b tf4a tf4b tr4a tr4b qtog qhold qclk vs ux3 ux4 wx3 wx4 ds3 ds4 hx3 lx3 hx4 lx4 dmin2 voff gp44 gn44 gp54 gn54 gp69 gn69
  if $m < -1e29
    echo "ERROR: measure $m did not run"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end
let errs = 0
if gp44 < v90
  let errs = errs + 1
end
if gn44 > v10
  let errs = errs + 1
end
if gp54 > v10
  let errs = errs + 1
end
if gn54 < v90
  let errs = errs + 1
end
if gp69 > v10
  let errs = errs + 1
end
if gn69 < v90
  let errs = errs + 1
end
let cross_fall_mv = vx3*1e3
let cross_rise_mv = vx4*1e3
let cross_max_frac = max(vx3, vx4)/vs
let up3 = mx3 - cs3
let dn3 = cs3 - mn3
let up4 = mx4 - cs4
let dn4 = cs4 - mn4
let cs_up_mv = max(up3, up4)*1e3
let cs_down_mv = max(dn3, dn4)*1e3
let cs_excursion_mv = max(cs_up_mv, cs_down_mv)
let cs_clock_only_mv = max(mx5 - cs5, cs5 - mn5)*1e3
let delay_fall_ps = (tx3 - tc3)*1e12
let delay_rise_ps = (tx4 - tc4)*1e12
let delay_spread_ps = abs(delay_rise_ps - delay_fall_ps)
let t_fall_ps = max(tf3b - tf3a, tf4b - tf4a)*1e12
let t_rise_ps = max(tr3b - tr3a, tr4b - tr4a)*1e12
let e_toggle_fj = -qtog*vs/2*1e15
let e_hold_fj = -qhold*vs/2*1e15
let e_random_fj = (e_toggle_fj + e_hold_fj)/2
let c_clk_ff = -qclk/vs*1e15
let e_clk_fj = c_clk_ff*vs*vs
let p19_random_uw = 19*(e_random_fj + e_clk_fj)*1e-15*100e6*1e6
let sw16_cross_fall_mv = wx3*1e3
let sw16_cross_rise_mv = wx4*1e3
let sw16_cs_up_mv = max(hx3 - ds3, hx4 - ds4)*1e3
let sw16_cs_down_mv = max(ds3 - lx3, ds4 - lx4)*1e3
let sw16_cs_excursion_mv = max(sw16_cs_up_mv, sw16_cs_down_mv)
let sw16_delay_fall_ps = (ux3 - tc3)*1e12
let sw16_delay_rise_ps = (ux4 - tc4)*1e12
let sw16_drive_min_mv = dmin2*1e3
let v_off_mv = voff*1e3
let both_off = 0
if dmin2 < voff
  let both_off = 1
end
echo "logic_errors = $&errs"
echo "cross_rise_mv = $&cross_rise_mv"
echo "cross_fall_mv = $&cross_fall_mv"
echo "cross_max_frac = $&cross_max_frac"
echo "cs_up_mv = $&cs_up_mv"
echo "cs_down_mv = $&cs_down_mv"
echo "cs_excursion_mv = $&cs_excursion_mv"
echo "cs_clock_only_mv = $&cs_clock_only_mv"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_spread_ps = $&delay_spread_ps"
echo "t_fall_ps = $&t_fall_ps"
echo "t_rise_ps = $&t_rise_ps"
echo "e_toggle_fj = $&e_toggle_fj"
echo "e_hold_fj = $&e_hold_fj"
echo "e_random_fj = $&e_random_fj"
echo "c_clk_ff = $&c_clk_ff"
echo "e_clk_fj = $&e_clk_fj"
echo "p19_random_uw = $&p19_random_uw"
echo "sw16_cross_rise_mv = $&sw16_cross_rise_mv"
echo "sw16_cross_fall_mv = $&sw16_cross_fall_mv"
echo "sw16_cs_up_mv = $&sw16_cs_up_mv"
echo "sw16_cs_down_mv = $&sw16_cs_down_mv"
echo "sw16_cs_excursion_mv = $&sw16_cs_excursion_mv"
echo "sw16_delay_rise_ps = $&sw16_delay_rise_ps"
echo "sw16_delay_fall_ps = $&sw16_delay_fall_ps"
echo "sw16_drive_min_mv = $&sw16_drive_min_mv"
echo "v_off_mv = $&v_off_mv"
echo "both_off = $&both_off"
.endc
.end
