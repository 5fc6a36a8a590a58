* dac codesweep: every code at DC, one ngspice run (alter in a .control loop)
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
let vd = vector(ncodes)
let vc = vector(ncodes)
let code = 0
while code < ncodes
${SETBITS}
  op
  let tmpd = v(outp) - v(outn)
  let tmpc = (v(outp) + v(outn))/2
  setplot const
  let vd[code] = op1.tmpd
  let vc[code] = op1.tmpc
  destroy op1
  let code = code + 1
end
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
