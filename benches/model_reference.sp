Curdrop model fit, reference buffer under both gain-resistor returns
* ----------------------------------------------------------------------------
* model_reference.sp    Reference block bench for the model fit
* ----------------------------------------------------------------------------

* bias, each block on its own supply
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
xbias vddb 0 nbias pbias ncas pcas 0 pdb bias
xreference vddr 0 nbias ref ref 0 pdb reference

* Rg1 (one 20 kohm unit) and Rg2 (two 40 kohm units) to the stage inputs,
* which their loops hold at ref
vinn1 inn1 0 {vdd/2}
vinn2 inn2 0 {vdd/2}
xrg1  inn1 ref 0 rppd w=0.5u l=38.5u b=0
xrg21 inn2 rg2 0 rppd w=0.5u l=77u b=0
xrg22 rg2  ref 0 rppd w=0.5u l=77u b=0

* test current into ref
itest 0 ref dc 0 ac 1

.control
op
let idd_bias_ua      = -i(vddb) * 1e6
let idd_reference_ua = -i(vddr) * 1e6
let ref_offset_mv    = (v(ref) - v(vddr) / 2) * 1e3
print idd_bias_ua idd_reference_ua ref_offset_mv

ac dec 20 1 10meg
let impedance = v(ref)
write reference_ac.raw impedance
.endc
