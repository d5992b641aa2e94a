Curdrop loop stability at mid-scale by Tian's double injection at the split pins
* ----------------------------------------------------------------------------
* channel_loop.sp    Phase margin of the three loops at mid-scale
* ----------------------------------------------------------------------------
* The drawn channel's configuration judges the worst of the three margins at
* mid-scale (pm_deg), which this deck gives as benches/stability.sp does,
* without the DC sweeps and edge levels that the channel's own edge rows
* take from stability.sp.
* Each loop has a probe between its OTA output (o1, o2, o3) and its
* feedback input (f1, out, ref). A probe with both sources at zero is a
* closed loop, so only the loop under test is opened.

* supply and mid-code trim
vdd  vdd 0 {vdd}
vss  vss 0 0
xdut vdd 0 inp ref out vss vss vss vss vss vdd o1 f1 o2 o3 vss channel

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

* ----------------------------------------------------------------------------
* Output at mid-scale
* ----------------------------------------------------------------------------

let difference_zero = v(out) - v(ref)
set difference_zero_value = "$&difference_zero"

* ----------------------------------------------------------------------------
* Loop gain at mid-scale
* ----------------------------------------------------------------------------
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(o)/v(f), Ti = -i(vs)/i(vi). The
* operating point at each level must land on the swept transfer, because a
* failed one silently falls back to a transient.

set names       = ( stage1 stage2 reference )
set feedbacks   = ( f1 out ref )
set levels      = ( mid )
set suffixes    = ( _deg )
set inputs      = ( 0 )
set differences = ( $difference_zero_value )
set pm_worst    = 1000

foreach level 1
  set level_name = $levels[$level]
  alter vterm dc = $inputs[$level]
  op
  let input_mv   = $inputs[$level] * 1e3
  let out_ref_v  = v(out) - v(ref)
  let out_v      = v(out)
  let misplaced  = abs(out_ref_v - $differences[$level])
  echo input_{$level_name}_mv = $&input_mv
  echo out_ref_{$level_name}_v = $&out_ref_v
  echo out_{$level_name}_v = $&out_v
  if misplaced > 0.01
    echo error: operating point at $level_name is off the swept transfer
    quit 1
  end

  foreach loop 1 2 3
    set name     = $names[$loop]
    set feedback = $feedbacks[$loop]
    set worst    = 1000
    foreach load 10p 12p
      alter cload = $load

      alter vi$loop ac = 1
      ac dec 20 10 100meg
      let tv = -v(o$loop) / v($feedback)
      set voltage_plot = $curplot
      alter vi$loop ac = 0

      alter ii$loop ac = 1
      ac dec 20 10 100meg
      let ti = -i(vs$loop) / i(vi$loop)
      alter ii$loop ac = 0

      let tv = {$voltage_plot}.tv
      let t = (tv * ti - 1) / (tv + ti + 2)
      let tdb = db(t)
      let tph = 180 / pi * cph(t)
      let crossover = 0
      meas ac crossover when tdb = 0
      if crossover <= 0
        echo error: loop $loop at $level_name has no crossover
        quit 1
      end
      meas ac phase find tph at = crossover
      meas ac gain100 find tdb at = 100
      let pm = 180 + phase
      let lg = 10^(gain100 / 20)
      echo loop $loop $level_name load $load: crossover $&crossover Hz, margin $&pm deg, loop gain $&lg at 100 Hz
      if pm < $worst
        set worst = "$&pm"
        set worst_gain = "$&lg"
        set worst_crossover = "$&crossover"
      end
    end
    echo pm_{$name}$suffixes[$level] = $worst

    if $level = 1
      echo loop_gain_{$name} = $worst_gain
      echo crossover_{$name}_hz = $worst_crossover
      if $worst < $pm_worst
        set pm_worst = $worst
      end
    end
  end

  if $level = 1
    echo pm_deg = $pm_worst
  end
end
.endc
.end
