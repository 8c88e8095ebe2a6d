* startup: bias and servo after a 10 us supply ramp, against the live operating point at full supply

.include ../spice/core.spice
.include ../spice/mixer.spice
.include ports.inc

* the DC value gives the full-supply operating point, the ramp drives the transient
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut ifp ifn vcm_if lop lon rfp rfn t4 t3 t2 t1 t0 cal_en cal_dir vdd 0 mixer

.param if_emf=0 lo_emf=0

.control
set num_threads=1

* least supply current of a live mixer: the core alone draws about 11 mA at tt
let live_minimum = 6m
set live_minimum = "$&live_minimum"

op
let supply_op = -i(vsupply)
let vcm_op = v(vcm_if)
let return_op = v(xdut.xbias.d1cm) - v(xdut.xbias.d1r)
set supply_op = "$&supply_op"
set vcm_op = "$&vcm_op"
set return_op = "$&return_op"
print supply_op vcm_op

tran 10n 40u 0 20n
meas tran supply_12u find i(vsupply) at=12u
meas tran supply_40u find i(vsupply) at=40u
meas tran vcm_12u find v(vcm_if) at=12u
* the return loop's error 2 us after the ramp, against its operating point
let return_error = v(xdut.xbias.d1cm) - v(xdut.xbias.d1r)
meas tran return_12u find return_error at=12u
let return_error_12u_mv = 1000 * (return_12u - $return_op)
let error_12u = abs(-supply_12u - $supply_op) / $supply_op
let error_40u = abs(-supply_40u - $supply_op) / $supply_op
let bias_error_pct = 100 * (error_12u + error_40u + abs(error_12u - error_40u)) / 2
if $supply_op < $live_minimum
  let bias_error_pct = 100
end
print bias_error_pct return_error_12u_mv
.endc
