* opamp DC figures at the ports, unity-gain feedback (outp -> inn, outn -> inp): power (the
* ibias reference current is drawn from vdd here, so it is counted) and output common mode.
* It names no internal node, so it runs unchanged on the extracted netlist (stage pex).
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
let vocm_v = (v(outp) + v(outn)) / 2
echo RESULT power_mw $&pwr
echo RESULT vocm_err_mv $&vocm
echo RESULT vocm_v $&vocm_v
.endc
.end
