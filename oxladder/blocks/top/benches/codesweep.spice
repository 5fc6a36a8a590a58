* top codesweep: every code of the whole chain (bandgap, bias, reference drivers, ladder,
* output buffer), static: a slow staircase, code k held for ${TCODE} (several times the settling
* time), the outputs sampled at the end of each interval.  RESULT static_drift_lsb is the largest
* change of the differential output over the last half of any interval: near 0 proves the samples
* are DC values, not settling (a DC sweep with .op per code does not work here: ngspice's own op
* lands in the bandgap's dead state from any guess we gave it, and its optran ramps every source,
* the code too, in a dc sweep; measured 2026-12-16: even 1 mV continuation steps of vdd, or an op
* seeded by .nodeset on every node from a converged solution, fail Newton, and a dc sweep whose
* points are transient operating points seeded from the previous code cost 293-381 CPU s a corner
* against 209-294 for this deck (two runs, shared machine) and had not settled at ff_m40C_1v98:
* drift 0.19 LSB, INL 0.51 LSB).
* The bandgap must sit within ${VBG_MIN}-${VBG_MAX} V at every sampled code, or the deck prints an
* ERROR line and no figure counts (a chain in a dead state gives a clean-looking sweep).
* Bench-only ideal elements: supply, code bit sources, the 2 pF loads.
${LIB}
.temp ${TEMP}
${DUT}
.param vddp=${VDD}
vdd vdd 0 ${VDD}
${BITSRC}
xdut vdd 0 ${BITNETS} outp outn ${TOP}
clp outp 0 ${CLOAD}
cln outn 0 ${CLOAD}
.control
${OPTRAN}
tran ${TSTEP} ${TSTOP} 0 ${TSTEPMAX}

let vdt = v(outp) - v(outn)
let vct = (v(outp) + v(outn))/2
let rpt = v(xdut.refp)
let rnt = v(xdut.refn)
let bgt = v(xdut.vbg)
linearize vdt vct rpt rnt bgt
let ncodes = ${NCODES}
let vd = vector(ncodes)
let dr = vector(ncodes)
let vc = vector(ncodes)
let rp = vector(ncodes)
let rn = vector(ncodes)
let bgs = vector(ncodes)
let code = 0
while code < ncodes
  let idx = floor(((code + 1) * ${TCODE} - ${TSAMPLE}) / ${TSTEP} + 0.5)
  let idh = floor(((code + 0.5) * ${TCODE}) / ${TSTEP} + 0.5)
  let dr[code] = abs(vdt[idx] - vdt[idh])
  let vd[code] = vdt[idx]
  let vc[code] = vct[idx]
  let rp[code] = rpt[idx]
  let rn[code] = rnt[idx]
  let bgs[code] = bgt[idx]
  let code = code + 1
end
* the chain's state at every sampled code: the bandgap in its working state
let bgmin = vecmin(bgs)
let bgmax = vecmax(bgs)
let vref_ok = 1
if bgmin < ${VBG_MIN}
  let vref_ok = 0
end
if bgmax > ${VBG_MAX}
  let vref_ok = 0
end
echo RESULT vbg_min_v $&bgmin
echo RESULT vbg_max_v $&bgmax
echo RESULT vref_ok $&vref_ok
if vref_ok = 0
  echo ERROR: bandgap outside ${VBG_MIN}-${VBG_MAX} V in the code sweep, min $&bgmin V max $&bgmax V: the chain is not in its working state, no figure counts
end
${METRICS}
* endpoint INL/DNL (held), best fit (information), monotonicity, output CM over codes
echo RESULT inl_lsb $&inl_lsb
echo RESULT dnl_lsb $&dnl_lsb
echo RESULT inl_bestfit_lsb $&inl_bf
* best-fit DNL: steps in units of the least-squares slope
let dnl_bf = vecmax(abs(step / slope - 1))
echo RESULT dnl_bestfit_lsb $&dnl_bf
echo RESULT monotonic $&mono
let drift = vecmax(dr) / lsb
echo RESULT static_drift_lsb $&drift
echo RESULT fs_vpp $&fs_vpp
echo RESULT cm_dev_mv $&cm_dev
let cmmean = mean(vc)
echo RESULT out_cm_v $&cmmean
let rpm = mean(rp)
let rnm = mean(rn)
let rpd = 1000 * (vecmax(rp) - vecmin(rp))
let rnd = 1000 * (vecmax(rn) - vecmin(rn))
echo RESULT refp_v $&rpm
echo RESULT refn_v $&rnm
echo RESULT refp_var_mv $&rpd
echo RESULT refn_var_mv $&rnd
let bg = bgt[length(bgt) - 1]
echo RESULT vbg_v $&bg
let k = 0
while k < ncodes
  let a = vd[k]
  let b = vc[k]
  echo SWEEP $&k $&a $&b
  let k = k + 1
end
.endc
.end
