* fixed-seed Monte Carlo of a res_high_po divider: one library load, ${SEEDS} samples
${LIB}
.temp ${TEMP}
vdd top 0 ${VDD}
xr1 top mid 0 sky130_fd_pr__res_high_po_1p41 l=10
xr2 mid 0 0 sky130_fd_pr__res_high_po_1p41 l=10
.control
let run = 0
while run < ${SEEDS}
  let sd = run + 1
  setseed $&sd
  mc_source
  op
  let err = (v(mid) / ${VDD} - 0.5) * 1000
  echo RESULT ratio_err_pm $&err
  let run = run + 1
end
.endc
.end
