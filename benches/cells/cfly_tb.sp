* cfly_tb: small-signal C-V of cfly_up and cfly_down, and C of cout at 1.3 V and 2.0 V.
* Each capacitor is driven from a 10 ohm source with DC bias plus a 1 V AC probe at 30 MHz
* (the full-load switching frequency); C = Im(Y) / (2 pi f).  CB sits at its operating DC
* level (V13 for the up cell's CB in phase B, VSS for the down cell's CB in phase B);
* C_fly is read between CT and CB, the bottom plate from CB to VSS.
*   c_up_vNN_pf, c_dw_vNN_pf: C(CT-CB) at CT-CB = N.N V (1.0 and 1.3 the operating bias;
*                             0.7 and 2.0 the ends of the swing)
*   cbp_up_ff, cbp_dw_ff:     bottom plate C(CB-VSS) at the operating bias
*   cout_13_pf, cout_20_pf:   cout at 1.3 V and 2.0 V at 30 MHz (admittance at its own
*                             terminal), cout_esr_ohm, and both at 1 MHz
.param vct_up=1.3 vct_dw=1.3
* up cell: CB at 1.3 V (V13), CT at 1.3 V + bias
VCTU ctu_s 0 dc {1.3+vct_up} ac 1
RCTU ctu_s ctu 10
VCBU cbu 0 dc 1.3
VSU ssu 0 dc 0
XFU ctu cbu ssu cfly_up
* up-cell bottom plate: CB driven, CT follows CB's DC through its own source
VCTU2 ctu2 0 dc 2.6
VCBU2 cbu2_s 0 dc 1.3 ac 1
RCBU2 cbu2_s cbu2 10
VSU2 ssu2 0 dc 0
XFU2 ctu2 cbu2 ssu2 cfly_up
* down cell: CB at 0 V, CT at the bias
VCTD ctd_s 0 dc {vct_dw} ac 1
RCTD ctd_s ctd 10
VCBD cbd 0 dc 0
VSD ssd 0 dc 0
XFD ctd cbd ssd cfly_down
* down-cell bottom plate: CB at 1.3 V (phase A)
VCTD2 ctd2 0 dc 3.3
VCBD2 cbd2_s 0 dc 1.3 ac 1
RCBD2 cbd2_s cbd2 10
VSD2 ssd2 0 dc 0
XFD2 ctd2 cbd2 ssd2 cfly_down
* output capacitor
VRL rl_s 0 dc 1.3 ac 1
RRL rl_s rl 1
VSO sso 0 dc 0
XCO rl sso cout
.control
let w = 2*pi*30e6
* C(CT-CB) at four biases across the swing: 0.7, 1.0, 1.3, 2.0 V
alterparam vct_up = 0.7
alterparam vct_dw = 0.7
reset
ac lin 1 30e6 30e6
let cu = abs(imag(i(vcbu)))/w*1e12
let cd = abs(imag(i(vcbd)))/w*1e12
echo "c_up_v07_pf = $&cu"
echo "c_dw_v07_pf = $&cd"
alterparam vct_up = 1.0
alterparam vct_dw = 1.0
reset
ac lin 1 30e6 30e6
let cu = abs(imag(i(vcbu)))/w*1e12
let cd = abs(imag(i(vcbd)))/w*1e12
echo "c_up_v10_pf = $&cu"
echo "c_dw_v10_pf = $&cd"
alterparam vct_up = 2.0
alterparam vct_dw = 2.0
reset
ac lin 1 30e6 30e6
let cu = abs(imag(i(vcbu)))/w*1e12
let cd = abs(imag(i(vcbd)))/w*1e12
echo "c_up_v20_pf = $&cu"
echo "c_dw_v20_pf = $&cd"
alterparam vct_up = 1.3
alterparam vct_dw = 1.3
reset
ac lin 1 30e6 30e6
let cu = abs(imag(i(vcbu)))/w*1e12
let cd = abs(imag(i(vcbd)))/w*1e12
echo "c_up_v13_pf = $&cu"
echo "c_dw_v13_pf = $&cd"
* bottom plates at the operating bias
let bu = abs(imag(i(vsu2)))/w*1e15
let bd = abs(imag(i(vsd2)))/w*1e15
echo "cbp_up_ff = $&bu"
echo "cbp_dw_ff = $&bd"
* cout: admittance at its own terminal (the 1 ohm source is outside), 30 MHz and 1 MHz
let y = -i(vrl)/v(rl)
let c13 = imag(y)/w*1e12
echo "cout_13_pf = $&c13"
alter vrl dc = 2.0
ac lin 1 30e6 30e6
let y = -i(vrl)/v(rl)
let c20 = imag(y)/w*1e12
let esr = real(1/y)
echo "cout_20_pf = $&c20"
echo "cout_esr_ohm = $&esr"
ac lin 1 1e6 1e6
let y = -i(vrl)/v(rl)
let c20l = imag(y)/(2*pi*1e6)*1e12
echo "cout_20_1mhz_pf = $&c20l"
alter vrl dc = 1.3
ac lin 1 1e6 1e6
let y = -i(vrl)/v(rl)
let c13l = imag(y)/(2*pi*1e6)*1e12
echo "cout_13_1mhz_pf = $&c13l"
.endc
.end
