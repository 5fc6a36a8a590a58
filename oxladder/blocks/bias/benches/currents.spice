* bias: delivered current with the real bandgap as its source, at the
* condition's corner, temperature and supply.  iop is held at the op-amp's
* bias-diode level (ideal source at the port: the load).
${LIB}
${DUT}
.temp ${TEMP}
.option reltol=1e-5 vntol=1e-9 abstol=1e-14 itl1=500 itl2=500
.nodeset v(xbg.va)=0.7 v(xbg.vb)=0.7 v(vref)=1.2 v(xbg.vr)=1.2 v(xbg.sx)=1.3
vdd vdd 0 ${VDD}
xbg vdd 0 vref ibg oxl_bandgap
xbias vdd 0 ibg iop oxl_bias
viop iop 0 ${VIOP}
.control
op
let iop_ua = i(viop) * 1e6
let iref_err_pct = (iop_ua / ${IOP_UA} - 1) * 100
let vibg = v(ibg)
echo RESULT iop_ua $&iop_ua
echo RESULT iref_err_pct $&iref_err_pct
echo RESULT v_ibg $&vibg
dc viop 0.7 0.8 0.1
let rout_mohm = 0.1 / (i(viop)[0] - i(viop)[1]) / 1e6
echo RESULT rout_mohm $&rout_mohm
.endc
.end
