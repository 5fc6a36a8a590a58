* smoke deck: one nfet_01v8 at a gate voltage, drain current reported
${LIB}
.temp ${TEMP}
${DUT}
vdd d 0 ${VDD}
vg g 0 ${VG}
xdut d g 0 nfet_only
.control
op
let id = -i(vdd)
echo RESULT id_ua $&id
.endc
.end
