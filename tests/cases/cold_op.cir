* ----------------------------------------------------------------------------
* cold_op.cir    rppd velocity saturation that leaves a chain singular
* ----------------------------------------------------------------------------
* A unit's current saturates near 0.8 A above about 30 kV (dI/dV exactly 0 at 100 kV), so three
* units started at 100 kV give a singular matrix, as the channel's first Newton steps do at -40 C.
* Run beside the kit's .spiceinit with PDK=ihp-sg13g2: ngspice -b cold_op.cir

.lib cornerRES.lib res_wcs
.temp -40

* one 20 kohm unit, swept far beyond any real bias
vunit u 0 dc 1
xunit u 0 0 rppd w=0.5u l=38.5u b=0

* three units between two 1.5 V nodes, started at 100 kV
vleft  left  0 dc 1.5
vright right 0 dc 1.5
x1 left n1    0 rppd w=0.5u l=38.5u b=0
x2 n1   n2    0 rppd w=0.5u l=38.5u b=0
x3 n2   right 0 rppd w=0.5u l=38.5u b=0
.nodeset v(n1)=1e5 v(n2)=1e5

.control
op
print v(n1) v(n2)
dc vunit 0 2e5 5e3
let current = -i(vunit)
let conductance = deriv(current)
foreach index 0 2 6 20 40
  let volts = v(u)[$index]
  let amps = current[$index]
  let siemens = conductance[$index]
  echo "unit at $&volts V: $&amps A, dI/dV $&siemens S"
end
.endc
.end
