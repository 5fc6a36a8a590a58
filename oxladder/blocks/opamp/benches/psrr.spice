* opamp PSRR, both rails, unity-gain feedback (closed-loop gain 1, so the output is the
* input-referred supply error).  Judged on the single-ended output outp (common mode
* included): the conservative choice, since a symmetric circuit rejects it differentially.
${LIB}
.temp ${TEMP}
${DUT}
vdd vdd 0 dc ${VDD} ac 1
vss vss 0 dc 0 ac 0
vcm vcm 0 ${VCM}
ib vdd ibias ${IB}
cl1 outp 0 ${CL}
cl2 outn 0 ${CL}
xdut vdd vss inp inn outp outn vcm ibias ${SUBCKT}
vzp inn outp 0
vzn inp outn 0
.control
set noaskquit
ac dec 10 1 10meg
let pd = -db(mag(v(outp)) + 1e-15)
let pdd = -db(mag(v(outp) - v(outn)) + 1e-15)
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 10 1 10meg
let ps = -db(mag(v(outp)) + 1e-15)
let p1 = ac1.pd[0]
let p2 = ps[0]
let p3 = ac1.pd[60]
let p4 = ps[60]
let p5 = ac1.pdd[0]
echo RESULT psrr_vdd_dc_db $&p1
echo RESULT psrr_vss_dc_db $&p2
echo RESULT psrr_vdd_1mhz_db $&p3
echo RESULT psrr_vss_1mhz_db $&p4
echo RESULT psrr_vdd_diff_dc_db $&p5
.endc
.end
