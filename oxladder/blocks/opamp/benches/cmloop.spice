* opamp common-mode loop gain by Middlebrook's double injection.  The generator's cm_probe
* variant brings the CMFB sense node (cms) and the CMFB amplifier input (cmi) out as two
* ports; the probe sits between them.  Differential mode in unity-gain feedback as in use.
${LIB}
.temp ${TEMP}
${DUT}
vdd vdd 0 ${VDD}
vss vss 0 0
vcm vcm 0 ${VCM}
ib vdd ibias ${IB}
cl1 outp 0 ${CL}
cl2 outn 0 ${CL}
xdut vdd vss inp inn outp outn vcm ibias cms cmi ${SUBCKT}
vzp inn outp 0
vzn inp outn 0
vz cmi cms dc 0 ac 1
iz 0 cmi dc 0 ac 0
.control
set noaskquit
ac dec 40 1 10g
let va1 = v(cms)
let vb1 = v(cmi)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 1 10g
let ia = i(vz)
let ib = 1 - ia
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
let ugbm = ugb / 1e6
echo RESULT cm_pm_deg $&pm
echo RESULT cm_ugb_mhz $&ugbm
echo RESULT cm_gain_db $&dcg
echo RESULT cm_gm_db $&gmar
set wr_singlescale
set wr_vecnames
wrdata cmloop.txt f tdb tph
.endc
.end
