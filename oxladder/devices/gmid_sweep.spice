* oxladder gm/ID characterisation: nfet_01v8 and pfet_01v8, one DC sweep per corner.
* Every length sits in this one netlist (one library load); the shared gate node g is swept
* 0..VDD: an nfet sees VGS = v(g), a pfet (source at VDD) sees VSG = VDD - v(g).
* |VDS| = ${VDS} V for both, bulk tied to source.
${LIB}
.temp ${TEMP}
vdd vdd 0 ${VDD}
vg g 0 0
vdn dn 0 ${VDS}
vdp dp 0 ${VDP}
${DEVICES}
.control
set wr_singlescale
set wr_vecnames
${SAVES}
dc vg 0 ${VDD} ${STEP}
${LETS}
wrdata ${OUT} ${VECS}
let npts = length(${FIRST})
echo RESULT points $&npts
.endc
.end
