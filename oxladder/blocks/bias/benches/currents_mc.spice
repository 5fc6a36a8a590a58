* bias: delivered current over fixed-seed Monte Carlo (global process +
* mismatch, lib section "mc" with MC_MM_SWITCH=1), real bandgap as source.
${LIB}
.param MC_MM_SWITCH=1
${DUT}
.temp ${TEMP}
.option reltol=1e-5 vntol=1e-9 abstol=1e-14 itl1=500 itl2=500
.nodeset v(xbg.va)=0.7 v(xbg.vb)=0.7 v(vref)=1.2 v(xbg.vr)=1.2 v(xbg.sx)=1.3
vdd vdd 0 ${VDD}
xbg vdd 0 vref ibg oxl_bandgap
xbias vdd 0 ibg iop oxl_bias
viop iop 0 ${VIOP}
.control
let run = 0
while run < ${SEEDS}
  let sd = run + 1
  setseed $&sd
  mc_source
  op
  let iop_ua = i(viop) * 1e6
  let iref_err_pct = (iop_ua / ${IOP_UA} - 1) * 100
  echo RESULT iop_ua $&iop_ua
  echo RESULT iref_err_pct $&iref_err_pct
  let run = run + 1
end
.endc
.end
