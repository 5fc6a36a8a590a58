* bandgap: power at the condition's supply, line regulation over 1.62-1.98 V,
* PSRR at 1 kHz and 1 MHz (small-signal on VDD), output noise 1 kHz-10 MHz.
${LIB}
${DUT}
.temp ${TEMP}
.option reltol=1e-5 vntol=1e-9 abstol=1e-14 itl1=500 itl2=500
.nodeset v(xdut.va)=0.7 v(xdut.vb)=0.7 v(vref)=1.2 v(xdut.vr)=1.2 v(xdut.sx)=1.3
vdd vdd 0 dc ${VDD} ac 1
* ibg port held at the bias block's input-diode level
vibg ibg 0 ${VIBG}
xdut vdd 0 vref ibg oxl_bandgap
.control
op
let power_uw = -i(vdd) * ${VDD} * 1e6
let vref_op = v(vref)
echo RESULT power_uw $&power_uw
echo RESULT vref_op $&vref_op
dc vdd 1.98 1.62 -0.01
let vr = v(vref)
let line_mv_per_v = (vr[0] - vr[length(vr) - 1]) / 0.36 * 1e3
echo RESULT line_mv_per_v $&line_mv_per_v
ac dec 20 100 100meg
meas ac g1k find vdb(vref) at=1e3
meas ac g1m find vdb(vref) at=1e6
let psrr_1k_db = -g1k
let psrr_1m_db = -g1m
echo RESULT psrr_1k_db $&psrr_1k_db
echo RESULT psrr_1m_db $&psrr_1m_db
noise v(vref) vdd dec 20 1k 10meg 1
setplot noise2
let noise_uvrms = onoise_total * 1e6
echo RESULT noise_uvrms $&noise_uvrms
.endc
.end
