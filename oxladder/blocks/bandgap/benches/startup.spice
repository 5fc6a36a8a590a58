* bandgap start-up (docs/limits.md, row bandgap.startup): VDD ramps from 0 to
* the condition's supply in 10 us; Vref must be within 1 % of its DC value at
* 20 us and stay inside that band at every time point to the end of the
* transient (30 us).  The same test (1 % band from 20 us to the end) is applied
* to two more cases, each a term of started: a 1 us ramp, and a copy held at the
* zero state (VG at the rail, every other node at 0 V) with the full supply from
* t = 0.  A 1 ms ramp is judged the same way from 20 us after its ramp ends
* (1.02 ms) to the end of its transient (1.03 ms), and is a term of started too.
*
* DC value VDC: the op below.  xdut0 is the same netlist at the same condition
* with its supply vdd0 at VDD; the op solves it by Newton (.ic acts only on a
* transient's operating point, never on an op), and its Vref is VDC.  The
* .nodeset on the OTA output NG (0.7 V, its level at the working point, 0.66-0.77
* V over the corners) is a starting guess only: ngspice releases it before the
* op converges, so VDC is a DC solution of the circuit as it stands (without the
* guess the op lands on the same state at every corner, within 1e-4 V).  VDC
* must be the working state (VDC_MIN..VDC_MAX): a DC solution anywhere else (the
* zero or a low-current state) gives started = 0.
*
* Every transient uses uic: no operating point is solved before it.  The ramped
* copy starts with 0 V on every internal node, which is its DC state with the
* supply at 0 V at t = 0 (the ibg port is held at VIBG by its source throughout);
* the held copy starts at its .ic state (nodes not named there at 0 V) with VDD
* already applied.  The maximum time step of each transient is fixed (tmax:
* 20 ns in the 30 us runs, 0.2 us in the 1.03 ms run).
*
* RESULT lines: vref_dc (V); per case (ramp10us, ramp1us, zero, ramp1ms)
* vref_err20_<case>_pct, |Vref - VDC| / VDC in % at 20 us (ramp1ms: at
* 1.02 ms); t_band_<case>_us, the last time point (us) with Vref outside the
* band, i.e. the time from which Vref stays within 1 % (equal to the end of the
* transient when it is outside at the end); started_<case>; started, all four.
${LIB}
${DUT}
.temp ${TEMP}
.option reltol=1e-4
* ramped copy: 10 us, then 1 us and 1 ms (alter below); the judging time is a
* breakpoint of the source, so it is a time point of the transient
vramp vdd 0 pwl(0 0 10u ${VDD} 20u ${VDD})
vibg ibg 0 ${VIBG}
xdut vdd 0 vref ibg oxl_bandgap
* copy at full supply: the op's DC value, then the held zero state in the
* first transient (its supply at 0 V in the later ones)
vdd0 vdd0 0 ${VDD}
vibg0 ibg0 0 ${VIBG}
xdut0 vdd0 0 vref0 ibg0 oxl_bandgap
.nodeset v(xdut0.ng)=0.7
.ic v(xdut0.vg)=${VDD} v(xdut0.ng)=0 v(xdut0.va)=0 v(xdut0.vb)=0 v(vref0)=0 v(xdut0.tail)=0 v(xdut0.da)=0
.control
set wr_singlescale
op
let vdc = v(vref0)
let dc_ok = (vdc gt ${VDC_MIN}) and (vdc lt ${VDC_MAX})
echo RESULT vref_dc $&vdc
* 10 us ramp, and the held copy
tran 10n 30u 0 20n uic
meas tran v20_ramp10us find v(vref) at=20u
meas tran v20_zero find v(vref0) at=20u
let e20_ramp10us = 100 * abs(v20_ramp10us - op1.vdc) / op1.vdc
let e20_zero = 100 * abs(v20_zero - op1.vdc) / op1.vdc
let out_ramp10us = abs(v(vref) - op1.vdc) gt (0.01 * op1.vdc)
let out_zero = abs(v(vref0) - op1.vdc) gt (0.01 * op1.vdc)
let after = time ge 20u
let ok_ramp10us = (e20_ramp10us le 1) and (vecmax(out_ramp10us * after) eq 0) and op1.dc_ok
let ok_zero = (e20_zero le 1) and (vecmax(out_zero * after) eq 0) and op1.dc_ok
let tb_ramp10us = 1e6 * vecmax(time * out_ramp10us)
let tb_zero = 1e6 * vecmax(time * out_zero)
wrdata startup_ramp10us.txt v(vdd) v(vref) v(vref0)
echo RESULT vref_err20_ramp10us_pct $&e20_ramp10us
echo RESULT vref_err20_zero_pct $&e20_zero
echo RESULT t_band_ramp10us_us $&tb_ramp10us
echo RESULT t_band_zero_us $&tb_zero
echo RESULT started_ramp10us $&ok_ramp10us
echo RESULT started_zero $&ok_zero
* 1 us ramp (held copy at 0 V supply from here on)
alter vdd0 0
alter @vramp[pwl] = [ 0 0 1u ${VDD} 20u ${VDD} ]
tran 10n 30u 0 20n uic
meas tran v20_ramp1us find v(vref) at=20u
let e20_ramp1us = 100 * abs(v20_ramp1us - op1.vdc) / op1.vdc
let out_ramp1us = abs(v(vref) - op1.vdc) gt (0.01 * op1.vdc)
let ok_ramp1us = (e20_ramp1us le 1) and (vecmax(out_ramp1us * (time ge 20u)) eq 0) and op1.dc_ok
let tb_ramp1us = 1e6 * vecmax(time * out_ramp1us)
wrdata startup_ramp1us.txt v(vdd) v(vref)
echo RESULT vref_err20_ramp1us_pct $&e20_ramp1us
echo RESULT t_band_ramp1us_us $&tb_ramp1us
echo RESULT started_ramp1us $&ok_ramp1us
* 1 ms ramp, judged from 1.02 ms
alter @vramp[pwl] = [ 0 0 1m ${VDD} 1.02m ${VDD} ]
tran 1u 1.03m 0 0.2u uic
meas tran v20_ramp1ms find v(vref) at=1.02m
let e20_ramp1ms = 100 * abs(v20_ramp1ms - op1.vdc) / op1.vdc
let out_ramp1ms = abs(v(vref) - op1.vdc) gt (0.01 * op1.vdc)
let ok_ramp1ms = (e20_ramp1ms le 1) and (vecmax(out_ramp1ms * (time ge 1.02m)) eq 0) and op1.dc_ok
let tb_ramp1ms = 1e6 * vecmax(time * out_ramp1ms)
wrdata startup_ramp1ms.txt v(vdd) v(vref)
echo RESULT vref_err20_ramp1ms_pct $&e20_ramp1ms
echo RESULT t_band_ramp1ms_us $&tb_ramp1ms
echo RESULT started_ramp1ms $&ok_ramp1ms
let started = tran1.ok_ramp10us and tran1.ok_zero and tran2.ok_ramp1us and ok_ramp1ms
echo RESULT started $&started
.endc
.end
