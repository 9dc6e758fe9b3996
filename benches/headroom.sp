* headroom: how far VDDA can fall, or the outputs rise, before full scale moves 0.1 LSB (design review R8)
.include ../spice/dac_array.spice
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Iref IREF 0 31.37u
Vcode code 0 0
Iup 0 up 0
Vsense up OUTP 0
Fup_n 0 OUTN Vsense 1
Bd18 d18 0 V = u(floor(v(code)/16 + 0.001) - 14 - 0.5)
Bd17 d17 0 V = u(floor(v(code)/16 + 0.001) - 13 - 0.5)
Bd16 d16 0 V = u(floor(v(code)/16 + 0.001) - 12 - 0.5)
Bd15 d15 0 V = u(floor(v(code)/16 + 0.001) - 11 - 0.5)
Bd14 d14 0 V = u(floor(v(code)/16 + 0.001) - 10 - 0.5)
Bd13 d13 0 V = u(floor(v(code)/16 + 0.001) - 9 - 0.5)
Bd12 d12 0 V = u(floor(v(code)/16 + 0.001) - 8 - 0.5)
Bd11 d11 0 V = u(floor(v(code)/16 + 0.001) - 7 - 0.5)
Bd10 d10 0 V = u(floor(v(code)/16 + 0.001) - 6 - 0.5)
Bd9 d9 0 V = u(floor(v(code)/16 + 0.001) - 5 - 0.5)
Bd8 d8 0 V = u(floor(v(code)/16 + 0.001) - 4 - 0.5)
Bd7 d7 0 V = u(floor(v(code)/16 + 0.001) - 3 - 0.5)
Bd6 d6 0 V = u(floor(v(code)/16 + 0.001) - 2 - 0.5)
Bd5 d5 0 V = u(floor(v(code)/16 + 0.001) - 1 - 0.5)
Bd4 d4 0 V = u(floor(v(code)/16 + 0.001) - 0 - 0.5)
Bd3 d3 0 V = floor(v(code)/8 + 0.001) - 2*floor(v(code)/16 + 0.0005)
Bd2 d2 0 V = floor(v(code)/4 + 0.001) - 2*floor(v(code)/8 + 0.0005)
Bd1 d1 0 V = floor(v(code)/2 + 0.001) - 2*floor(v(code)/4 + 0.0005)
Bd0 d0 0 V = floor(v(code)/1 + 0.001) - 2*floor(v(code)/2 + 0.0005)
* gates at the levels the drivers make: 0 V on, vddl_gen's VDDL off
Bgp18 GP18 0 V = v(VDDL)*(1 - v(d18))
Bgn18 GN18 0 V = v(VDDL)*v(d18)
Bgp17 GP17 0 V = v(VDDL)*(1 - v(d17))
Bgn17 GN17 0 V = v(VDDL)*v(d17)
Bgp16 GP16 0 V = v(VDDL)*(1 - v(d16))
Bgn16 GN16 0 V = v(VDDL)*v(d16)
Bgp15 GP15 0 V = v(VDDL)*(1 - v(d15))
Bgn15 GN15 0 V = v(VDDL)*v(d15)
Bgp14 GP14 0 V = v(VDDL)*(1 - v(d14))
Bgn14 GN14 0 V = v(VDDL)*v(d14)
Bgp13 GP13 0 V = v(VDDL)*(1 - v(d13))
Bgn13 GN13 0 V = v(VDDL)*v(d13)
Bgp12 GP12 0 V = v(VDDL)*(1 - v(d12))
Bgn12 GN12 0 V = v(VDDL)*v(d12)
Bgp11 GP11 0 V = v(VDDL)*(1 - v(d11))
Bgn11 GN11 0 V = v(VDDL)*v(d11)
Bgp10 GP10 0 V = v(VDDL)*(1 - v(d10))
Bgn10 GN10 0 V = v(VDDL)*v(d10)
Bgp9 GP9 0 V = v(VDDL)*(1 - v(d9))
Bgn9 GN9 0 V = v(VDDL)*v(d9)
Bgp8 GP8 0 V = v(VDDL)*(1 - v(d8))
Bgn8 GN8 0 V = v(VDDL)*v(d8)
Bgp7 GP7 0 V = v(VDDL)*(1 - v(d7))
Bgn7 GN7 0 V = v(VDDL)*v(d7)
Bgp6 GP6 0 V = v(VDDL)*(1 - v(d6))
Bgn6 GN6 0 V = v(VDDL)*v(d6)
Bgp5 GP5 0 V = v(VDDL)*(1 - v(d5))
Bgn5 GN5 0 V = v(VDDL)*v(d5)
Bgp4 GP4 0 V = v(VDDL)*(1 - v(d4))
Bgn4 GN4 0 V = v(VDDL)*v(d4)
Bgp3 GP3 0 V = v(VDDL)*(1 - v(d3))
Bgn3 GN3 0 V = v(VDDL)*v(d3)
Bgp2 GP2 0 V = v(VDDL)*(1 - v(d2))
Bgn2 GN2 0 V = v(VDDL)*v(d2)
Bgp1 GP1 0 V = v(VDDL)*(1 - v(d1))
Bgn1 GN1 0 V = v(VDDL)*v(d1)
Bgp0 GP0 0 V = v(VDDL)*(1 - v(d0))
Bgn0 GN0 0 V = v(VDDL)*v(d0)
Xdac VDDA VDDD 0 GP18 GP17 GP16 GP15 GP14 GP13 GP12 GP11 GP10 GP9 GP8 GP7 GP6 GP5 GP4 GP3 GP2 GP1 GP0 GN18 GN17 GN16 GN15 GN14 GN13 GN12 GN11 GN10 GN9 GN8 GN7 GN6 GN5 GN4 GN3 GN2 GN1 GN0 IREF OUTP OUTN VDDL dac_array
.control
op
let v_iref = v(IREF)
echo "v_iref = $&v_iref"
let vdd0 = v(VDDA)
set vddval = "$&vdd0"
alter Vcode dc = 255
dc Vdda $vddval 0.8 -0.001
let y = v(OUTP) - v(OUTN)
wrdata headroom_vdda_255.dat y
alter Vcode dc = 0
dc Vdda $vddval 0.8 -0.001
let y = v(OUTP) - v(OUTN)
wrdata headroom_vdda_0.dat y
alter Vcode dc = 255
dc Iup 0 1.2m 2u
let y = v(OUTP) - v(OUTN)
wrdata headroom_out_255.dat y v(OUTP)
alter Vcode dc = 0
dc Iup 0 1.2m 2u
let y = v(OUTP) - v(OUTN)
wrdata headroom_out_0.dat y v(OUTP)
.endc
.end
