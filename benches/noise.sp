METRA front end: input-referred noise from the photodiode, with each source's share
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

* FRONT END, LOADED BY CH1 WITH THE OFFSET LOOP CLOSED
Vagc agc 0 0
Vcal cal 0 0
xfe iin agc agc agc agc cal offp offn outp outn nbias pbias vdd 0 0 0 det metra_fe
xch1 outp outn chp chn nbias vdd 0 ch_stage scale=1
xoff chp chn offp offn nbias pbias vdd 0 dcoc

* The band runs from 20 MHz to a brick wall at 0.75 of the bit rate (19.2 GHz), on a linear grid
* so that its last point is exactly 19.2 GHz (a decade sweep stops at the last point below it).
* At 20 MHz a step, 1 GHz and 10 GHz are points 49 and 499.
* PASSIVE SPREAD AND TIA WIRE LOADS
* Printed with the figures, so a run at a crossing of the corners says which spread it had, and a
* run of make single-loads shows its wire loads as drawn.
.csparam res_spread={res_scale}
.csparam cap_spread={cap_scale}
.csparam tia_wire_factor={tia_wire}

.control
print res_spread cap_spread tia_wire_factor
op
noise v(outp,outn) iph lin 960 20e6 19.2e9 1
setplot noise1
let band = frequency
if abs(band[49]-1e9) > 1e3 or abs(band[499]-1e10) > 1e4 or abs(band[959]-19.2e9) > 1e4
  echo "noise: frequency grid is not the expected one"
  quit 1
end
let density = inoise_spectrum
let in_density_1g_pa = density[49]*1e12
let in_density_10g_pa = density[499]*1e12
let power = integ(density*density)
let in_rms_ua = sqrt(power[length(power)-1])*1e6
print in_rms_ua in_density_1g_pa in_density_10g_pa
setplot noise2
print all > noise_totals.txt
.endc
.end
