v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* curdrop.sym    Curdrop channel symbol for user schematics
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist curdrop"
template="name=xcurdrop"
spice_sym_def="tcleval([set ::curdrop_root [file normalize [file dirname [abs_sym_path curdrop.sym]]/..]; list]* Curdrop leaves (make netlists) and top cell
.include $::curdrop_root/build/netlist/bias.spice
.include $::curdrop_root/build/netlist/reference.spice
.include $::curdrop_root/build/netlist/stage1.spice
.include $::curdrop_root/build/netlist/stage2.spice
.include $::curdrop_root/build/netlist/trim_dac.spice
.include $::curdrop_root/spice/curdrop.spice
)"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 120 -130 120 130 {}
L 4 120 130 -120 130 {}
L 4 -120 130 -120 -130 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 120 -100 140 -100 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -142.5 -102.5 -137.5 -97.5 {name=inp dir=in sim_pinnumber=3}
B 5 -142.5 -82.5 -137.5 -77.5 {name=ref dir=inout sim_pinnumber=4}
B 5 137.5 -102.5 142.5 -97.5 {name=out dir=out sim_pinnumber=5}
B 5 -142.5 -42.5 -137.5 -37.5 {name=trim0 dir=in sim_pinnumber=6}
B 5 -142.5 -22.5 -137.5 -17.5 {name=trim1 dir=in sim_pinnumber=7}
B 5 -142.5 -2.5 -137.5 2.5 {name=trim2 dir=in sim_pinnumber=8}
B 5 -142.5 17.5 -137.5 22.5 {name=trim3 dir=in sim_pinnumber=9}
B 5 -142.5 37.5 -137.5 42.5 {name=trim4 dir=in sim_pinnumber=10}
B 5 -142.5 57.5 -137.5 62.5 {name=trim5 dir=in sim_pinnumber=11}
B 5 -142.5 97.5 -137.5 102.5 {name=pd dir=in sim_pinnumber=12}
T {vdd} 5 -125 0 0 0.2 0.2 {}
T {vss} 5 110 0 0 0.2 0.2 {}
T {inp} -115 -107 0 0 0.2 0.2 {}
T {ref} -115 -87 0 0 0.2 0.2 {}
T {out} 115 -107 0 1 0.2 0.2 {}
T {trim0} -115 -47 0 0 0.2 0.2 {}
T {trim1} -115 -27 0 0 0.2 0.2 {}
T {trim2} -115 -7 0 0 0.2 0.2 {}
T {trim3} -115 13 0 0 0.2 0.2 {}
T {trim4} -115 33 0 0 0.2 0.2 {}
T {trim5} -115 53 0 0 0.2 0.2 {}
T {pd} -115 93 0 0 0.2 0.2 {}
T {@symname} -50 80 0 0 0.35 0.35 {}
T {@name} -120 -160 0 0 0.25 0.25 {}
