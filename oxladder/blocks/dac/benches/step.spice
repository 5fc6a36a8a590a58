* dac step: full-scale step (code 0 -> 2^N-1) and major-carry step (2^(N-1)-1 -> 2^(N-1)),
* settle to 0.5 LSB (differential) of the final value; two DUT copies in one transient.
* DUT: ${DUTKIND}: ladder + oxladder/blocks/opamp in the inverting gain -1 configuration
*   (generator.generate_buffered: Rin = R + ladder R, Rf = 2R, Cf), each op-amp output into
*   ${CLOAD} (the top chain runs this deck too: RESULT buffered says the output is buffered).
* Bench-only ideal elements: supply, refp/refn, vcm (0.9 V) and ibias (20 uA, one source per
* op-amp copy) at the ports,
* bit sources, load capacitors.
${LIB}
.temp ${TEMP}
${DUT}
.param vddp=${VDD}
vdd vdd 0 ${VDD}
vrefp refp 0 ${REFP}
vrefn refn 0 ${REFN}
${BITSRC_FS}
${BUFSRC}
xfs vdd 0 refp refn ${BITNETS} ${BUFPORTS} outpf outnf ${TOP}
clpf outpf 0 ${CLOAD}
clnf outnf 0 ${CLOAD}
${BITSRC_MC}
xmc vdd 0 refp refn ${BITNETS_MC} ${BUFPORTS_MC} outpc outnc ${TOP}
clpc outpc 0 ${CLOAD}
clnc outnc 0 ${CLOAD}
.control
${OPTRAN}
* tmax 0.2 ns: settling within 0.1 ns and glitch area within 1 % of tmax 0.05 ns at tt
* (139.89 / 139.96 ns, 432 / 435 pV.s, measured), 30 % less time
tran 0.05n ${TSTOP} 0 0.2n
let tol = ${LSB} / 2
let vdf = v(outpf) - v(outnf)
let vdc = v(outpc) - v(outnc)
let last = length(vdf) - 1
let finf = vdf[last]
let finc = vdc[last]
let errf = abs(vdf - finf)
let errc = abs(vdc - finc)
let tolv = tol
meas tran tsf when errf=$&tolv cross=last
meas tran tsc when errc=$&tolv cross=last
let settle_fs = (tsf - ${T0}) * 1e9
let settle_carry = (tsc - ${T0}) * 1e9
let gl = vdc - finc
meas tran garea integ gl from=${T0} to=${TSTOP}
let glitch = garea * 1e12
* sanity: outputs at the 0.9 V common mode at the end (a latched or dead buffer would not be)
let cmf = (v(outpf) + v(outnf))/2
let cmerr = 1000 * abs(cmf[last] - ${VOCM})
echo RESULT out_cm_err_mv $&cmerr
if cmerr < ${CMTOL}
  echo RESULT settle_fs_ns $&settle_fs
  echo RESULT settle_carry_ns $&settle_carry
else
  echo RESULT settle_fs_ns nan
  echo RESULT settle_carry_ns nan
end
echo RESULT glitch_carry_pvs $&glitch
echo RESULT fs_final_v $&finf
let buffered = ${BUFFERED}
echo RESULT buffered $&buffered
wrdata step.dat vdf vdc
.endc
.end
