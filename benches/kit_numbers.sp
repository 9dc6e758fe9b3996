* kit_numbers: the kit's figures that the error budget uses, at one corner
.include ../spice/dac_array.spice
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vh H 0 {vddd}
* unit source, gate swept by the control block
Vgu gu 0 0
Vdu du 0 0
Xmu du gu VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 m=1
* unary switch
Vgs gs 0 0
Vss ss 0 0
Vds ds 0 0
Xms ds gs ss ss sg13_lv_pmos w=12.8u l=0.18u ng=4 m=1
* gate capacitances
Vcg cg 0 dc 0 ac 1
Vcs cs 0 0
Vcd cd 0 0.125
Xmc cd cg cs cs sg13_lv_pmos w=12.8u l=0.18u ng=4 m=1
Vcgu cgu 0 dc 0 ac 1
Vcdu cdu 0 0
Xmcu cdu cgu VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 m=1
* the array at code 128 (cells 18..11 to OUTP), an AC current into OUTP
Iref IREF 0 31.37u
Iac 0 OUTP dc 0 ac 1
Xdac VDDA VDDD 0 0 0 0 0 0 0 0 0 H H H H H H H H H H H H H H H H H H H 0 0 0 0 0 0 0 0 0 0 0 IREF OUTP OUTN VDDL dac_array
.control
op
let vdd0 = v(VDDA)
set vddval = "$&vdd0"
alter Vdu dc = $vddval - 0.25
dc Vgu $vddval 0 -0.0005
meas dc vg_unit find v(gu) when i(Vdu)=3.922u
let vsg_unit_mv = ($vddval - vg_unit)*1000
echo "vsg_unit_mv = $&vsg_unit_mv"
alter Vss dc = 0.9
alter Vds dc = 0.6
dc Vgs 0.9 0 -0.0005
meas dc vg_sw find v(gs) when i(Vds)=62.75u
let vsg_sw_mv = (0.9 - vg_sw)*1000
echo "vsg_sw_mv = $&vsg_sw_mv"
alter Vcs dc = 0.55
alter Vcgu dc = $vddval - 0.5
alter Vcdu dc = $vddval - 0.25
ac lin 1 100meg 100meg
let cgg_sw_on_ff = imag(-i(Vcg))/(2*pi*100e6)*1e15
let cgg_unit_ff = imag(-i(Vcgu))/(2*pi*100e6)*1e15
echo "cgg_sw_on_ff = $&cgg_sw_on_ff"
echo "cgg_unit_ff = $&cgg_unit_ff"
alter Vcg dc = $vddval
ac lin 1 100meg 100meg
let cgg_sw_off_ff = imag(-i(Vcg))/(2*pi*100e6)*1e15
echo "cgg_sw_off_ff = $&cgg_sw_off_ff"
ac dec 40 10meg 20g
let zm = mag(v(OUTP))
let z0 = zm[0]
let zc = z0/sqrt(2)
meas ac f3 when zm=zc fall=1
let cout_ff = 1e15/(2*pi*z0*f3)
let rload_ohm = z0
echo "rload_ohm = $&rload_ohm"
echo "cout_ff = $&cout_ff"
.endc
.end
