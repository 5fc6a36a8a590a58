* opamp operating point in unity-gain feedback (outp -> inn, outn -> inp): power (the
* ibias reference current is drawn from vdd here, so it is counted), output common mode,
* and every device against the hand-analysis table (ID within its margin, |VDS| >= Vdsat + 50 mV).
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
let pwr = -i(vdd) * ${VDD} * 1000
let vocm = ((v(outp) + v(outn)) / 2 - ${VCM}) * 1000
let v1cm = (v(xdut.o1a) + v(xdut.o1b)) / 2
echo RESULT power_mw $&pwr
echo RESULT vocm_err_mv $&vocm
echo RESULT v1_cm_v $&v1cm
let opm = 1
let sat = 1
${OPCHECK}
echo RESULT op_match $&opm
echo RESULT devices_saturated $&sat
.endc
.end
