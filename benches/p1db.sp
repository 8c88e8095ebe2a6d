* p1db: input compression at 7 GHz output, -30 dBm reference then 2 dB steps from -18 to -10 dBm

.include ../spice/core.spice
.include ../spice/mixer.spice
.include ports.inc

vsupply vdd 0 {vdd}
xdut ifp ifn vcm_if lop lon rfp rfn t4 t3 t2 t1 t0 cal_en cal_dir vdd 0 mixer

.param vlo_start=0.9 sense_start=0.6 return_start=0.4
.ic v(xdut.xbias.vlo_cm)={vlo_start} v(xdut.xbias.ifcm)={sense_start} v(xdut.xbias.vy)={return_start}

.control
set num_threads=1
set filetype=binary

op
let cm_off = (v(ifp) + v(ifn)) / 2
let vlo_free = v(xdut.xbias.vlo_cm)
let sense_free = v(xdut.xbias.ifcm)
alterparam sense_start=$&sense_free
let return_free = v(xdut.xbias.vy)
alterparam return_start=$&return_free
let d1_off = (v(xdut.d1p) + v(xdut.d1n)) / 2
print cm_off vlo_free d1_off
set cm_off = "$&cm_off"
set vlo_try = "$&vlo_free"
set slope = 0.25
set trials = 2


alterparam f_lo=6.5g
foreach level -30 -18 -16 -14 -12 -10
  * peak EMF a side for this available power
  let emf = 44.7m * exp(2.302585093 * ($level + 20) / 20)
  alterparam if_emf=$&emf

  * settle the LO common mode by secant steps on 5 ns LO-on runs; each level after the first
  * starts from the last one's setting and slope, and one step is enough there
  set vlo_old = "$vlo_try"
  set error_old = 0
  set step = 0
  repeat $trials
    alterparam vlo_start=$vlo_try
    reset
    save v(ifp) v(ifn)
    tran 5p 5n 0 5p
    let cm = (v(ifp) + v(ifn)) / 2
    meas tran cm_trial avg cm from=3n to=5n
    let error = cm_trial - ($cm_off)
    let slope = ($slope)
    if $step > 0 and abs(($vlo_try) - ($vlo_old)) > 0.1m
      let slope = (error - ($error_old)) / (($vlo_try) - ($vlo_old))
    end
    let vlo_next = ($vlo_try) - error / slope
    set error_old = "$&error"
    set vlo_old = "$vlo_try"
    set slope = "$&slope"
    set vlo_try = "$&vlo_next"
    set step = 1
    destroy
  end

  set trials = 1
  * 6 ns: the gain has settled 2 ns after the start, and meas.post reads 2 to 6 ns
  alterparam vlo_start=$vlo_try
  reset
  save time v(rfout) v(ifp) v(ifn) i(vsupply) i(edac) v(xdut.d1p) v(xdut.d1n) v(xdut.xcore.xgm.fsp) v(xdut.xcore.xgm_fsp) v(xdut.xbias.vlo_cm)
  * meas.p1db puts the device probes of the -16 dBm run here
  tran 2p 6n 0 2p
  write p1db_{$level}.raw
  destroy
end
.endc
