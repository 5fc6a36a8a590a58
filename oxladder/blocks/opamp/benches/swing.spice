* opamp differential output swing, in the DAC buffer configuration (inverting, gain -1:
* Rin = Rf = ${RF} at the ports, input common mode 0.9 V).  The differential input is swept
* and the incremental gain d(vod)/d(vid) is held against its mid-scale value; the swing is
* the output span, around mid-scale, over which it stays within ${GERR} (relative).
* The sweep is a quasi-static ramp (transient), not a `dc` sweep: ngspice's dc sweep fell back
* to gmin stepping at every one of its 161 points (about 1200 s on the extraction against 41 s
* for the ramp, measured).  0.025 V/us at the input is ~1/3000 of what the loop (UGB > 50 MHz)
* follows: the ramp gives the dc sweep's figure to the grid step (3.1598 Vpp at tt, both),
* and a 4x faster ramp visibly did not (3.04 against 3.14 Vpp on the extraction).
* The samples are linearized to the dc sweep's grid: 10 mV of vip every 0.4 us.
${LIB}
.temp ${TEMP}
${DUT}
vdd vdd 0 ${VDD}
vss vss 0 0
vcm vcm 0 ${VCM}
ib vdd ibias ${IB}
cl1 outp 0 ${CL}
cl2 outn 0 ${CL}
xdut vdd vss inp inn outp outn vcm ibias ${SUBCKT}
vip sp 0 dc ${VCM} pwl(0 ${SWLO} ${SWT} ${SWHI})
ein sn 0 vcmx sp 1
vcmx vcmx 0 {2*${VCM}}
ri1 sp inn ${RF}
ri2 sn inp ${RF}
rf1 outp inn ${RF}
rf2 outn inp ${RF}
.control
set noaskquit
tran 0.4u ${SWT} 0 80n
linearize v(sp) v(outp) v(outn)
let vv = 2 * (v(sp) - ${VCM})
let od = v(outp) - v(outn)
let nv = length(vv)
let mid = floor(nv / 2)
let g0 = (od[mid+1] - od[mid-1]) / (vv[mid+1] - vv[mid-1])
let hi = mid
let lo = mid
let go = 1
while go
  if hi >= nv - 2
    let go = 0
  else
    let g = (od[hi+2] - od[hi]) / (vv[hi+2] - vv[hi])
    if abs(g / g0 - 1) > ${GERR}
      let go = 0
    else
      let hi = hi + 1
    end
  end
end
let go = 1
while go
  if lo <= 1
    let go = 0
  else
    let g = (od[lo] - od[lo-2]) / (vv[lo] - vv[lo-2])
    if abs(g / g0 - 1) > ${GERR}
      let go = 0
    else
      let lo = lo - 1
    end
  end
end
let sw = abs(od[hi] - od[lo])
echo RESULT swing_vpp $&sw
echo RESULT swing_gain0 $&g0
.endc
.end
