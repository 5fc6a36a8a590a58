* signoff example bench: the input pair's drain currents and its input capacitance
${LIB}
.temp ${TEMP}
${DUT}
vdn dn 0 0.9
vdp dp 0 0.9
vinp inp 0 dc ${VG} ac 1
vinn inn 0 ${VG}
vt tail 0 0
xdut dn dp inp inn tail 0 oxpair
.control
op
let idn = -i(vdn)*1e6
let idp = -i(vdp)*1e6
echo RESULT idn_ua $&idn
echo RESULT idp_ua $&idp
ac lin 1 100meg 100meg
let cin = abs(imag(i(vinp)))/(2*3.14159265*100e6)*1e15
echo RESULT cin_ff $&cin
.endc
.end
