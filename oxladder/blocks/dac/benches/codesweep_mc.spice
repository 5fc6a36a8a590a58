* dac codesweep_mc: every code at DC over ${SEEDS} fixed-seed mismatch samples, ONE library load
* (resistor and device mismatch via the _mm library section, mc_source per sample; no .option seed)
${LIB}
.temp ${TEMP}
${DUT}
vdd vdd 0 ${VDD}
vrefp refp 0 ${REFP}
vrefn refn 0 ${REFN}
${BITSRC}
xdut vdd 0 refp refn ${BITNETS} outp outn ${TOP}
.control
let vddv = ${VDD}
let ncodes = ${NCODES}
let nseeds = ${SEEDS}
let run = 0
while run < nseeds
  let sd = run + 1
  setseed $&sd
  mc_source
  dc vcode 0.5 ${CODEHI} 1
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn))/2
${METRICS}
  echo RESULT inl_lsb $&inl_lsb
  echo RESULT dnl_lsb $&dnl_lsb
  echo RESULT inl_bestfit_lsb $&inl_bf
  destroy all
  let run = run + 1
end
.endc
.end
