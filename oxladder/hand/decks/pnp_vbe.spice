* oxladder hand analysis: pnp_05v5 W3p40 emitter-base voltage over temperature.
* qa: one device, qb: ${N} devices in parallel (m=${N}); both carry the same current, either
* fixed (${IE} A) or PTAT (${IE} A at 27 C, proportional to absolute temperature).
${LIB}
.temp 27
ia 0 ea ${IE}
xa 0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
ib 0 eb ${IE}
xb 0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40 m=${N}
bpa 0 epa i = ${IE} * (temper + 273.15) / 300.15
xpa 0 0 epa sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
bpb 0 epb i = ${IE} * (temper + 273.15) / 300.15
xpb 0 0 epb sky130_fd_pr__pnp_05v5_W3p40L3p40 m=${N}
.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 1
wrdata vbe.txt v(ea) v(eb) v(epa) v(epb)
let vx = v(ea)[67]
echo RESULT vbe_27 $&vx
.endc
.end
