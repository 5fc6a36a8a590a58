* oxladder hand analysis: device mismatch from the kit's own Monte Carlo (tt_mm, one library load).
* Two res_high_po pairs (each resistor on its own 1 V source) and an nfet / pfet pair whose
* threshold voltages are read from the device internals.  ${SEEDS} fixed seeds 1..N.
${LIB}
.temp ${TEMP}
v1 a 0 1
${RES}
vdd vdd 0 ${VDD}
vm m 0 0.9
xn1 m m 0 0 sky130_fd_pr__nfet_01v8 w=${WN} l=${LN}
xn2 m m 0 0 sky130_fd_pr__nfet_01v8 w=${WN} l=${LN}
xp1 m m vdd vdd sky130_fd_pr__pfet_01v8 w=${WP} l=${LP}
xp2 m m vdd vdd sky130_fd_pr__pfet_01v8 w=${WP} l=${LP}
.control
let n = ${SEEDS}
${VECTORS}
let dvn = vector(n)
let dvp = vector(n)
let run = 0
while run < n
  let sd = run + 1
  setseed $&sd
  mc_source
  op
${MEASURES}
  let dvn[run] = @m.xn2.msky130_fd_pr__nfet_01v8[vth] - @m.xn1.msky130_fd_pr__nfet_01v8[vth]
  let dvp[run] = @m.xp2.msky130_fd_pr__pfet_01v8[vth] - @m.xp1.msky130_fd_pr__pfet_01v8[vth]
  let run = run + 1
end
${PRINTS}
let k = 0
while k < n
  let a = dvn[k]
  let b = dvp[k]
  echo RESULT dvth_n $&a
  echo RESULT dvth_p $&b
  let k = k + 1
end
.endc
.end
