v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {aster_pixel.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -180 3 0 {name=p1 lab=vdd}
C {iopin.sym} 0 230 1 0 {name=p2 lab=vss}
C {ipin.sym} -180 -130 0 0 {name=p3 lab=iref}
C {ipin.sym} -180 -110 0 0 {name=p4 lab=vcm}
C {ipin.sym} -180 -80 0 0 {name=p5 lab=steer0}
C {ipin.sym} -180 -60 0 0 {name=p6 lab=steer1}
C {ipin.sym} -180 -40 0 0 {name=p7 lab=steer2}
C {ipin.sym} -180 -20 0 0 {name=p8 lab=steer3}
C {ipin.sym} -180 0 0 0 {name=p9 lab=steer4}
C {ipin.sym} -180 30 0 0 {name=p10 lab=chop}
C {ipin.sym} -180 50 0 0 {name=p11 lab=hold}
C {ipin.sym} -180 70 0 0 {name=p12 lab=vbe}
C {ipin.sym} -180 100 0 0 {name=p13 lab=trim0}
C {ipin.sym} -180 120 0 0 {name=p14 lab=trim1}
C {ipin.sym} -180 140 0 0 {name=p15 lab=trim2}
C {ipin.sym} -180 160 0 0 {name=p16 lab=trim3}
C {ipin.sym} -180 180 0 0 {name=p17 lab=trim4}
C {opin.sym} 180 -20 0 0 {name=p18 lab=outp}
C {opin.sym} 180 20 0 0 {name=p19 lab=outn}
