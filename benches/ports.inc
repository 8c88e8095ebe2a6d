* Test fixture around the mixer: DAC, LO source, balun, code and calibration drivers

.param if_emf=44.7m f_if=500meg lo_emf=0.316 f_lo=6.5g if_rsource=50 lo_rsource=50 if_offset=0 dac_cm_error=0
.param code4=1 code3=0 code2=0 code1=0 code0=0 cal_enable=0 cal_direction=0

* DAC, its common mode buffered from vcm_if with the buffer's error
edac dac_buffer 0 vcm_if 0 1
vdac_error ifcm dac_buffer {dac_cm_error}
vifp ifp_emf ifcm dc {if_offset/2} ac 1 sin({if_offset/2} {if_emf} {f_if})
rifp ifp_emf ifp {if_rsource}
vifn ifn_emf ifcm dc {-if_offset/2} ac 1 180 sin({-if_offset/2} {-if_emf} {f_if})
rifn ifn_emf ifn {if_rsource}

* LO, AC-coupled on chip
vlop lop_emf 0 dc 0 sin(0 {lo_emf} {f_lo})
rlop lop_emf lop {lo_rsource}
vlon lon_emf 0 dc 0 sin(0 {-lo_emf} {f_lo})
rlon lon_emf lon {lo_rsource}

* Balun, Q of 8 at 7.25 GHz, the same at every corner
lprimary rfp balun_p 3n
rprimary balun_p rfn 17.08
lsecondary rfout balun_s 3n
rsecondary balun_s 0 17.08
kbalun lprimary lsecondary 0.8
rload rfout 0 100
* DC return for the floating primary, far above the RF impedances
rreturnp rfp 0 1meg
rreturnn rfn 0 1meg

* Trim code and calibration, static CMOS levels through 1 kohm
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
vcal_en cal_en_drive 0 {cal_enable*vdd}
rcal_en cal_en_drive cal_en 1k
vcal_dir cal_dir_drive 0 {cal_direction*vdd}
rcal_dir cal_dir_drive cal_dir 1k
