* operating point of the back-end sample circuit
${LIB}
.temp ${TEMP}
${DUT}
vdd vdd 0 ${VDD}
xtop vdd 0 out sample_top
.control
op
let v_out = v(out)
let i_vdd = -i(vdd)
echo RESULT v_out $&v_out
echo RESULT i_vdd $&i_vdd
.endc
.end
