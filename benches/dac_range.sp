* dac_range: trim DAC step and range referred to the IF pins, source attached, read in calibration

.include ../spice/core.spice
.include ../spice/mixer.spice
.include ports.inc

vsupply vdd 0 {vdd}
xdut ifp ifn vcm_if lop lon rfp rfn t4 t3 t2 t1 t0 cal_en cal_dir vdd 0 mixer

* quad differential current is seen as the output difference between the two calibration directions
.param if_emf=0 lo_emf=0 cal_enable=1

.control
set num_threads=1

* pin sensitivity from a differential DC step of the DAC at code 16
let offset_step = 2m
foreach side 1 2
  let emf_offset = (2 * $side - 3) * offset_step
  alterparam if_offset=$&emf_offset
  alterparam cal_direction=0
  reset
  op
  let out0 = v(xdut.outp) - v(xdut.outn)
  let pin = v(ifp) - v(ifn)
  set out0 = "$&out0"
  set pin = "$&pin"
  alterparam cal_direction=1
  reset
  op
  let out1 = v(xdut.outp) - v(xdut.outn)
  let swing = out1 - ($out0)
  set swing_{$side} = "$&swing"
  set pin_{$side} = "$pin"
end
let pin_gain = (($swing_2) - ($swing_1)) / (($pin_2) - ($pin_1))
set pin_gain = "$&pin_gain"
alterparam if_offset=0

* calibration swing at the end and middle codes
foreach code 0 15 16 31
  let value = $code
  let bit4 = floor(value / 16)
  let bit3 = floor(value / 8) - 2 * floor(value / 16)
  let bit2 = floor(value / 4) - 2 * floor(value / 8)
  let bit1 = floor(value / 2) - 2 * floor(value / 4)
  let bit0 = value - 2 * floor(value / 2)
  alterparam code4=$&bit4
  alterparam code3=$&bit3
  alterparam code2=$&bit2
  alterparam code1=$&bit1
  alterparam code0=$&bit0
  alterparam cal_direction=0
  reset
  op
  let out0 = v(xdut.outp) - v(xdut.outn)
  set out0 = "$&out0"
  alterparam cal_direction=1
  reset
  op
  let out1 = v(xdut.outp) - v(xdut.outn)
  let swing = out1 - ($out0)
  set swing_code{$code} = "$&swing"
end

let middle = (($swing_code15) + ($swing_code16)) / 2
let dac_step_mv = 1000 * abs((($swing_code16) - ($swing_code15)) / ($pin_gain))
let dac_range_up_mv = 1000 * abs((($swing_code31) - middle) / ($pin_gain))
let dac_range_down_mv = 1000 * abs((middle - ($swing_code0)) / ($pin_gain))
let dac_range_mv = (dac_range_up_mv + dac_range_down_mv - abs(dac_range_up_mv - dac_range_down_mv)) / 2
let pin_gain = $pin_gain
print pin_gain dac_step_mv dac_range_up_mv dac_range_down_mv dac_range_mv
.endc
