* opamp loop gain by Middlebrook's double injection (voltage + current), differential mode,
* unity-gain feedback (outp -> inn, outn -> inp): the worst-case feedback factor (beta = 1) of
* the DAC buffer.  Also the open-loop AC (DC held by a 1 Gohm / 1 F servo at the ports).
${LIB}
.temp ${TEMP}
${DUT}
vdd vdd 0 ${VDD}
vss vss 0 0
vcm vcm 0 ${VCM}
ib vdd ibias ${IB}
xdut vdd vss inp inn outp outn vcm ibias ${SUBCKT}
cl1 outp 0 ${CL}
cl2 outn 0 ${CL}
* probe: v(inn) = v(outp) + vzp ; current injected at the b side (op-amp inputs)
vzp inn outp dc 0 ac 1
vzn inp outn dc 0 ac -1
izp 0 inn dc 0 ac 0
izn inp 0 dc 0 ac 0
* open-loop copy: DC feedback only
xol vdd vss ip2 in2 op2 on2 vcm ibias2 ${SUBCKT}
ib2 vdd ibias2 ${IB}
rf1 op2 in2 1e9
rf2 on2 ip2 1e9
cf1 ip2 sp 1
cf2 in2 sn 1
esp sp 0 vid 0 0.5
esn sn 0 vid 0 -0.5
vid vid 0 dc 0 ac 1
cl3 op2 0 ${CL}
cl4 on2 0 ${CL}
.control
set noaskquit
op
ac dec 40 1 10g
let vb1 = v(inn) - v(inp)
let va1 = v(outp) - v(outn)
let aol = (v(op2) - v(on2))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 40 1 10g
let ia = i(vzp) - i(vzn)
let ib = 2 - ia
let tv = -ac1.va1 / ac1.vb1
let ti = ia / ib
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let f = real(frequency)
let adb = db(ac1.aol)
let aph = 180 / pi * cph(ac1.aol)
let n = length(f)
* DC gain, unity crossing, phase at it, -180 crossing
let dcg = tdb[0]
let ugb = 0
let pm = 0
let gmar = 0
let k = 1
while k < n
  if ugb = 0
    if tdb[k] < 0
      let fr = tdb[k-1] / (tdb[k-1] - tdb[k])
      let ugb = f[k-1] + fr * (f[k] - f[k-1])
      let pm = 180 + tph[k-1] + fr * (tph[k] - tph[k-1])
    end
  end
  if gmar = 0
    if tph[k] < -180
      let fr = (tph[k-1] + 180) / (tph[k-1] - tph[k])
      let gmar = -(tdb[k-1] + fr * (tdb[k] - tdb[k-1]))
    end
  end
  let k = k + 1
end
if gmar = 0
  let gmar = -tdb[n-1]
end
let olg = adb[0]
let olugb = 0
let olpm = 0
let k = 1
while k < n
  if olugb = 0
    if adb[k] < 0
      let fr = adb[k-1] / (adb[k-1] - adb[k])
      let olugb = f[k-1] + fr * (f[k] - f[k-1])
      let olpm = 180 + aph[k-1] + fr * (aph[k] - aph[k-1])
    end
  end
  let k = k + 1
end
let ugb_mhz = ugb / 1e6
let ol_ugb_mhz = olugb / 1e6
echo RESULT dc_gain_db $&dcg
echo RESULT ugb_mhz $&ugb_mhz
echo RESULT pm_deg $&pm
echo RESULT gm_db $&gmar
echo RESULT ol_gain_db $&olg
echo RESULT ol_ugb_mhz $&ol_ugb_mhz
echo RESULT ol_pm_deg $&olpm
set wr_singlescale
set wr_vecnames
wrdata loopgain.txt f tdb tph adb aph
.endc
.end
