Finstep latch_driver bench: one driver on vddl_gen and bias_mirror, into one unary switch pair

* supplies and reference; vddl_gen has its own VDDD source so that the driver's energy stays apart
VDDD vddd 0 {vddd}
VDDG vddg 0 {vddd}
VDDA vdda 0 {vdd}
IIREF iref 0 31.37u
Xbias vdda 0 iref vbp vbc ibias bias_mirror
Xvddl vddg 0 ibias vddl_src vddl_gen
* the driver's VDDL current is sensed here; its decoupling MIM sits inside the driver
VSL vddl_src vddl 0
* average gate current of 19 drivers toggling every period (19 x 16 fC x 100 MHz), from 70 ns on
ILOAD vddl_src 0 pwl(0 0 70n 0 70.2n 30u)

* clock through 50 ohm, high at t = 0, falling at 5 ns + jT. The 130 ps ramps give about the 105 ps
* (10-90 %) of the clock buffer in dac_core. Every corner is written out, because a repeating PWL loses
* breakpoints.
VCLK clk_src 0 pwl(0 {vddd} 4.935n {vddd} 5.065n 0 9.935n 0 10.065n {vddd} 14.935n {vddd} 15.065n 0
+ 19.935n 0 20.065n {vddd} 24.935n {vddd} 25.065n 0 29.935n 0 30.065n {vddd}
+ 34.935n {vddd} 35.065n 0 39.935n 0 40.065n {vddd} 44.935n {vddd} 45.065n 0
+ 49.935n 0 50.065n {vddd} 54.935n {vddd} 55.065n 0 59.935n 0 60.065n {vddd}
+ 64.935n {vddd} 65.065n 0 69.935n 0 70.065n {vddd})
RCLK clk_src clk 50
VD d_src 0 pwl(0 {vddd} 10.3n {vddd} 10.4n 0 20.3n 0 20.4n {vddd} 30.3n {vddd} 30.4n 0 40.3n 0 40.4n {vddd})
RD d_src d 50

XDUT vddd vddl 0 clk d gpo gno latch_driver

* gate wire and the unary switch pair (weight 16); the sense sources carry the gate charge
VSP gpo gp 0
VSN gno gn 0
CWP gp 0 10f
CWN gn 0 10f
XSW vdda cs gp gn drp drn sw_pair wt=16
VDRP drp 0 0.125
VDRN drn 0 0.125
* 16 units of 3.922 uA, and the cascode drain and wire on the common-source node
ICS vdda cs 62.75u
CCS vdda cs 30f

* off level: one switch of the pair, gate at 0, carrying a tenth of the cell's current
XSWOFF droff 0 soff soff sg13_lv_pmos w=12.8u l=0.18u ng=4
VDROFF droff 0 0.125
IOFF vdda soff 6.275u

* off-switch floor: an on switch carrying the cell current beside an off switch with its drain at 0 V,
* its gate on the VDDL that vddl_gen makes (leak) or swept (floor)
XFON 0 0 fcs fcs sg13_lv_pmos w=12.8u l=0.18u ng=4
XFOFF fod vddl fcs fcs sg13_lv_pmos w=12.8u l=0.18u ng=4
VFOD fod 0 0
IFCS vdda fcs 62.75u
XGON 0 0 gcs gcs sg13_lv_pmos w=12.8u l=0.18u ng=4
XGOFF god gsweep gcs gcs sg13_lv_pmos w=12.8u l=0.18u ng=4
VGOD god 0 0
VGSW gsweep 0 0.3
IGCS vdda gcs 62.75u

* output-stage device currents for the shoot-through: the pull-up and pull-down devices next to each gate
.save all @n.xdut.xm30.nsg13_lv_nmos[ids] @n.xdut.xm27.nsg13_lv_nmos[ids]
+ @n.xdut.xm34.nsg13_lv_nmos[ids] @n.xdut.xm31.nsg13_lv_nmos[ids]

.control
* sentinels: a measure that does not run leaves its sentinel, and the run fails below
let bad = -1e30
let vop = bad
let leak = bad
let vfloor = bad
let names = 0
foreach m tc3 tc4 tx3 tx4 vx3 vx4 cs3 cs4 mx3 mn3 mx4 mn4 tf3a tf3b tr3a tr3b tf4a tf4b tr4a tr4b qtog qhold vs dmin voff gp44 gn44 gp54 gn54 gp69 gn69 gph gnh vlh vlmin3 vlmin4 ql3 ql4 qs3 qs4 qg3 qg4 qgen vl1 leak1 vidle vloaded qclk
  let $m = bad
end
* the operating point must converge by itself (no transient fallback)
op
let vop = v(vddd)
if vop < -1e29
  echo "ERROR: the operating point failed"
  quit 1
end
tran 1p 90n 0 5p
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
* common-source node over each period after the falling edge
meas tran cs3 find v(cs) at=34.7n
meas tran cs4 find v(cs) at=44.7n
meas tran mx3 max v(cs) from=34.7n to=44.7n
meas tran mn3 min v(cs) from=34.7n to=44.7n
meas tran mx4 max v(cs) from=44.7n to=54.7n
meas tran mn4 min v(cs) from=44.7n to=54.7n
* drive of the more-on switch against the off level, from the first transition on
let glow = (v(gp) + v(gn) - abs(v(gp) - v(gn)))/2
let drive = v(cs) - glow
meas tran dmin min drive from=14.7n to=70n
meas tran voff find v(soff) at=1n
* output edges, 90 % to 10 % of VDDL and back
meas tran vlh find v(vddl) at=34.7n
let l10 = 0.1*vlh
let l90 = 0.9*vlh
meas tran tf3a when v(gn)=l90 fall=1 from=34.9n
meas tran tf3b when v(gn)=l10 fall=1 from=34.9n
meas tran tr3a when v(gp)=l10 rise=1 from=34.9n
meas tran tr3b when v(gp)=l90 rise=1 from=34.9n
meas tran tf4a when v(gp)=l90 fall=1 from=44.9n
meas tran tf4b when v(gp)=l10 fall=1 from=44.9n
meas tran tr4a when v(gn)=l10 rise=1 from=44.9n
meas tran tr4b when v(gn)=l90 rise=1 from=44.9n
* high gate level against VDDL
meas tran gph find v(gp) at=44.5n
meas tran gnh find v(gn) at=54.5n
meas tran vlmin3 min v(vddl) from=34.7n to=44.7n
meas tran vlmin4 min v(vddl) from=44.7n to=54.7n
* VDDL charge of each event over its whole period (the driver's MIM has recovered by then), the charge
* into the rising switch gate and its wire, and the shoot-through: the current through a gate's pull-up and
* pull-down at once, min(I_up, I_down), on both gates
meas tran ql3 integ i(VSL) from=34.7n to=44.7n
meas tran ql4 integ i(VSL) from=44.7n to=54.7n
meas tran qg3 integ i(VSP) from=34.7n to=44.7n
meas tran qg4 integ i(VSN) from=44.7n to=54.7n
let iupp = @n.xdut.xm30.nsg13_lv_nmos[ids]
let idnp = @n.xdut.xm27.nsg13_lv_nmos[ids]
let iupn = @n.xdut.xm34.nsg13_lv_nmos[ids]
let idnn = @n.xdut.xm31.nsg13_lv_nmos[ids]
let shoot = (abs(iupp) + abs(idnp) - abs(abs(iupp) - abs(idnp)))/2 + (abs(iupn) + abs(idnn) - abs(abs(iupn) - abs(idnn)))/2
meas tran qs3 integ shoot from=34.7n to=44.7n
meas tran qs4 integ shoot from=44.7n to=54.7n
* energy from VDDD: two toggling periods (20-40 ns), two holding periods (50-70 ns); vddl_gen's own supply
meas tran qtog integ i(VDDD) from=20n to=40n
meas tran qhold integ i(VDDD) from=50n to=70n
meas tran qgen integ i(VDDG) from=50n to=70n
* charge into the CLK input on one rising edge (60 ns): the load this cell puts on the clock buffer
meas tran qclk integ i(VCLK) from=59.7n to=60.5n
* logic: GP = not D, GN = D after each capture
meas tran gp44 find v(gp) at=44.5n
meas tran gn44 find v(gn) at=44.5n
meas tran gp54 find v(gp) at=54.5n
meas tran gn54 find v(gn) at=54.5n
meas tran gp69 find v(gp) at=69.5n
meas tran gn69 find v(gn) at=69.5n
* VDDL and the off switch's leak in the held state before event 3 (before the first edge the slave is
* still unresolved and loads VDDL)
meas tran vl1 find v(vddl) at=34.7n
* VDDL's shift under the average load of every bit toggling
meas tran vidle find v(vddl) at=69.9n
meas tran vloaded find v(vddl) at=90n
meas tran leak1 find i(VFOD) at=34.7n
let missing = 0
foreach m tc3 tc4 tx3 tx4 vx3 vx4 cs3 cs4 mx3 mn3 mx4 mn4 tf3a tf3b tr3a tr3b tf4a tf4b tr4a tr4b qtog qhold vs dmin voff gp44 gn44 gp54 gn54 gp69 gn69 gph gnh vlh vlmin3 vlmin4 ql3 ql4 qs3 qs4 qg3 qg4 qgen vl1 leak1 vidle vloaded qclk
  if $m < -1e29
    echo "ERROR: measure $m did not run"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end
* lowest gate voltage that keeps the off switch at 0.05 % of the cell current
dc VGSW 0.1 0.8 1m
* 0.05 % of 62.75 uA
meas dc vfloor when i(VGOD)=31.375n
if vfloor < -1e29
  echo "ERROR: measure vfloor did not run"
  quit 1
end
let errs = 0
let lh = 0.5*vlh
if gp44 < lh
  let errs = errs + 1
end
if gn44 > 0.1*vlh
  let errs = errs + 1
end
if gp54 > 0.1*vlh
  let errs = errs + 1
end
if gn54 < lh
  let errs = errs + 1
end
if gp69 > 0.1*vlh
  let errs = errs + 1
end
if gn69 < lh
  let errs = errs + 1
end
let cross_fall_mv = vx3*1e3
let cross_rise_mv = vx4*1e3
let up3 = mx3 - cs3
let dn3 = cs3 - mn3
let up4 = mx4 - cs4
let dn4 = cs4 - mn4
let cs_up_mv = max(up3, up4)*1e3
let cs_down_mv = max(dn3, dn4)*1e3
let cs_excursion_mv = max(cs_up_mv, cs_down_mv)
let delay_fall_ps = (tx3 - tc3)*1e12
let delay_rise_ps = (tx4 - tc4)*1e12
let delay_spread_ps = abs(delay_rise_ps - delay_fall_ps)
let t_fall_ps = max(tf3b - tf3a, tf4b - tf4a)*1e12
let t_rise_ps = max(tr3b - tr3a, tr4b - tr4a)*1e12
let high_short_mv = max(vlh - gph, vlh - gnh)*1e3
let drive_min_mv = dmin*1e3
let v_off_mv = voff*1e3
let both_off = 0
if dmin < voff
  let both_off = 1
end
let vddl_mv = vl1*1e3
let vddl_load_shift_mv = (vidle - vloaded)*1e3
let vddl_event_droop_mv = max(vlh - vlmin3, vlh - vlmin4)*1e3
let floor_mv = vfloor*1e3
let vddl_above_floor_mv = (vl1 - vfloor)*1e3
let off_leak_pct = leak1/62.75e-6*100
let q_event_fc = max(ql3, ql4)*1e15
let q_gate_fc = max(abs(qg3), abs(qg4))*1e15
let q_shoot_fc = max(qs3, qs4)*1e15
let q_driver_fc = q_event_fc - q_gate_fc - q_shoot_fc
let e_toggle_fj = -qtog*vs/2*1e15
let e_hold_fj = -qhold*vs/2*1e15
let i_vddl_gen_ua = -qgen/20e-9*1e6
let c_clk_ff = -qclk/vs*1e15
echo "logic_errors = $&errs"
echo "both_off = $&both_off"
echo "drive_min_mv = $&drive_min_mv"
echo "v_off_mv = $&v_off_mv"
echo "cross_rise_mv = $&cross_rise_mv"
echo "cross_fall_mv = $&cross_fall_mv"
echo "cs_up_mv = $&cs_up_mv"
echo "cs_down_mv = $&cs_down_mv"
echo "cs_excursion_mv = $&cs_excursion_mv"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_spread_ps = $&delay_spread_ps"
echo "t_fall_ps = $&t_fall_ps"
echo "t_rise_ps = $&t_rise_ps"
echo "high_short_mv = $&high_short_mv"
echo "vddl_mv = $&vddl_mv"
echo "floor_mv = $&floor_mv"
echo "vddl_above_floor_mv = $&vddl_above_floor_mv"
echo "off_leak_pct = $&off_leak_pct"
echo "vddl_event_droop_mv = $&vddl_event_droop_mv"
echo "vddl_load_shift_mv = $&vddl_load_shift_mv"
echo "q_event_fc = $&q_event_fc"
echo "q_gate_fc = $&q_gate_fc"
echo "q_shoot_fc = $&q_shoot_fc"
echo "q_driver_fc = $&q_driver_fc"
echo "e_toggle_fj = $&e_toggle_fj"
echo "e_hold_fj = $&e_hold_fj"
echo "i_vddl_gen_ua = $&i_vddl_gen_ua"
echo "c_clk_ff = $&c_clk_ff"
.endc
.end
