Curdrop loop stability by Tian's double injection at the split pins
* ----------------------------------------------------------------------------
* stability.sp    Phase margin of the three loops
* ----------------------------------------------------------------------------
* Each loop has a probe between its OTA output (o1, o2, o3) and its
* feedback input (f1, out, ref). A probe with both sources at zero is a
* closed loop, so only the loop under test is opened.

* supply and mid-code trim
vdd  vdd 0 {vdd}
vss  vss 0 0
xdut vdd 0 inp ref out vss vss vss vss vss vdd o1 f1 o2 o3 channel

* probes
vs1 o1 m1  dc 0
vi1 m1 f1  dc 0 ac 0
ii1 0  m1  dc 0 ac 0
vs2 o2 m2  dc 0
vi2 m2 out dc 0 ac 0
ii2 0  m2  dc 0 ac 0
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
print ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(o)/v(f), Ti = -i(vs)/i(vi)
foreach loop 1 2 3
  set worst = 1000
  set feedback = f1
  if $loop = 2
    set feedback = out
  end
  if $loop = 3
    set feedback = ref
  end
  foreach load 10p 12p
    alter cload = $load

    alter vi$loop ac = 1
    ac dec 40 1 100meg
    let tv = -v(o$loop) / v($feedback)
    set voltage_plot = $curplot
    alter vi$loop ac = 0

    alter ii$loop ac = 1
    ac dec 40 1 100meg
    let ti = -i(vs$loop) / i(vi$loop)
    alter ii$loop ac = 0

    let tv = {$voltage_plot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    meas ac crossover when tdb = 0
    meas ac phase find tph at = crossover
    meas ac gain100 find tdb at = 100
    let pm = 180 + phase
    let lg = 10^(gain100 / 20)
    echo loop $loop load $load: crossover $&crossover Hz, margin $&pm deg, loop gain $&lg at 100 Hz
    if pm < $worst
      set worst = "$&pm"
      set worst_gain = "$&lg"
      set worst_crossover = "$&crossover"
    end
  end
  if $loop = 1
    echo pm_stage1_deg = $worst
    echo loop_gain_stage1 = $worst_gain
    echo crossover_stage1_hz = $worst_crossover
  end
  if $loop = 2
    echo pm_stage2_deg = $worst
    echo loop_gain_stage2 = $worst_gain
    echo crossover_stage2_hz = $worst_crossover
  end
  if $loop = 3
    echo pm_reference_deg = $worst
    echo loop_gain_reference = $worst_gain
    echo crossover_reference_hz = $worst_crossover
  end
end
.endc
.end
