* rout: output impedance of one unary cell at fs/3, with its on-side output at 279 mV (design review R10)
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}
Vgh VGH 0 {vddd}
Iref IREF 0 31.37u
Vtest TEST 0 dc 0.279 ac 1
Vsinkp SINKP 0 0
Vsinkn SINKN 0 0
Xbias VDDA 0 IREF VBP VBC IBIAS bias_mirror
Xvddl VDDD 0 IBIAS VDDL vddl_gen
Xarr VDDA VBP VBC CS18 CS17 CS16 CS15 CS14 CS13 CS12 CS11 CS10 CS9 CS8 CS7 CS6 CS5 CS4 CS3 CS2 CS1 CS0 cs_array
Xsw18 VDDA CS18 0 VGH TEST SINKN sw_pair wt=16
Cw_cs18 CS18 0 5f
Xsw17 VDDA CS17 0 VGH SINKP SINKN sw_pair wt=16
Xsw16 VDDA CS16 0 VGH SINKP SINKN sw_pair wt=16
Xsw15 VDDA CS15 0 VGH SINKP SINKN sw_pair wt=16
Xsw14 VDDA CS14 0 VGH SINKP SINKN sw_pair wt=16
Xsw13 VDDA CS13 0 VGH SINKP SINKN sw_pair wt=16
Xsw12 VDDA CS12 0 VGH SINKP SINKN sw_pair wt=16
Xsw11 VDDA CS11 0 VGH SINKP SINKN sw_pair wt=16
Xsw10 VDDA CS10 0 VGH SINKP SINKN sw_pair wt=16
Xsw9 VDDA CS9 0 VGH SINKP SINKN sw_pair wt=16
Xsw8 VDDA CS8 0 VGH SINKP SINKN sw_pair wt=16
Xsw7 VDDA CS7 0 VGH SINKP SINKN sw_pair wt=16
Xsw6 VDDA CS6 0 VGH SINKP SINKN sw_pair wt=16
Xsw5 VDDA CS5 0 VGH SINKP SINKN sw_pair wt=16
Xsw4 VDDA CS4 0 VGH SINKP SINKN sw_pair wt=16
Xsw3 VDDA CS3 0 VGH SINKP SINKN sw_pair wt=8
Xsw2 VDDA CS2 0 VGH SINKP SINKN sw_pair wt=4
Xsw1 VDDA CS1 0 VGH SINKP SINKN sw_pair wt=2
Xsw0 VDDA CS0 0 VGH SINKP SINKN sw_pair wt=1
.control
op
let i_cell_ua = i(Vtest)*1e6
echo "i_cell_ua = $&i_cell_ua"
ac lin 1 33.333meg 33.333meg
let z_cell = 1/mag(i(Vtest))
let z_unit_mohm = 16*z_cell/1e6
echo "z_unit_mohm = $&z_unit_mohm"
.endc
.end
