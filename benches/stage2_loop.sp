Curdrop stage-2 loop margin on the drawn stage 2, in the whole channel
* ----------------------------------------------------------------------------
* stage2_loop.sp    Phase margin of the stage-2 loop
* ----------------------------------------------------------------------------
* Stage 2 comes from the sign-off configuration (the extracted layout). The
* other leaves are their schematic netlists, so the loop sees its real load:
* the 10 Mohm and 10 pF or 12 pF on out, stage 1 driving inp and the
* reference return.

.include build/netlist/bias.spice
.include build/netlist/reference.spice
.include build/netlist/stage1.spice
.include build/netlist/trim_dac.spice
.include spice/curdrop.spice

* supply and mid-code trim
vdd  vdd 0 {vdd}
vss  vss 0 0
xdut vdd 0 inp ref out vss vss vss vss vss vdd f1 f1 o2 ref vss channel

* Tian probe between out2 and out
vs2 o2 m2  dc 0
vi2 m2 out dc 0 ac 0
ii2 0  m2  dc 0 ac 0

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
print ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(o2)/v(out), Ti = -i(vs2)/i(vi2)
set worst = 1000
foreach load 10p 12p
  alter cload = $load

  alter vi2 ac = 1
  ac dec 40 1 100meg
  let tv = -v(o2) / v(out)
  set voltage_plot = $curplot
  alter vi2 ac = 0

  alter ii2 ac = 1
  ac dec 40 1 100meg
  let ti = -i(vs2) / i(vi2)
  alter ii2 ac = 0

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
