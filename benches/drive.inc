* Plavix drive and loads

* Code bits
.param code_b0={code-2*floor(code/2)} code_b1={floor(code/2)-2*floor(code/4)}
.param code_b2={floor(code/4)-2*floor(code/8)} code_b3={floor(code/8)}

* Supply
vsupply vdd 0 {vdd}

* Enable, rising at en_ns unless en_start holds it high, falling at en_off_ns
venable en_source 0 pulse({en_start*vdd} {vdd} {en_ns*1n} 100p 100p {(en_off_ns-en_ns)*1n} 2)
renable en_source en 1k

* Quiet-bias hold at a CMOS level
vhold hold_source 0 {hold*vdd}
rhold hold_source hold 1k

* Code pins at CMOS levels
vcode0 code0_source 0 {code_b0*vdd}
vcode1 code1_source 0 {code_b1*vdd}
vcode2 code2_source 0 {code_b2*vdd}
vcode3 code3_source 0 {code_b3*vdd}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k

* Tuning and active-resistor bias
vtune vctrl_source 0 {vctrl_frac*vdd}
rtune vctrl_source vctrl 1k
vbias vres_source 0 {vdd}
rbias vres_source vres 10k

* Macro, rated loads and the search counter input
xdut vdd 0 en hold code0 code1 code2 code3 vctrl vres outp outn div plavix
cloadp outp 0 100f
cloadn outn 0 100f
cloaddiv div 0 10f
