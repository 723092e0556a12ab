METRA amplifier chain: gain, bandwidth and peaking of the three Cherry-Hooper stages
.include ../spice/params.spice
.include ../spice/metra_fe.sp
.include ../spice/metra_amp.sp

* SUPPLY AND BIAS
* The chain has its own supply source, so its power is read apart from the front end.
Vdd vdd 0 {vdd}
Vdd_amp vdd_amp 0 {vdd}
Iref vdd nbias 50u
Rref vdd nbias 1Meg
xbias nbias pbias vdd 0 bias
* The chain's tails mirror the constant-gm diode, so gm times R follows the resistor spread.
xgm ngm pgm vdd 0 gm_bias

* PHOTODIODE AND PAD
Cpd iin 0 150f
Cpad iin 0 100f
Iph iin 0 dc 0 ac 1

* FRONT END
* Highest TIA gain, no calibration
Vagc agc 0 0
Vcal cal 0 0
xfe iin agc agc agc agc cal offp offn fep fen nbias pbias vdd 0 0 0 det metra_fe

* OFFSET LOOP
* The DCOC senses CH3 and drives the front end's offset pair, as in the lane, so the chain is
* measured at the balance the loop gives. Its corner is far below the band.
xdcoc outp outn offp offn nbias pbias vdd 0 dcoc

* AMPLIFIER CHAIN
xamp fep fen outp outn ngm vdd_amp 0 metra_amp

* LOAD
* Five sampler slices as in the lane, their clocks held as the four phases stand at one
* instant: two data samplers and the monitor evaluating, two in precharge. The evaluating
* latches settle at their balance point in the operating point, with the input pair in
* triode, which is the heavier of the two loads.
.include ../spice/sampler.sp
.param ck0_level=1 ck90_level=1 ck180_level=0 ck270_level=0 monitor_level=1
Vck0 ck0 0 {ck0_level*vdd}
Vck90 ck90 0 {ck90_level*vdd}
Vck180 ck180 0 {ck180_level*vdd}
Vck270 ck270 0 {ck270_level*vdd}
Vckm ckm 0 {monitor_level*vdd}
xsa0 outp outn ck0 0 0 0 0 0 0 q0 qb0 vdd 0 sampler_slice
xsa1 outp outn ck90 0 0 0 0 0 0 q1 qb1 vdd 0 sampler_slice
xsa2 outp outn ck180 0 0 0 0 0 0 q2 qb2 vdd 0 sampler_slice
xsa3 outp outn ck270 0 0 0 0 0 0 q3 qb3 vdd 0 sampler_slice
xsam outp outn ckm 0 0 0 0 0 0 qm qbm vdd 0 sampler_slice

* PASSIVE SPREAD
* Printed with the figures, so a run at a crossing of the corners says which spread it had.
.csparam res_spread={res_scale}
.csparam cap_spread={cap_scale}

.control
print res_spread cap_spread
op
let power_mw = -i(vdd_amp)*v(vdd_amp)*1000
let in_cm_v = (v(fep)+v(fen))/2
let out_cm_v = (v(outp)+v(outn))/2
let out_offset_mv = (v(outp)-v(outn))*1000
echo "power_mw = $&power_mw"
echo "in_cm_v = $&in_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "out_offset_mv = $&out_offset_mv"

ac dec 50 1e8 3e11
let vin = v(fep)-v(fen)
let v1 = v(xamp.mid1p)-v(xamp.mid1n)
let v2 = v(xamp.mid2p)-v(xamp.mid2n)
let v3 = v(outp)-v(outn)

* CHAIN
* Measures print nothing, and each result is cleared first, so a failed one cannot leave
* an earlier stage's value behind.
let chain = mag(v3/vin)
let chain_rel = db(chain/chain[0])
let gain_db = db(chain[0])
let f3db = 0
meas ac f3db when chain_rel=-3 fall=1 > /dev/null
let bw_ghz = f3db/1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"

* EACH STAGE
* Q is read as the stage's gain, relative to its low-frequency gain, where its phase has
* turned by 90 degrees, as in a two-pole response.
let h1 = v1/vin
let h2 = v2/v1
let h3 = v3/v2
foreach stage 1 2 3
  let gain = mag(h{$stage})
  let rel = db(gain/gain[0])
  let turn = (cph(h{$stage})-cph(h{$stage})[0])*180/pi
  let stage_gain_db = db(gain[0])
  let f3db = 0
  let peak = 0
  let f90 = 0
  let rel90 = -100
  meas ac f3db when rel=-3 fall=1 > /dev/null
  meas ac peak max rel > /dev/null
  meas ac f90 when turn=-90 fall=1 > /dev/null
  meas ac rel90 find rel at=f90 > /dev/null
  let stage_bw_ghz = f3db/1e9
  let stage_peak_db = max(peak, 0)
  let stage_q = 10^(rel90/20)
  echo "ch{$stage}_gain_db = $&stage_gain_db"
  echo "ch{$stage}_bw_ghz = $&stage_bw_ghz"
  echo "ch{$stage}_peak_db = $&stage_peak_db"
  echo "ch{$stage}_q = $&stage_q"
end
.endc
.end
