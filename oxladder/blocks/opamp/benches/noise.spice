* opamp input-referred noise: open loop (DC held by a 1 Gohm / 1 F servo at the ports),
* differential input from one source (vid, split by ideal port VCVS), .noise on outp - outn.
${LIB}
.temp ${TEMP}
${DUT}
vdd vdd 0 ${VDD}
vss vss 0 0
vcm vcm 0 ${VCM}
ib vdd ibias ${IB}
xdut vdd vss inp inn outp outn vcm ibias ${SUBCKT}
rf1 outp inn 1e9
rf2 outn inp 1e9
cf1 inp sp 1
cf2 inn sn 1
esp sp cmn vid 0 0.5
esn sn cmn vid 0 -0.5
vcmi cmn 0 ${VCM}
vid vid 0 dc 0 ac 1
cl1 outp 0 ${CL}
cl2 outn 0 ${CL}
.control
set noaskquit
op
noise v(outp, outn) vid dec 20 1k 100meg
setplot noise1
let f = real(frequency)
let n = length(f)
let en = inoise_spectrum * 1e9
* 1 MHz is a grid point of dec 20 from 1k (index 60)
let k = 60
let e1m = en[k]
let f1m = f[k]
echo RESULT noise_1mhz_nv $&e1m
echo RESULT noise_f_check $&f1m
let e10k = en[20]
let e100k = en[40]
let e10m = en[80]
echo RESULT noise_10khz_nv $&e10k
echo RESULT noise_100khz_nv $&e100k
echo RESULT noise_10mhz_nv $&e10m
set wr_singlescale
set wr_vecnames
wrdata noise.txt f en
.endc
.end
