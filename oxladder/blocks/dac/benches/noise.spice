* dac noise: differential output noise integrated 1 kHz - 10 MHz at mid code, ${CLOAD} per output.
* DUT: ${DUTKIND} (see step.spice): ladder + switches + drivers + op-amp and its feedback
* resistors; refp/refn are ideal (noiseless) bench sources, so reference noise is NOT included
* here (the top-level bench adds it).
${LIB}
.temp ${TEMP}
${DUT}
.param vddp=${VDD}
vdd vdd 0 ${VDD}
vrefp refp 0 ${REFP}
vrefn refn 0 ${REFN}
${BITSRC_MID}
${BUFSRC}
xdut vdd 0 refp refn ${BITNETS} ${BUFPORTS} outp outn ${TOP}
clp outp 0 ${CLOAD}
cln outn 0 ${CLOAD}
.control
${OPTRAN}
op
* sanity: outputs at the 0.9 V common mode (a latched or dead buffer would not be)
let cmerr = 1000 * abs((v(outp) + v(outn))/2 - ${VOCM})
echo RESULT out_cm_err_mv $&cmerr
noise v(outp,outn) vd0 dec 20 1k 10meg 1
setplot noise2
let nz = onoise_total * 1e6
setplot op1
let nzv = noise2.nz
if cmerr < ${CMTOL}
  echo RESULT noise_uvrms $&nzv
else
  echo RESULT noise_uvrms nan
end
let buffered = ${BUFFERED}
echo RESULT buffered $&buffered
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
