v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -170 80 -170 {}
L 4 80 -170 80 170 {}
L 4 80 170 -80 170 {}
L 4 -80 170 -80 -170 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=clk dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=cal dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=lnm dir=in}
B 5 97.5 -152.5 102.5 -147.5 {name=ph1 dir=out}
B 5 97.5 -132.5 102.5 -127.5 {name=ph1b dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=ph1d dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=ph1db dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=ph2 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=ph2b dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=ph2d dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ph2db dir=out}
B 5 97.5 7.5 102.5 12.5 {name=strobe dir=out}
B 5 97.5 27.5 102.5 32.5 {name=lclk dir=out}
B 5 97.5 47.5 102.5 52.5 {name=phr dir=out}
B 5 97.5 67.5 102.5 72.5 {name=phrb dir=out}
B 5 97.5 87.5 102.5 92.5 {name=phz dir=out}
B 5 97.5 107.5 102.5 112.5 {name=phzb dir=out}
B 5 97.5 127.5 102.5 132.5 {name=phf dir=out}
B 5 97.5 147.5 102.5 152.5 {name=phfb dir=out}
B 5 -2.5 -192.5 2.5 -187.5 {name=vdd dir=inout}
B 5 -2.5 187.5 2.5 192.5 {name=vss dir=inout}
L 4 -100 -10 -80 -10 {}
T {clk} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {cal} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {lnm} -75 24 0 0 0.2 0.2 {}
L 4 80 -150 100 -150 {}
T {ph1} 75 -156 0 1 0.2 0.2 {}
L 4 80 -130 100 -130 {}
T {ph1b} 75 -136 0 1 0.2 0.2 {}
L 4 80 -110 100 -110 {}
T {ph1d} 75 -116 0 1 0.2 0.2 {}
L 4 80 -90 100 -90 {}
T {ph1db} 75 -96 0 1 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {ph2} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {ph2b} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {ph2d} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {ph2db} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {strobe} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {lclk} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {phr} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {phrb} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {phz} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
T {phzb} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
T {phf} 75 124 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
T {phfb} 75 144 0 1 0.2 0.2 {}
L 4 0 -190 0 -170 {}
T {vdd} 3 -168 0 0 0.2 0.2 {}
L 4 0 170 0 190 {}
T {vss} 3 154 0 0 0.2 0.2 {}
T {@symname} -75 195 0 0 0.3 0.3 {}
T {@name} 40 -195 0 0 0.2 0.2 {}
