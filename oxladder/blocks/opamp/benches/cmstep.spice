* opamp common-mode loop stability seen only at the ports, so that it runs unchanged on the
* extracted netlist (cmloop needs the cm_probe variant, which the layout does not have).
* Differential mode in unity-gain feedback as in use; the `vcm` reference port is driven (AC).
*
* Why vcm: it is the gate of the CMFB pair's reference side (mc2).  With the pair's tail a
* current source, a signal on mc2 steers the same current as its negative on the sense side
* (mc1), so the vcm -> output-CM transfer is H = T' / (1 + T), T the CM loop gain and T' the
* same path entered at mc2, and the loop gain is recovered as
*     T_est = H / (1 - H)
* (H is used as it is, not as H / H(0): H(0) rounds to exactly 1 when the loop gain is high).
* T' is not exactly T: a signal on mc2 reaches mc1's current through the pair's tail node
* (one more pole), so T_est's phase margin cm_port_pm_deg reads lower than cmloop's probe
* figure, by 12.8-14.2 deg over the full form (measured; spec.yaml, opamp.cmfb_pm_port).
* The closed-loop poles are those of 1 + T either way: a loop near instability shows as a
* collapse of cm_port_pm_deg (cm_sense_cap_open fault: ~4.5 deg, probe ~5.5) and as peaking
* of |H| (cm_peak_db), printed beside it.
${LIB}
.temp ${TEMP}
${DUT}
vdd vdd 0 ${VDD}
vss vss 0 0
vcm vcm 0 dc ${VCM} ac 1
ib vdd ibias ${IB}
cl1 outp 0 ${CL}
cl2 outn 0 ${CL}
xdut vdd vss inp inn outp outn vcm ibias ${SUBCKT}
vzp inn outp 0
vzn inp outn 0
.control
set noaskquit
op
ac dec 40 1 10g
let h = (v(outp) + v(outn)) / 2
let t = h / (1 - h)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let hdb = db(h)
let f = real(frequency)
let n = length(f)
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
* T_est is positive at DC (H(0) ~ 1), so its phase at the crossover reads near +180..+270
* rather than -180..-90: wrap the PM into -180..180
if pm > 180
  let pm = pm - 360
end
let peak = vecmax(hdb)
let ugbm = ugb / 1e6
echo RESULT cm_port_pm_deg $&pm
echo RESULT cm_port_ugb_mhz $&ugbm
echo RESULT cm_peak_db $&peak
set wr_singlescale
set wr_vecnames
wrdata cmstep.txt f tdb tph hdb
.endc
.end
