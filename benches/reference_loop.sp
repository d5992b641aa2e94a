Curdrop reference buffer loop margin on the drawn reference, in the whole channel
* ----------------------------------------------------------------------------
* reference_loop.sp    Phase margin of the reference buffer loop
* ----------------------------------------------------------------------------
* The reference comes from the sign-off configuration (the extracted layout).
* The other leaves are their schematic netlists, so the buffer sees its real
* load: both gain-resistor returns, the trim DAC and the thermopile.

.include build/netlist/bias.spice
.include build/netlist/stage1.spice
.include build/netlist/stage2.spice
.include build/netlist/trim_dac.spice
.include spice/curdrop.spice

* supply and mid-code trim, stage 1 closed, probe on the buffer
vdd  vdd 0 {vdd}
vss  vss 0 0
xdut vdd 0 inp ref out vss vss vss vss vss vdd f1 f1 out o3 vss channel

* Tian probe between out3 and ref
vs3 o3 m3  dc 0
vi3 m3 ref dc 0 ac 0
ii3 0  m3  dc 0 ac 0

* thermopile and load
vterm tp  ref dc 0
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

.control
op

* bias alive, current from the drop on the 27 kohm beta-multiplier resistor
let ibias_ua      = v(xdut.xbias.rtop) / 27k * 1e6
let ref_offset_mv = (v(ref) - v(vdd) / 2) * 1e3
let mid_offset_mv = (v(xdut.xreference.mid) - v(vdd) / 2) * 1e3
print ibias_ua ref_offset_mv mid_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(o3)/v(ref), Ti = -i(vs3)/i(vi3)
set worst = 1000
foreach load 10p 12p
  alter cload = $load

  alter vi3 ac = 1
  ac dec 40 1 100meg
  let tv = -v(o3) / v(ref)
  set voltage_plot = $curplot
  alter vi3 ac = 0

  alter ii3 ac = 1
  ac dec 40 1 100meg
  let ti = -i(vs3) / i(vi3)
  alter ii3 ac = 0

  let tv = {$voltage_plot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac crossover when tdb = 0
  meas ac phase find tph at = crossover
  meas ac gain100 find tdb at = 100
  let pm = 180 + phase
  let lg = 10^(gain100 / 20)
  echo load $load: crossover $&crossover Hz, margin $&pm deg, loop gain $&lg at 100 Hz
  if pm < $worst
    set worst = "$&pm"
    set worst_gain = "$&lg"
    set worst_crossover = "$&crossover"
  end
end
echo pm_deg = $worst
echo loop_gain = $worst_gain
echo crossover_hz = $worst_crossover
.endc
.end
