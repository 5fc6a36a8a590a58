* bandgap: Vref over temperature for each fixed-seed Monte Carlo sample
* (global process + mismatch: lib section "mc" with MC_MM_SWITCH=1).
* One library load; seeds 1..${SEEDS}; one RESULT line per sample.
${LIB}
.param MC_MM_SWITCH=1
${DUT}
.temp 27
.option reltol=1e-5 vntol=1e-9 abstol=1e-14 itl1=500 itl2=500
.nodeset v(xdut.va)=0.8 v(xdut.vb)=0.8 v(xdut.ng)=0.65 v(xdut.vg)=0.45 v(vref)=1.2 v(xdut.vr)=1.2 v(xdut.da)=0.85 v(xdut.tail)=1.5 v(xdut.sx)=1.8
vdd vdd 0 ${VDD}
vibg ibg 0 ${VIBG}
xdut vdd 0 vref ibg oxl_bandgap
.control
let run = 0
while run < ${SEEDS}
  let sd = run + 1
  setseed $&sd
  mc_source
  dc temp 125 -40 -${TSTEP}
  let vr = v(vref)
  let i27 = (125 - 27) / ${TSTEP}
  let i0 = floor(i27)
  let fr = i27 - i0
  let vref_27c = vr[i0] * (1 - fr) + vr[i0 + 1] * fr
  let drift_ppm = (vecmax(vr) - vecmin(vr)) / (mean(vr) * 165) * 1e6
  echo RESULT drift_ppm $&drift_ppm
  echo RESULT vref_27c $&vref_27c
  let run = run + 1
end
.endc
.end
