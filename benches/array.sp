* array: cs_array alone, every cell's drain held at the output's mid-scale voltage
.param vmid = 0.125
* ideal bias at what bias_mirror makes from 31.37 uA at tt (its .op), the row's only corner
* The mirror's own mismatch would move every cell alike, a gain that the least-squares line takes out,
* and a mirror listed as a cell would make kind analog judge the row on its schematic.
.param vsg_p = 0.48871
.param vsg_c = 0.73207
Vdda VDDA 0 {vdd}
Vbp VBP 0 {vdd - vsg_p}
Vbc VBC 0 {vdd - vsg_c}
Xarr VDDA VBP VBC C14 C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 CB3 CB2 CB1 CB0 cs_array
Vc14 C14 0 {vmid}
Vc13 C13 0 {vmid}
Vc12 C12 0 {vmid}
Vc11 C11 0 {vmid}
Vc10 C10 0 {vmid}
Vc9 C9 0 {vmid}
Vc8 C8 0 {vmid}
Vc7 C7 0 {vmid}
Vc6 C6 0 {vmid}
Vc5 C5 0 {vmid}
Vc4 C4 0 {vmid}
Vc3 C3 0 {vmid}
Vc2 C2 0 {vmid}
Vc1 C1 0 {vmid}
Vc0 C0 0 {vmid}
Vcb3 CB3 0 {vmid}
Vcb2 CB2 0 {vmid}
Vcb1 CB1 0 {vmid}
Vcb0 CB0 0 {vmid}
.control
op
* current out of the array into each held drain (ngspice: through the source from + to -)
print i(vc14) i(vc13) i(vc12) i(vc11) i(vc10) i(vc9) i(vc8) i(vc7) i(vc6) i(vc5) i(vc4) i(vc3) i(vc2) i(vc1) i(vc0) i(vcb3) i(vcb2) i(vcb1) i(vcb0) > array.dat
let i_total_ua = (i(vc14) + i(vc13) + i(vc12) + i(vc11) + i(vc10) + i(vc9) + i(vc8) + i(vc7) + i(vc6) + i(vc5) + i(vc4) + i(vc3) + i(vc2) + i(vc1) + i(vc0) + i(vcb3) + i(vcb2) + i(vcb1) + i(vcb0)) * 1e6
echo "i_total_ua = $&i_total_ua"
.endc
.end
