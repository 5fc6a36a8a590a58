* opamp differential output swing (docs/limits.md, definition 2): the largest differential output
* range, peak to peak and symmetric about zero differential output (the 0.9 V output common mode),
* over which the op-amp's incremental differential open-loop gain A(Vod) = dVod / dVid stays within
* ${ADROP_DB} dB of A(0).  Vid is the voltage between the op-amp's own input pins.
* Configuration: the DAC buffer's, unity gain (inverting, beta = 0.5: Rin = Rf = ${RF} at the
* ports, input common mode 0.9 V), so A carries the feedback network's load: at tt 27 C 1.8 V,
* A(0) is 96.4 dB here against the unloaded 102.1 dB of benches/loopgain.spice (ol_gain_db),
* and 102.1 dB here too with Rin = Rf = 20 Meg (measured).
* Method: the differential input is set to a sequence of DC levels (`alter` of vip's dc value);
* at each, `ac` at 1 Hz solves the operating point and the small-signal circuit at it, and A is
* |vod / vid| of the AC solution at the op-amp's pins.  The AC ratio is a linear solve, where a
* ramp or a DC sweep would have to difference microvolts of vid against the simulator's
* tolerances (node voltages good to about 1e-3 relative).  1 Hz lies far below the open-loop
* dominant pole: at 0.01 Hz every printed figure is the same (ss -40 C 1.98 V, the highest A(0)).
* Levels: from Vod = 0 out on each side in steps of ${SWSTEP} V of Vod; where a step falls more
* than ${ADROP_DB} dB below A(0), that step is walked again in steps of ${SWFINE} V, and the
* crossing is interpolated (linear in dB against the measured Vod) between the last level within
* the limit and the first beyond it.  A(Vod) falls smoothly and monotonically on each side: with
* every level ${SWFINE} V apart (SWSTEP = SWFINE) the figures are the same to every printed digit
* at all 45 full-form conditions (measured), so the coarse steps skip nothing.  Each level is
* printed as `SWPT vod A_dB`.
* Count-limited: at most ${SWMAX} / ${SWSTEP} coarse and ${SWSTEP} / ${SWFINE} fine levels per side;
* a side that never drops ${ADROP_DB} dB within ${SWMAX} V prints no figure (a measurement error).
* Each level's operating point is solved afresh (dynamic gmin stepping): a dc sweep's
* continuation from the previous level fails here and falls back to the same stepping (itl2 = 50:
* at all 161 levels of a 10 mV input sweep; itl2 = 1000: at 46 of them, in 6x the time; measured).
* swing_pos_v / swing_neg_v: |Vod| at the crossing on each side (information);
* swing_vpp = 2 * min(swing_pos_v, swing_neg_v); swing_a0_db: A(0) in dB (information).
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
vip sp 0 dc ${VCM} ac 0.5
ein sn 0 vcmx sp 1
vcmx vcmx 0 {2*${VCM}}
ri1 sp inn ${RF}
ri2 sn inp ${RF}
rf1 outp inn ${RF}
rf2 outn inp ${RF}
.control
set noaskquit
* the operating point of each `ac` is kept as plot op1 beside ac1 (Vod at the level)
set keepopinfo
save outp outn inp inn
let nmax = 1 + 2 * (ceil(${SWMAX} / ${SWSTEP}) + ceil(${SWSTEP} / ${SWFINE}))
let nfine = ceil(${SWSTEP} / ${SWFINE}) - 1
let n = 0
* side 0: the centre (A(0)); then +1 (outp above outn) and -1
let side = 0
let lev = 0
let fine = 0
let kf = 0
let a0 = 0
let pvod = 0
let pdrop = 0
let cvod = 0
let cdrop = 0
let lpos = -1
let lneg = -1
let run = 1
while run
  let vs = ${VCM} - side * lev / 2
  alter vip dc = vs
  ac lin 1 1 1
  let pv = op1.v(outp) - op1.v(outn)
  let pa = db(mag((ac1.v(outp) - ac1.v(outn)) / (ac1.v(inp) - ac1.v(inn))))
  setplot const
  let vod = ac1.pv
  let adb = ac1.pa
  destroy all
  let n = n + 1
  echo SWPT $&vod $&adb
  let lev0 = lev
  let newside = 0
  if side = 0
    let a0 = adb
    let pvod = vod
    let pdrop = 0
    let side = 1
    let lev = ${SWSTEP}
  else
    let drop = a0 - adb
    if fine = 0
      if drop > ${ADROP_DB}
        * walk this coarse step again in fine steps, from the last level within the limit
        let cvod = vod
        let cdrop = drop
        let fine = 1
        let kf = 1
        let lev = lev0 - ${SWSTEP} + ${SWFINE}
      else
        let pvod = vod
        let pdrop = drop
        let lev = lev0 + ${SWSTEP}
      end
    else
      if drop > ${ADROP_DB}
        let cvod = vod
        let cdrop = drop
        let newside = 1
      else
        let pvod = vod
        let pdrop = drop
        if kf >= nfine
          * every fine level within the limit: the crossing lies before the coarse level
          let newside = 1
        else
          let kf = kf + 1
          let lev = lev0 + ${SWFINE}
        end
      end
    end
    if newside
      let x = abs(pvod + (${ADROP_DB} - pdrop) / (cdrop - pdrop) * (cvod - pvod))
      if side = 1
        let lpos = x
        let side = -1
      else
        let lneg = x
        let run = 0
      end
      let lev = ${SWSTEP}
      let fine = 0
      let pvod = 0
      let pdrop = 0
    end
    if lev > ${SWMAX} + ${SWFINE} / 2
      echo SWING no ${ADROP_DB} dB drop within ${SWMAX} V on side $&side
      let run = 0
    end
  end
  if n >= nmax
    let run = 0
  end
end
echo SWING levels $&n of at most $&nmax
if lpos > 0
  if lneg > 0
    let sw = 2 * lpos
    if lneg < lpos
      let sw = 2 * lneg
    end
    echo RESULT swing_vpp $&sw
    echo RESULT swing_pos_v $&lpos
    echo RESULT swing_neg_v $&lneg
  end
end
echo RESULT swing_a0_db $&a0
.endc
.end
