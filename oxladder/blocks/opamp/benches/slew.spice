* opamp slew rate, both edges, DAC buffer configuration (gain -1, Rin = Rf = ${RF}):
* a differential input step from -${VSTEP} to +${VSTEP} V and back (each output moves ${VSTEP} V).
* slew_min_vus: the differential output (the signal the DAC uses), 20 %-80 % slope, the
* slower of the two edges.  A fully differential stage slews each output at only Itail/(2 Cc)
* (half the tail current per side) but the difference at Itail/Cc: the single-ended figure is
* printed too (slew_se_min_vus).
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
vip sp 0 dc 0 pulse({${VCM}-${VSTEP}/2} {${VCM}+${VSTEP}/2} 20n 0.2n 0.2n 300n 600n)
vin sn 0 dc 0 pulse({${VCM}+${VSTEP}/2} {${VCM}-${VSTEP}/2} 20n 0.2n 0.2n 300n 600n)
ri1 sp inn ${RF}
ri2 sn inp ${RF}
rf1 outp inn ${RF}
rf2 outn inp ${RF}
.control
set noaskquit
* tmax 0.2 ns (with tstep 0.05 ns ngspice would cap every step at 0.05 ns): the same slew to
* 0.01 % at tt on the extraction, 3x faster (66 against 199 s, measured)
tran 0.05n 600n 0 0.2n
meas tran p0 find v(outp) at=19n
meas tran p1 find v(outp) at=315n
meas tran n0 find v(outn) at=19n
meas tran n1 find v(outn) at=315n
let dp = p0 - p1
let dn = n1 - n0
let pa = p0 - 0.2 * dp
let pb = p0 - 0.8 * dp
let na = n0 + 0.2 * dn
let nb = n0 + 0.8 * dn
meas tran tpf trig v(outp) val=$&pa fall=1 targ v(outp) val=$&pb fall=1
meas tran tnr trig v(outn) val=$&na rise=1 targ v(outn) val=$&nb rise=1
meas tran tpr trig v(outp) val=$&pb rise=1 targ v(outp) val=$&pa rise=1
meas tran tnf trig v(outn) val=$&nb fall=1 targ v(outn) val=$&na fall=1
let s1 = 0.6 * abs(dp) / tpf / 1e6
let s2 = 0.6 * abs(dn) / tnr / 1e6
let s3 = 0.6 * abs(dp) / tpr / 1e6
let s4 = 0.6 * abs(dn) / tnf / 1e6
let sse = s1
if s2 < sse
  let sse = s2
end
if s3 < sse
  let sse = s3
end
if s4 < sse
  let sse = s4
end
let vd = v(outp) - v(outn)
meas tran d0 find vd at=19n
meas tran d1 find vd at=315n
let dd = d0 - d1
let da = d0 - 0.2 * dd
let db = d0 - 0.8 * dd
meas tran tdf trig vd val=$&da fall=1 targ vd val=$&db fall=1
meas tran tdr trig vd val=$&db rise=1 targ vd val=$&da rise=1
let sdf = 0.6 * abs(dd) / tdf / 1e6
let sdr = 0.6 * abs(dd) / tdr / 1e6
let smin = sdf
if sdr < smin
  let smin = sdr
end
echo RESULT slew_se_min_vus $&sse
echo RESULT slew_min_vus $&smin
echo RESULT slew_diff_fall_vus $&sdf
echo RESULT slew_diff_rise_vus $&sdr
.endc
.end
