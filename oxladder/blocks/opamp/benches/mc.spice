* opamp Monte Carlo (device mismatch, ${COND}): ${SEEDS} fixed seeds 1..${SEEDS}, one library
* load.  Unity-gain feedback with a common-mode source in series with both feedback paths:
* op gives the offset (outp - outn) and the output common mode; a 1 Hz AC point gives CMRR.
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
vzp inn outp dc 0 ac 1
vzn inp outn dc 0 ac 1
.control
set noaskquit
let run = 0
while run < ${SEEDS}
  let sd = run + 1
  setseed $&sd
  mc_source
  op
  let vos = (v(outp) - v(outn)) * 1000
  let vocm = ((v(outp) + v(outn)) / 2 - ${VCM}) * 1000
  echo RESULT vos_mv $&vos
  echo RESULT vocm_err_mv $&vocm
  ac lin 1 1 1
  let vod = mag(v(outp) - v(outn)) + 1e-15
  let cm = -db(vod)
  echo RESULT cmrr_dc_db $&cm
  let run = run + 1
end
.endc
.end
