v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file dirname [abs_sym_path aster_pixel.sym]]/aster_pixel.spice)"
}
V {}
S {}
E {}
L 4 -150 -160 150 -160 {}
L 4 150 -160 150 210 {}
L 4 150 210 -150 210 {}
L 4 -150 210 -150 -160 {}
L 4 0 -180 0 -160 {}
L 4 0 210 0 230 {}
L 4 -180 -130 -150 -130 {}
L 4 -180 -110 -150 -110 {}
L 4 -180 -80 -150 -80 {}
L 4 -180 -60 -150 -60 {}
L 4 -180 -40 -150 -40 {}
L 4 -180 -20 -150 -20 {}
L 4 -180 0 -150 0 {}
L 4 -180 30 -150 30 {}
L 4 -180 50 -150 50 {}
L 4 -180 70 -150 70 {}
L 4 -180 100 -150 100 {}
L 4 -180 120 -150 120 {}
L 4 -180 140 -150 140 {}
L 4 -180 160 -150 160 {}
L 4 -180 180 -150 180 {}
L 4 150 -20 180 -20 {}
L 4 150 20 180 20 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 227.5 2.5 232.5 {name=vss dir=inout}
B 5 -182.5 -132.5 -177.5 -127.5 {name=iref dir=in}
B 5 -182.5 -112.5 -177.5 -107.5 {name=vcm dir=in}
B 5 -182.5 -82.5 -177.5 -77.5 {name=steer0 dir=in}
B 5 -182.5 -62.5 -177.5 -57.5 {name=steer1 dir=in}
B 5 -182.5 -42.5 -177.5 -37.5 {name=steer2 dir=in}
B 5 -182.5 -22.5 -177.5 -17.5 {name=steer3 dir=in}
B 5 -182.5 -2.5 -177.5 2.5 {name=steer4 dir=in}
B 5 -182.5 27.5 -177.5 32.5 {name=chop dir=in}
B 5 -182.5 47.5 -177.5 52.5 {name=hold dir=in}
B 5 -182.5 67.5 -177.5 72.5 {name=vbe dir=in}
B 5 -182.5 97.5 -177.5 102.5 {name=trim0 dir=in}
B 5 -182.5 117.5 -177.5 122.5 {name=trim1 dir=in}
B 5 -182.5 137.5 -177.5 142.5 {name=trim2 dir=in}
B 5 -182.5 157.5 -177.5 162.5 {name=trim3 dir=in}
B 5 -182.5 177.5 -177.5 182.5 {name=trim4 dir=in}
B 5 177.5 -22.5 182.5 -17.5 {name=outp dir=out}
B 5 177.5 17.5 182.5 22.5 {name=outn dir=out}
T {vdd} -10 -155 0 0 0.2 0.2 {}
T {vss} -10 189 0 0 0.2 0.2 {}
T {iref} -145 -137 0 0 0.2 0.2 {}
T {vcm} -145 -117 0 0 0.2 0.2 {}
T {steer0} -145 -87 0 0 0.2 0.2 {}
T {steer1} -145 -67 0 0 0.2 0.2 {}
T {steer2} -145 -47 0 0 0.2 0.2 {}
T {steer3} -145 -27 0 0 0.2 0.2 {}
T {steer4} -145 -7 0 0 0.2 0.2 {}
T {chop} -145 23 0 0 0.2 0.2 {}
T {hold} -145 43 0 0 0.2 0.2 {}
T {vbe} -145 63 0 0 0.2 0.2 {}
T {trim0} -125 73 0 0 0.2 0.2 {}
T {trim1} -125 93 0 0 0.2 0.2 {}
T {trim2} -125 113 0 0 0.2 0.2 {}
T {trim3} -125 133 0 0 0.2 0.2 {}
T {trim4} -125 153 0 0 0.2 0.2 {}
T {outp} 145 -27 0 1 0.2 0.2 {}
T {outn} 145 13 0 1 0.2 0.2 {}
T {@symname} 20 -10 0 0 0.3 0.3 {}
T {@name} 155 -180 0 0 0.2 0.2 {}
