* bandgap: Vref over temperature (-40..125 C in 1 C steps), box-method drift
${LIB}
${DUT}
.temp 27
.option reltol=1e-5 vntol=1e-9 abstol=1e-14 itl1=500 itl2=500
.nodeset v(xdut.va)=0.8 v(xdut.vb)=0.8 v(xdut.ng)=0.65 v(xdut.vg)=0.45 v(vref)=1.2 v(xdut.vr)=1.2 v(xdut.da)=0.85 v(xdut.tail)=1.5 v(xdut.sx)=1.8
vdd vdd 0 ${VDD}
* ibg port held at the bias block's input-diode level
vibg ibg 0 ${VIBG}
xdut vdd 0 vref ibg oxl_bandgap
.control
dc temp 125 -40 -1
let vr = v(vref)
let vref_27c = vr[98]
let vmx = vecmax(vr)
let vmn = vecmin(vr)
let vav = mean(vr)
let drift_ppm = (vmx - vmn) / (vav * 165) * 1e6
let ibg_27c = i(vibg)[98] * 1e6
let ibg_min = vecmin(i(vibg)) * 1e6
let ibg_max = vecmax(i(vibg)) * 1e6
echo RESULT vref_27c $&vref_27c
echo RESULT drift_ppm $&drift_ppm
echo RESULT ibg_27c_ua $&ibg_27c
echo RESULT ibg_min_ua $&ibg_min
echo RESULT ibg_max_ua $&ibg_max
set wr_singlescale
wrdata vref_vs_temp.txt v(vref)
.endc
.end
