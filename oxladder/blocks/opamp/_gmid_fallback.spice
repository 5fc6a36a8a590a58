* opamp hand analysis fallback gm/ID sweep (used only while oxladder.gmid cannot answer)
${LIB}
.temp 27
vdd vdd 0 1.8
vg g 0 0
vdn dn 0 0.9
vdp dp 0 0.9
${DEVICES}
.control
set wr_singlescale
set wr_vecnames
${SAVES}
dc vg 0 1.8 0.005
wrdata sweep.txt ${VECS}
.endc
.end
