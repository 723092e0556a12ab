* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd nbias 50u
Rref vdd nbias 1Meg
* Reference pin and its decoupling. With 1 pF the time step collapsed at nbias in the light-step
* transients at typical, although nothing moves there.
Cpin nbias 0 10p
xbias nbias pbias vdd 0 bias
* The chain's tails take the constant-gm bias, as in the lane.
xgm ngm pgm vdd 0 gm_bias

* PHOTODIODE AND PAD
* The light steps from dark to the level given by light_a, with a 1 ns edge.
.param light_a=0 step_at=0.5u
xpd iin 0 photodiode
Iph iin 0 dc 0 ac 1 pwl(0 0 {step_at} 0 {step_at+1n} {light_a})

* FRONT END, HIGHEST GAIN, NO CALIBRATION
Vagc agc 0 0
Vcal cal 0 0
xfe iin agc agc agc agc cal offp offn fep fen nbias pbias vdd 0 0 0 det metra_fe

* AMPLIFIER CHAIN AND OFFSET LOOP
xamp fep fen sp sn ngm vdd 0 metra_amp
xdcoc sp sn offp offn nbias pbias vdd 0 dcoc

* SAMPLERS AS LOAD
* Five slices, as in the lane, with every clock low (precharge). An evaluating StrongARM held by a
* static clock through a transient of many microseconds collapses the time step, so the clocks are
* not held high here as in the amplifier bench. The loops' corners sit far below the band where the
* two states load the chain differently.
xsa0 sp sn 0 0 0 0 0 0 0 q0 qb0 vdd 0 sampler_slice
xsa1 sp sn 0 0 0 0 0 0 0 q1 qb1 vdd 0 sampler_slice
xsa2 sp sn 0 0 0 0 0 0 0 q2 qb2 vdd 0 sampler_slice
xsa3 sp sn 0 0 0 0 0 0 0 q3 qb3 vdd 0 sampler_slice
xsam sp sn 0 0 0 0 0 0 0 qm qbm vdd 0 sampler_slice

* The transients start with every latch holding a zero. The operating point goes through gmin
* stepping, where the slice's own nodesets do not hold, and at slow it left one latch (xsa1) at its
* metastable point. The 5 ns steps kept it there until it drifted off in the 0.5 mA step, and the
* time step collapsed. The .ic values act on the transients' operating point only.
.ic v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd}
.ic v(q3)=0 v(qb3)={vdd} v(qm)=0 v(qbm)={vdd}

* PASSIVE SPREAD AND TIA WIRE LOADS
* Printed with the figures, so a run at a crossing of the corners says which spread it had, and a
* run of make single-loads shows its wire loads as drawn.
.csparam res_spread={res_scale}
.csparam cap_spread={cap_scale}
.csparam tia_wire_factor={tia_wire}

.control
print res_spread cap_spread tia_wire_factor
set num_threads=1

* Gear integration: with the trapezoidal rule the time step collapsed at ngm, the chain's
* constant-gm bias, in a slow-corner transient some microseconds after the step.
option method=gear

* DC, DARK AND AT 0.5 MA MEAN
* Results are kept as variables, since each analysis opens a new plot.
op
let dc_mv = (v(sp)-v(sn))*1000
let sig_ref_mv = (v(xfe.sig)-v(xfe.ref))*1000
let offset_drive_mv = (v(offp)-v(offn))*1000
echo "dc_dark_mv = $&dc_mv"
echo "sig_ref_dark_mv = $&sig_ref_mv"
echo "offset_drive_dark_mv = $&offset_drive_mv"
echo "vctrl_dark_v = $&v(xfe.xdc.vctrl)"
set dc_dark = $&dc_mv
alter iph dc=0.5m
op
let dc_mv = (v(sp)-v(sn))*1000
let sig_ref_mv = (v(xfe.sig)-v(xfe.ref))*1000
let offset_drive_mv = (v(offp)-v(offn))*1000
let dc_shift_mv = abs(dc_mv-($dc_dark))
echo "dc_bright_mv = $&dc_mv"
echo "sig_ref_bright_mv = $&sig_ref_mv"
echo "offset_drive_bright_mv = $&offset_drive_mv"
echo "vctrl_bright_v = $&v(xfe.xdc.vctrl)"
echo "dc_shift_mv = $&dc_shift_mv"

* LOW-FREQUENCY CORNER, DARK AND AT 0.5 MA MEAN
* The corner is where the transimpedance to the sampler input has fallen 3 dB below its value
* at 100 MHz, and the peaking is its highest point below 100 MHz over that value. Each measure
* is preset to a failing value, so one that finds nothing cannot pass.
set corner = 0
set peaking = 0
foreach light 0 0.5m
  alter iph dc=$light
  op
  ac dec 40 1e3 1e9
  let zt = db(v(sp)-v(sn))
  let zt_mid = -1e3
  let f_low = 1e12
  let zt_top = 1e3
  meas ac zt_mid find zt at=1e8 > /dev/null
  let zt_3db = zt_mid-3
  meas ac f_low when zt=zt_3db rise=1 > /dev/null
  meas ac zt_top max zt from=1e3 to=1e8 > /dev/null
  let corner_now = max($corner, f_low/1e6)
  let peaking_now = max($peaking, zt_top-zt_mid)
  set corner = $&corner_now
  set peaking = $&peaking_now
  echo "zt_mid_dbohm = $&zt_mid"
end
echo "corner_mhz = $corner"
echo "peaking_db = $peaking"

* SETTLING AFTER A LIGHT STEP FROM DARK
* The final value is the operating point at the step's level. The time step is held to 5 ns:
* with 10 ns and more, integration error at the microampere integrator nodes shows as a slow
* wander of a few millivolts at the sampler input. A run that stops short of its end is refused.
alter iph dc=0
foreach step 50u 500u
  if $step = 50u
    set level = 50.4u
  else
    set level = 0.5m
  end
  alter iph dc=$level
  op
  let vfinal = v(sp)-v(sn)
  set final = $&vfinal
  alter iph dc=0
  alterparam light_a=$level
  reset
  tran 10n 25.5u 0 5n
  let err_mv = abs(v(sp)-v(sn)-($final))*1000
  let t_end = time[length(time)-1]
  let err_end = err_mv[length(err_mv)-1]
  let t_last = 1
  meas tran t_last when err_mv=1 fall=last > /dev/null
  let settle_us = (t_last-0.5u)*1e6
  if (err_end > 1) | (t_end < 25.4u)
    let settle_us = 1000
  end
  echo "settle_{$step}_us = $&settle_us"
  echo "settle_{$step}_end_error_mv = $&err_end"
  destroy
end
.endc
