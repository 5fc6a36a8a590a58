* opamp CMRR: unity-gain feedback with a common-mode source in series with both feedback
* paths.  The differential output is then vc * Acd / (1 + Add) = vc / CMRR (Add >> 1), so
* CMRR = |vc / vod|.  A perfectly symmetric circuit gives vod = 0: the figure is capped at
* 300 dB there; mismatch (Monte Carlo) and the input_w_double fault give the real numbers.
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
ac dec 10 1 10meg
let vod = mag(v(outp) - v(outn)) + 1e-15
let c = -db(vod)
let n = length(c)
let cdc = c[0]
let c1m = c[60]
echo RESULT cmrr_dc_db $&cdc
echo RESULT cmrr_1mhz_db $&c1m
.endc
.end
