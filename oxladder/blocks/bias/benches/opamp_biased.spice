* bias: the op-amp run from the real bias chain (bandgap ibg -> bias mirrors -> iop -> the
* op-amp's ibias pin; no ideal current source), at the condition's corner, temperature and
* supply.  Unity-gain differential feedback (outp -> inn, outn -> inp), 2 pF on each output,
* loop gain by Middlebrook's double injection as in the op-amp's own loopgain bench:
* DC loop gain (beta = 1, so the open-loop DC gain), unity-gain frequency, phase margin.
* Op-amp power = VDD x (op-amp supply current + the delivered reference current), the same
* bookkeeping as the op-amp's op bench (there the ibias current is drawn from vdd too).
* vcm (0.9 V CMFB reference) is a bench source at the op-amp's port (see bias/hand.py).
${LIB}
.temp ${TEMP}
${DUT}
.option reltol=1e-5 vntol=1e-9 abstol=1e-14 itl1=500 itl2=500
.nodeset v(xbg.va)=0.7 v(xbg.vb)=0.7 v(vref)=1.2 v(xbg.vr)=1.2 v(xbg.sx)=1.3
.nodeset v(outp)=${VCM} v(outn)=${VCM} v(inp)=${VCM} v(inn)=${VCM} v(ibias)=0.7 v(ibg)=0.95
vdd vdd 0 ${VDD}
vdda vdda 0 ${VDD}
vss vss 0 0
vcm vcm 0 ${VCM}
xbg vdd 0 vref ibg oxl_bandgap
xbias vdd 0 ibg iop oxl_bias
* ammeter between the bias output and the op-amp's ibias pin
viop iop ibias 0
xdut vdda vss inp inn outp outn vcm ibias ${SUBCKT}
cl1 outp 0 ${CL}
cl2 outn 0 ${CL}
vzp inn outp dc 0 ac 1
vzn inp outn dc 0 ac -1
izp 0 inn dc 0 ac 0
izn inp 0 dc 0 ac 0
.control
set noaskquit
* transient operating point (the chain has a zero-current state; source stepping fails at ff -40 C),
* with the supplies ramped over 100 us: without the ramp it failed ("timestep too small") at
* sf_27C_1v62 and fs_m40C_1v98 in the full form; with it those give 67.0 / 88.0 MHz and tt,
* ss_125C_1v62, ff_m40C_1v98 keep their UGB to 0.01 % (measured)
optran 1 0 0 1u 300u 100u
op
let iop_ua = i(viop) * 1e6
let pwr = (-i(vdda) + i(viop)) * ${VDD} * 1000
let vibias = v(ibias)
echo RESULT iop_ua $&iop_ua
echo RESULT op_power_mw $&pwr
echo RESULT v_ibias $&vibias
ac dec 20 1 10g
let vb1 = v(inn) - v(inp)
let va1 = v(outp) - v(outn)
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 20 1 10g
let ia = i(vzp) - i(vzn)
let ib = 2 - ia
let tv = -ac1.va1 / ac1.vb1
let ti = ia / ib
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let f = real(frequency)
let n = length(f)
let dcg = tdb[0]
let ugb = 0
let pm = 0
let k = 1
while k < n
  if ugb = 0
    if tdb[k] < 0
      let fr = tdb[k-1] / (tdb[k-1] - tdb[k])
      let ugb = f[k-1] + fr * (f[k] - f[k-1])
      let pm = 180 + tph[k-1] + fr * (tph[k] - tph[k-1])
    end
  end
  let k = k + 1
end
let ugb_mhz = ugb / 1e6
echo RESULT op_dc_gain_db $&dcg
echo RESULT op_ugb_mhz $&ugb_mhz
echo RESULT op_pm_deg $&pm
.endc
.end
