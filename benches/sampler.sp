Sampler slice: decision time, offset trim range and input loads

.include ../spice/params.spice
.include ../spice/sampler.sp

.param vcm=0.5 vofs=0 vodd=0 veven=0 clock_start=0
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.param period=156.25p edge=16.7p

* SUPPLY
* The clock buffers and the demux flop have their own supply, so Vdd reads the slice alone.
Vdd vdd 0 {vdd}
Vdd_other vdd_other 0 {vdd}

* CLOCK
* A 10 ps (20 to 80 %) bench edge through 100 ohm into the clock buffer. Vclk_meter reads
* the charge the slice draws on each edge. The demux flop on q is clocked 3 UI later.
Vclk clock_in 0 PULSE({clock_start*vdd} {vdd} 40p {edge} {edge} {period/2-edge} {period})
Rclk clock_in clock_r 100
xclock clock_r clock_buffered vdd_other 0 clk_buf
Vclk_meter clock_buffered clk 0
Vretime retime_in 0 PULSE(0 {vdd} {40p+3*period/4} {edge} {edge} {period/2-edge} {period})
Rretime retime_in retime_r 100
xretime retime_r retime_clk vdd_other 0 clk_buf

* INPUT
* The difference is vofs+vodd at odd clock edges and vofs+veven at even ones, changing at the
* clock's low phase with 10 ps edges, 100 ohm a side.
Vinp inp_source 0 PULSE({vcm+(vofs+vodd)/2} {vcm+(vofs+veven)/2} {100p+period/2} 10p 10p {period-10p} {2*period}) AC 1
Vinn inn_source 0 PULSE({vcm-(vofs+vodd)/2} {vcm-(vofs+veven)/2} {100p+period/2} 10p 10p {period-10p} {2*period})
Rinp inp_source inp 100
Rinn inn_source inn 100

* TRIM CODE
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vt4 t4 0 {b4*vdd}
Vt5 t5 0 {b5*vdd}

* DEVICE UNDER TEST
xdut inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd 0 sampler_slice

* OUTPUT LOAD
* q goes to its demux flop as in the lane, and qb is left open.
xflop q retime_clk retimed vdd_other 0 dff

* OPERATING POINT
* Bench buffers and flop start from their state with the clocks low, as the slice does.
.nodeset v(xclock.x1)=0.7 v(clock_buffered)=0 v(clk)=0
.nodeset v(xretime.x1)=0.7 v(retime_clk)=0
.nodeset v(xflop.ckb)=0.7 v(xflop.m)=0 v(xflop.mb)=0.7 v(xflop.sl)=0.7 v(xflop.sf)=0.7 v(retimed)=0
* Each trim plate sits at vdd with its bit clear and at 0 with it set.
.nodeset v(xdut.xtrim.platep0)={vdd*(1-b0)} v(xdut.xtrim.platep1)={vdd*(1-b1)} v(xdut.xtrim.platep2)={vdd*(1-b2)}
.nodeset v(xdut.xtrim.platep3)={vdd*(1-b3)} v(xdut.xtrim.platep4)={vdd*(1-b4)} v(xdut.xtrim.platep5)={vdd}
.nodeset v(xdut.xtrim.platen0)={vdd*(1-b5)} v(xdut.xtrim.platen1)={vdd*(1-b5)} v(xdut.xtrim.platen2)={vdd*(1-b5)}
.nodeset v(xdut.xtrim.platen3)={vdd*(1-b5)} v(xdut.xtrim.platen4)={vdd*(1-b5)} v(xdut.xtrim.platen5)={vdd*(1-b5)}

* PASSIVE SPREAD
* Printed with the figures, so a run at a crossing of the corners says which spread it had.
.csparam res_spread={res_scale}
.csparam cap_spread={cap_scale}

.control
print res_spread cap_spread

* TRIP POINT AT EACH TRIM CODE
* Bisection on the input offset over +-200 mV in 13 steps, wide enough for code -32 at fast.
* Each run makes four decisions, alternating a 40 mV preset with the trial input, and reads the
* last one. The trip point is the mean of the searches after a preset 1 and a preset 0, and their
* difference is the hysteresis.
* Each search first takes the part of that range where its trip point is expected: +-25 mV at
* code 0, and the sign of the code's shift at the others. The part's ends and step count keep the
* full search's grid, so the result is the same cell of 0.049 mV. A trip point on or past an end
* of the part is searched again over the full range.
* The searches step at 1 ps, which moved the trim range at slow by one cell against 0.5 ps; the
* decision time keeps 0.5 ps.
foreach code 0 31 -32
  let unsigned = $code
  if unsigned < 0
    let unsigned = unsigned + 64
  end
  let bit0 = unsigned - 2*floor(unsigned/2)
  let bit1 = floor(unsigned/2) - 2*floor(unsigned/4)
  let bit2 = floor(unsigned/4) - 2*floor(unsigned/8)
  let bit3 = floor(unsigned/8) - 2*floor(unsigned/16)
  let bit4 = floor(unsigned/16) - 2*floor(unsigned/32)
  let bit5 = floor(unsigned/32)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  alterparam veven = 0
  set lo_part = -0.025
  set hi_part = 0.025
  set part_steps = 10
  if $code > 0
    set lo_part = 0
    set hi_part = 0.2
    set part_steps = 12
  end
  if $code < 0
    set lo_part = -0.2
    set hi_part = 0
    set part_steps = 12
  end
  set trips = ( )
  foreach preset 0.04 -0.04
    alterparam vodd = $preset
    set lo = $lo_part
    set hi = $hi_part
    set steps = $part_steps
    set step = 0
    while $step < $steps
      let next = $step + 1
      set step = "$&next"
      let middle = ($lo + $hi)/2
      set mid = "$&middle"
      alterparam vofs = $mid
      reset
      tran 1p 650p
      let last = length(v(q)) - 1
      if v(q)[$&last] > 0.5*v(vdd)[$&last]
        set hi = "$mid"
      else
        set lo = "$mid"
      end
      let outside = ($lo = $lo_part) | ($hi = $hi_part)
      if ($step = $steps) & ($steps < 13) & outside
        set lo = -0.2
        set hi = 0.2
        set steps = 13
        set step = 0
      end
    end
    let trip = ($lo + $hi)/2
    set trips = ( $trips $&trip )
  end
  let trip = ($trips[1] + $trips[2])/2
  let spread = abs($trips[1] - $trips[2])
  if $code = 0
    set trip_zero = "$&trip"
    set hysteresis = "$&spread"
  end
  let memory = $trips[2] - $trips[1]
  if $code = 31
    set trip_top = "$&trip"
    set memory_top = "$&memory"
  end
  if $code = -32
    set trip_bottom = "$&trip"
    set memory_bottom = "$&memory"
  end
end

* DECISION TIME AT 5 MV ABOUT THE TRIP POINT
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 0
alterparam vofs = $trip_zero
alterparam vodd = 0.005
alterparam veven = -0.005
reset
tran 0.5p 1000p
let half = 0.5*v(vdd)[0]
meas tran clock3 when v(clk)=$&half rise=3
meas tran clock4 when v(clk)=$&half rise=4
meas tran clock5 when v(clk)=$&half rise=5
meas tran clock6 when v(clk)=$&half rise=6
let low_level = 0.2*v(vdd)[0]
let high_level = 0.8*v(vdd)[0]
meas tran clock_low when v(clk)=$&low_level rise=5
meas tran clock_high when v(clk)=$&high_level rise=5
let clock_edge = 1e12*(clock_high - clock_low)
set clock_edge = "$&clock_edge"
meas tran q3 when v(q)=$&half rise=1 td=$&clock3
meas tran q4 when v(q)=$&half fall=1 td=$&clock4
meas tran q5 when v(q)=$&half rise=1 td=$&clock5
meas tran q6 when v(q)=$&half fall=1 td=$&clock6
let decision = 1e12*max(max(q3 - clock3, q4 - clock4), max(q5 - clock5, q6 - clock6))
set decision = "$&decision"
let rise_from = clock5 - 40p
let rise_to = clock5 + 38p
meas tran clock_charge integ i(Vclk_meter) from=$&rise_from to=$&rise_to
meas tran supply avg i(Vdd) from=$&clock3 to=$&clock5
let clock_cap = 1e15*clock_charge/v(vdd)[0]
set clock_cap = "$&clock_cap"
let power = -1e6*supply*v(vdd)[0]
set power = "$&power"

* KICK-BACK
alterparam vodd = 0
alterparam veven = 0
reset
tran 0.5p 650p
meas tran kick_high max v(inp) from=370p to=530p
meas tran kick_low min v(inp) from=370p to=530p
let difference = v(inp) - v(inn)
meas tran kick_diff_high max difference from=370p to=530p
meas tran kick_diff_low min difference from=370p to=530p
let kick = 1e3*(kick_high - kick_low)
set kick = "$&kick"
let kick_diff = 1e3*(kick_diff_high - kick_diff_low)
set kick_diff = "$&kick_diff"

* INPUT CAPACITANCE A SIDE
* Clock held low (precharge), then high with 40 mV of input (decided).
alterparam vofs = 0
reset
ac lin 1 1G 1G
let input_low = 1e15*imag(-i(Vinp))/(2*pi*1e9)
set input_low = "$&input_low"
alterparam clock_start = 1
alterparam vofs = 0.04
reset
ac lin 1 1G 1G
let input_high = 1e15*imag(-i(Vinp))/(2*pi*1e9)
set input_high = "$&input_high"

let offset = 1e3*$trip_zero
let step = 1e3*($trip_top - $trip_bottom)/63
let positive = 1e3*abs($trip_top - $trip_zero)
let negative = 1e3*abs($trip_bottom - $trip_zero)
let input_cap = max($input_low, $input_high)
echo "decision_ps = $decision"
echo "trim_step_mv = $&step"
echo "trim_pos_mv = $&positive"
echo "trim_neg_mv = $&negative"
echo "offset_mv = $&offset"
let hysteresis = 1e3*$hysteresis
echo "hysteresis_mv = $&hysteresis"
* Trip after a 0 less the trip after a 1, at the end codes
let memory_pos = 1e3*$memory_top
let memory_neg = 1e3*$memory_bottom
let memory = max(abs(memory_pos), abs(memory_neg))
echo "trim_memory_pos_mv = $&memory_pos"
echo "trim_memory_neg_mv = $&memory_neg"
echo "trim_memory_mv = $&memory"
echo "cin_ff = $&input_cap"
echo "cin_precharge_ff = $input_low"
echo "cin_clk_ff = $clock_cap"
echo "kickback_mv = $kick"
echo "kickback_diff_mv = $kick_diff"
echo "power_uw = $power"
echo "clock_edge_ps = $clock_edge"
.endc
.end
