* dac codesweep: every code at DC, one ngspice run (one dc sweep of the code voltage)
* bench-only ideal elements: supply, refp/refn (set from inputs.swing_vpp), code bit sources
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
* the code sources bd* (bench only) decode v(code): each code is a dc point solved from the last
dc vcode 0.5 ${CODEHI} 1
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2
${METRICS}
echo RESULT inl_lsb $&inl_lsb
echo RESULT dnl_lsb $&dnl_lsb
echo RESULT inl_bestfit_lsb $&inl_bf
echo RESULT monotonic $&mono
echo RESULT fs_vpp $&fs_vpp
echo RESULT cm_dev_mv $&cm_dev
* per-code data for the datasheet plots (lines "SWEEP code vdiff vcm" in the log)
let k = 0
while k < ncodes
  let a = vd[k]
  let b = vc[k]
  echo SWEEP $&k $&a $&b
  let k = k + 1
end
.endc
.end
