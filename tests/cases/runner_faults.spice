* runner fault cases: FAULT selects what goes wrong
${LIB}
.temp ${TEMP}
vdd d 0 ${VDD}
vg g 0 0.8
${FAULT_LINE}
.control
op
let id = -i(vdd)
${ECHO_LINE}
.endc
.end
