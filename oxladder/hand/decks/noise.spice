* oxladder hand analysis: input-referred gate noise of single devices (tt, 27 C).
* Each device has its own gate source (VGS from the gm/ID tables for the wanted current), its
* drain held at |VDS| through a 0 V ammeter; a CCVS turns the drain current into a voltage so
* that .noise's input-referred spectrum is the device's own gate-referred noise.
${LIB}
.temp ${TEMP}
vdd vdd 0 ${VDD}
${DEVICES}
.control
op
${OPS}
${NOISES}
.endc
.end
