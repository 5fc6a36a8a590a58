* opamp input offset: unity-gain feedback, so outp - outn is the input-referred offset.
${LIB}
.temp ${TEMP}
${DUT}
vdd vdd 0 ${VDD}
vss vss 0 0
vcm vcm 0 ${VCM}
ib vdd ibias ${IB}
cl1 outp 0 ${CL}
cl2 outn 0 ${CL}
xdut vdd vss inp inn outp outn vcm ibias ${SUBCKT}
vzp inn outp 0
vzn inp outn 0
.control
set noaskquit
op
let vos = (v(outp) - v(outn)) * 1000
echo RESULT vos_mv $&vos
.endc
.end
