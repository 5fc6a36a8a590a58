* opamp operating point in unity-gain feedback (outp -> inn, outn -> inp): every device against
* the hand-analysis table (ID within its margin, |VDS| >= Vdsat + 50 mV) and the first stage's
* output common mode.  Power and output common mode are in dc.spice (it runs on the extraction too).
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
let v1cm = (v(xdut.o1a) + v(xdut.o1b)) / 2
echo RESULT v1_cm_v $&v1cm
let opm = 1
let sat = 1
${OPCHECK}
echo RESULT op_match $&opm
echo RESULT devices_saturated $&sat
.endc
.end
