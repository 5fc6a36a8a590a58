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
* stage currents, uA: stage 1 is the tail mt (both input devices' sum); stage 2 is per side
* (m5a, m5b), and i_stage2_ua is the side furthest from the design's ${I2NOM} uA per side, so a
* window on it judges both sides
let i1t = abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i2a = abs(@m.xdut.xm5a.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i2b = abs(@m.xdut.xm5b.msky130_fd_pr__nfet_01v8[id]) * 1e6
let i2w = i2a
if abs(i2b - ${I2NOM}) > abs(i2a - ${I2NOM})
  let i2w = i2b
end
echo RESULT i_stage1_ua $&i1t
echo RESULT i_stage2_ua $&i2w
echo RESULT i_stage2a_ua $&i2a
echo RESULT i_stage2b_ua $&i2b
let opm = 1
let sat = 1
${OPCHECK}
echo RESULT op_match $&opm
echo RESULT devices_saturated $&sat
.endc
.end
