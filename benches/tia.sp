METRA front end: transimpedance, bandwidth and input resistance from the photodiode
.include ../spice/params.spice
.include ../spice/metra_fe.sp
.include ../benches/parts/photodiode.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd nbias 50u
Rref vdd nbias 1Meg
xbias nbias pbias vdd 0 bias

* PHOTODIODE AND PAD
xpd iin 0 photodiode
Iph iin 0 dc 0 ac 1

* FRONT END
Vagc agc 0 0
Vcal cal 0 0
.csparam cal_high={vdd}
xfe iin agc agc agc agc cal offp offn outp outn nbias pbias vdd 0 0 0 det metra_fe

* FIRST CHERRY-HOOPER STAGE AS LOAD
xch1 outp outn chp chn nbias vdd 0 ch_stage scale=1

* The offset loop is closed around the S2D and CH1 here, in place of the whole chain, so offp
* and offn sit at the level the DCOC gives. Its corner is far below the frequencies measured.
xoff chp chn offp offn nbias pbias vdd 0 dcoc

* PASSIVE SPREAD AND TIA WIRE LOADS
* Printed with the figures, so a run at a crossing of the corners says which spread it had, and a
* run of make single-loads shows its wire loads as drawn.
.csparam res_spread={res_scale}
.csparam cap_spread={cap_scale}
.csparam tia_wire_factor={tia_wire}

.control
print res_spread cap_spread tia_wire_factor
op
let idd_ma = -i(vdd)*1000
let out_cm = (v(outp)+v(outn))/2
let out_offset_mv = (v(outp)-v(outn))*1000
print idd_ma out_cm out_offset_mv

ac dec 50 1e4 1e11
let zt = db(v(outp)-v(outn))
meas ac zt_dbohm find zt at=1e8
let zt_3db = zt_dbohm-3
meas ac bw when zt=zt_3db fall=last
meas ac hp when zt=zt_3db rise=1
let bw_ghz = bw/1e9
let hp_corner_mhz = hp/1e6
print bw_ghz hp_corner_mhz
meas ac zt_peak_db max zt from=1e8 to=1e11
let zt_peaking_db = zt_peak_db-zt_dbohm
print zt_peaking_db
let zin = mag(v(iin))
meas ac zin_ohm find zin at=1e8

* 1 mApp: the mean current of 0.5 mA is returned by the mean-current loop
alter iph dc=0.5m
op
ac dec 50 1e6 1e11
let zin = mag(v(iin))
meas ac zin_1mapp_ohm find zin at=1e8

* Calibration with the light on: cal steers the S2D to its pair on the dummy level, and the
* signal's path to the output must fall by more than the 48 dB that a 5 mV residual at 1 mApp needs.
alter vcal dc=$&cal_high
op
ac dec 50 1e6 1e11
let zt = db(v(outp)-v(outn))
meas ac zt_cal_dbohm find zt at=1e8
let cal_rejection_db = ac1.zt_dbohm - zt_cal_dbohm
print cal_rejection_db
alter vcal dc=0
.endc
.end
