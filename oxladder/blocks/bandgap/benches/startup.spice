* bandgap start-up: supply ramps of 1 us and 1 ms, and a copy held at the
* zero state (VG at the rail, every other node at 0 V) with a full supply.
* All transients use uic: the ramped copy starts from 0 V everywhere, which
* is consistent with a supply at 0 V; the held copy starts at the .ic state.
${LIB}
${DUT}
.temp ${TEMP}
.option reltol=1e-4
vramp vdd 0 pwl(0 0 1u ${VDD})
vibg ibg 0 ${VIBG}
xdut vdd 0 vref ibg oxl_bandgap
vdd2 vdd2 0 ${VDD}
vibg2 ibg2 0 ${VIBG}
xdut2 vdd2 0 vref2 ibg2 oxl_bandgap
.ic v(xdut2.vg)=${VDD} v(xdut2.ng)=0 v(xdut2.va)=0 v(xdut2.vb)=0 v(vref2)=0 v(xdut2.tail)=0 v(xdut2.da)=0
.control
let lo = ${VLO}
let hi = ${VHI}
tran 20n ${TSHORT} 0 100n
let v1 = v(vref)[length(v(vref)) - 1]
let v0 = v(vref2)[length(v(vref2)) - 1]
let started_ramp1us = (v1 gt lo) and (v1 lt hi)
let started_zero = (v0 gt lo) and (v0 lt hi)
set wr_singlescale
wrdata startup_ramp1us.txt v(vdd) v(vref) v(vref2)
echo RESULT vref_end_ramp1us $&v1
echo RESULT vref_end_zero $&v0
echo RESULT started_ramp1us $&started_ramp1us
echo RESULT started_zero $&started_zero
alter @vramp[pwl] = [ 0 0 1m ${VDD} ]
tran 1u ${TLONG} 0 0.2u
let v2 = v(vref)[length(v(vref)) - 1]
let started_ramp1ms = (v2 gt lo) and (v2 lt hi)
wrdata startup_ramp1ms.txt v(vdd) v(vref)
let started = tran1.started_ramp1us and started_ramp1ms and tran1.started_zero
echo RESULT vref_end_ramp1ms $&v2
echo RESULT started_ramp1ms $&started_ramp1ms
echo RESULT started $&started
.endc
.end
