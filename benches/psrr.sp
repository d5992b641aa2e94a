Curdrop supply rejection of out - ref and of out
* ----------------------------------------------------------------------------
* psrr.sp    Supply rejection at 100 Hz and 1 kHz
* ----------------------------------------------------------------------------

* supply with the ripple source, mid-code trim from the same supply
vdd  vdd 0 dc {vdd} ac 1
vss  vss 0 0
xdut vdd 0 inp ref out vss vss vss vss vss vdd vss curdrop

* thermopile at rest and the load
vterm tp  ref dc 0
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

* Magic's rules for the kit extract no n-well junction, so the pair wells on
* the two tail nets get the kit's n-well to substrate diode here. Area and
* perimeter are those of the drawn wells (stage 1 27092 um2 and 668 um,
* stage 2 4529 um2 and 305 um).
xwell1 xdut.xchannel.xstage1.tail vss ddnwpsub w=1u l=1u ab=27092p pb=668u
xwell2 xdut.xchannel.xstage2.tail vss ddnwpsub w=1u l=1u ab=4529p pb=305u

.control
op

* bias alive, current from the drop on the 27 kohm beta-multiplier resistor
let ibias_ua      = v(xdut.xchannel.xbias.rtop) / 27k * 1e6
let ref_offset_mv = (v(ref) - v(vdd) / 2) * 1e3
print ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

* rejection in dB, ripple on vdd over ripple at the output
ac dec 20 10 10k
let difference = -db(v(out) - v(ref))
let single     = -db(v(out))
meas ac psrr_difference_100_db find difference at = 100
meas ac psrr_difference_1k_db  find difference at = 1k
meas ac psrr_out_100_db        find single at = 100
meas ac psrr_out_1k_db         find single at = 1k
.endc
.end
