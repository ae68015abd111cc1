v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file dirname [file dirname [abs_sym_path channel.sym]]]/spice/channel.spice
.include [file dirname [file dirname [abs_sym_path channel.sym]]]/spice/discriminator.spice
.include [file dirname [file dirname [abs_sym_path channel.sym]]]/build/cells/preamp_core.spice
.include [file dirname [file dirname [abs_sym_path channel.sym]]]/build/cells/restorer.spice
.include [file dirname [file dirname [abs_sym_path channel.sym]]]/build/cells/bias.spice
.include [file dirname [file dirname [abs_sym_path channel.sym]]]/build/cells/clamp_bias.spice
.include [file dirname [file dirname [abs_sym_path channel.sym]]]/build/cells/disc_input.spice
.include [file dirname [file dirname [abs_sym_path channel.sym]]]/build/cells/disc_stage.spice
.include [file dirname [file dirname [abs_sym_path channel.sym]]]/build/cells/disc_hyst.spice
.include [file dirname [file dirname [abs_sym_path channel.sym]]]/build/cells/d2c.spice
)"
}
V {}
S {}
E {}
L 4 -140 -80 140 -80 {}
L 4 140 -80 140 80 {}
L 4 140 80 -140 80 {}
L 4 -140 80 -140 -80 {}
L 4 -160 -40 -140 -40 {}
L 4 160 -40 140 -40 {}
L 4 -160 0 -140 0 {}
L 4 -160 20 -140 20 {}
L 4 -160 40 -140 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=IN dir=in sim_pinnumber=1}
B 5 157.5 -42.5 162.5 -37.5 {name=HIT dir=out sim_pinnumber=2}
B 5 -162.5 -2.5 -157.5 2.5 {name=VTHP dir=in sim_pinnumber=3}
B 5 -162.5 17.5 -157.5 22.5 {name=VTHN dir=in sim_pinnumber=4}
B 5 -162.5 37.5 -157.5 42.5 {name=IBIAS dir=in sim_pinnumber=5}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=6}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=7}
T {IN} -135 -46 0 0 0.2 0.2 {}
T {HIT} 135 -46 0 1 0.2 0.2 {}
T {VTHP} -135 -6 0 0 0.2 0.2 {}
T {VTHN} -135 14 0 0 0.2 0.2 {}
T {IBIAS} -135 34 0 0 0.2 0.2 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -30 0 0 0.35 0.35 {hcenter=true}
T {leading-edge timing} 0 -4 0 0 0.2 0.2 {hcenter=true}
T {@name} 140 -96 0 1 0.25 0.25 {}
