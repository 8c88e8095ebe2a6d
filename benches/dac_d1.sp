* dac_d1: trim DAC output current against the d1 level, bias and trim_dac alone, d1p/d1n held by sources

vsupply vdd 0 {vdd}
xbias vdd 0 ifcm ifcm pb_fb pb_inj nb_ls pb_dac pc_dac vlo_p vlo_n ifcm 0 0 d1p d1n bias
xdac t4 t3 t2 t1 t0 d1p d1n pb_dac pc_dac vdd 0 trim_dac

* d1 held at the replica's M1 drain, which the drain control sets, moved by d1_shift on both sides
.param d1_shift=0
ed1 d1_level 0 xbias.d1r 0 1
vd1p d1p d1_level dc {d1_shift}
vd1n d1n d1_level dc {d1_shift}

* trim code, static CMOS levels through 1 kohm
.param code4=1 code3=0 code2=0 code1=0 code0=0
vt4 t4_drive 0 {code4*vdd}
rt4 t4_drive t4 1k
vt3 t3_drive 0 {code3*vdd}
rt3 t3_drive t3 1k
vt2 t2_drive 0 {code2*vdd}
rt2 t2_drive t2 1k
vt1 t1_drive 0 {code1*vdd}
rt1 t1_drive t1 1k
vt0 t0_drive 0 {code0*vdd}
rt0 t0_drive t0 1k

.control
set num_threads=1

* differential output current, into d1p less into d1n, at each code with d1 25 mV low, centred and 25 mV high
foreach code 0 15 16 31
  let bit4 = floor($code / 16)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  alterparam code4=$&bit4
  alterparam code3=$&bit3
  alterparam code2=$&bit2
  alterparam code1=$&bit1
  alterparam code0=$&bit0
  foreach side 0 1 2
    let shift = ($side - 1) * 25m
    alterparam d1_shift=$&shift
    reset
    op
    let difference = i(vd1p) - i(vd1n)
    set out_{$code}_{$side} = "$&difference"
    let level = v(d1_level)
    set d1_level = "$&level"
    destroy
  end
end

let dac_step_ua = 1e6 * (($out_16_1) - ($out_15_1))
let code0_move_steps = 1e6 * (($out_0_2) - ($out_0_0)) / dac_step_ua
let code31_move_steps = 1e6 * (($out_31_2) - ($out_31_0)) / dac_step_ua
let dac_d1_steps = (abs(code0_move_steps) + abs(code31_move_steps) + abs(abs(code0_move_steps) - abs(code31_move_steps))) / 2
let d1_level_v = $d1_level
print d1_level_v dac_step_ua code0_move_steps code31_move_steps dac_d1_steps
.endc
