* ----------------------------------------------------------------------------
* loops.inc    Phase margin of the three loops at one input level
* ----------------------------------------------------------------------------
* Tian's double injection at the channel's split pins, included by
* benches/stability.sp (mid-scale), benches/stability_low.sp and
* benches/stability_high.sp (the two edges of the linear range). Each sets,
* in a control block ahead of this one, level (its name in the printed
* figures) and side (0 at mid-scale, -1 for the low edge, +1 for the high
* one), so that the three levels run side by side.
*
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

* Every AC sweep starts with its own operating point (the channel is not
* linear), about 1900 Newton steps of dynamic gmin stepping on the extracted
* channel, and those set this bench's length. KLU solves the same steps in
* about three fifths of the time that Sparse 1.3 takes here; the margins of
* the three levels at ss, 3.0 V, -40 C agreed within 0.005 degrees.
.option klu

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
* Input level
* ----------------------------------------------------------------------------
* An edge of the linear range is found as in the swing bench: the side is
* swept outward from zero, because a sweep that starts on a clipped output
* fails to converge when cold. A failed measure keeps its old value, so the
* edge starts at zero and a zero left over stops the run. The operating
* point at the edge must land on the swept transfer, because a failed one
* silently falls back to a transient. At mid-scale the level is the first
* operating point, which only the bias test above checks; every AC sweep
* then solves its own operating point, which nothing here compares. Each analysis starts a plot of its
* own, so what crosses from one to the next is held in variables.

if $side = 0
  set suffix = _deg
  set input  = 0
else
  set suffix = _{$level}_deg
  let edge_reach = 1.6m
  let edge_end   = $side * edge_reach
  let edge_step  = $side * 20u
  set edge_end   = "$&edge_end"
  set edge_step  = "$&edge_step"
  dc vterm 0 $edge_end $edge_step
  let difference = v(out) - v(ref)
  let slope = deriv(difference)
  meas dc slope_zero find slope at = $edge_step
  let error = abs(slope / slope_zero - 1)
  let edge = 0
  meas dc edge when error = 0.01 rise = 1
  meas dc difference_edge find difference at = edge
  if edge * $side <= 0
    echo error: an edge of the linear range was not found
    quit 1
  end
  set input = "$&edge"
  set swept = "$&difference_edge"
  alter vterm dc = $input
  op
  let misplaced = abs(v(out) - v(ref) - ($swept))
  if misplaced > 0.01
    echo error: operating point at $level is off the swept transfer
    quit 1
  end
end
let input_mv  = $input * 1e3
let out_ref_v = v(out) - v(ref)
let out_v     = v(out)
echo input_{$level}_mv = $&input_mv
echo out_ref_{$level}_v = $&out_ref_v
echo out_{$level}_v = $&out_v

* ----------------------------------------------------------------------------
* Loop gain at the level
* ----------------------------------------------------------------------------
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(o)/v(f), Ti = -i(vs)/i(vi), the
* worse of the 10 pF and 12 pF loads.

set names     = ( stage1 stage2 reference )
set feedbacks = ( f1 out ref )
set pm_worst  = 1000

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
      echo error: loop $loop at $level has no crossover
      quit 1
    end
    meas ac phase find tph at = crossover
    meas ac gain100 find tdb at = 100
    let pm = 180 + phase
    let lg = 10^(gain100 / 20)
    echo loop $loop $level load $load: crossover $&crossover Hz, margin $&pm deg, loop gain $&lg at 100 Hz
    if pm < $worst
      set worst = "$&pm"
      set worst_gain = "$&lg"
      set worst_crossover = "$&crossover"
    end
  end
  echo pm_{$name}$suffix = $worst
  if $side = 0
    echo loop_gain_{$name} = $worst_gain
    echo crossover_{$name}_hz = $worst_crossover
  end
  if $worst < $pm_worst
    set pm_worst = $worst
  end
end
echo pm$suffix = $pm_worst
.endc
