* top noise: differential output noise of the whole chain integrated 1 kHz - 10 MHz at one code
* (${CODE}), ${CLOAD} per output (the DAC block's noise.spice on the top cell, plus state checks).
* The .noise analysis solves its own operating point; the deck re-solves it the same way after
* the analysis and prints the state (vbg, refp, refn, output CM), so a noise figure taken on a
* dead or wrong state (the old decks': code-independent to six digits) is visible.
* Bench-only ideal elements: supply, code bit sources, the 2 pF loads.
${LIB}
.temp ${TEMP}
${DUT}
.param vddp=${VDD}
vdd vdd 0 ${VDD}
${BITSRC_MID}
xdut vdd 0 ${BITNETS} outp outn ${TOP}
clp outp 0 ${CLOAD}
cln outn 0 ${CLOAD}
.control
${OPTRAN}
noise v(outp,outn) vd0 dec 20 1k 10meg 1
setplot noise2
let nz = onoise_total * 1e6
op
let cmerr = 1000 * abs((v(outp) + v(outn))/2 - ${VOCM})
let vbg = v(xdut.vbg)
let rp = v(xdut.refp)
let rn = v(xdut.refn)
let vod = v(outp) - v(outn)
echo RESULT out_cm_err_mv $&cmerr
echo RESULT vbg_v $&vbg
echo RESULT refp_v $&rp
echo RESULT refn_v $&rn
echo RESULT vod_v $&vod
let nzv = noise2.nz
if cmerr < ${CMTOL}
  echo RESULT noise_uvrms $&nzv
else
  echo RESULT noise_uvrms nan
end
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
