Curdrop DC start-up from the zero-current state of the bias
* ----------------------------------------------------------------------------
* dcstart.sp    Operating point started from the dead bias
* ----------------------------------------------------------------------------

* supply and mid-code trim
vdd  vdd 0 {vdd}
vss  vss 0 0
xdut vdd 0 inp ref out vss vss vss vss vss vdd vss curdrop

* thermopile and load
vterm tp  ref dc 0
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

* The first guess is the zero-current state, so a start-up that only acts
* on a ramp leaves the channel dead here.
.nodeset v(xdut.xchannel.nbias)=0 v(xdut.xchannel.pbias)={vdd}

.control
op
let ibias_ua     = v(xdut.xchannel.xbias.rtop) / 27k * 1e6
let ref_error_mv = abs(v(ref) - v(vdd) / 2) * 1e3
print ibias_ua ref_error_mv
.endc
.end
