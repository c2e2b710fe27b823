v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: xschem schematic, placed and wired (not generated: edit it in xschem); StrongARM latch with a NOR SR latch so that q holds between strobes} -840 -680 0 0 0.4 0.4 {}
T {clkd low: precharge (dp, dn, xp, xn and the tail to vdd, no current); clkd high: evaluate. clkd is clk delayed on its rise (see left).
gp > gn discharges dp first, xp falls, sp rises and the SR latch sets q = 1.
Offset: the input pair dominates; nfet_01v8 matching constant 3.356 mV*um per device (kit models_global.spice),
so sigma(dVth) = 4.75 mV*um / sqrt(W*L) for the pair: W*L = 96 um^2 gives 0.48 mV at the gates. Closing the switches
shares each pin's charge with the gates held equal (the stage's output holds about 0.4 pF), and at ss the switches'
resistance lets the latch's fast currents open a difference on the gates; the offset at the pins pays for both:
96 um^2 (against 32 um^2 with the pins on the gates) and latch nmos of 8 um^2 keep it near 0.8 mV at every corner.
Every pfet on the supply is at least 0.25 um long: a 0.15 um pfet leaks about 30 nA per um at ff 70 C.} -840 -635 0 0 0.2 0.2 {}
T {StrongARM} -840 -520 0 0 0.35 0.35 {}
T {M0: tail switch, kept weak: the pair stays
near weak inversion (high gm/Id, high
integrating gain); 1.5 um wide for the
larger pair's decision time at ss} 110 172 0 0 0.18 0.18 {}
T {M1: input pair: 96 um^2 for 0.48 mV
sigma at the gates (Avt 4.75 mV*um); W/L 24
for gm/Id near weak inversion} -200 32 0 1 0.18 0.18 {}
T {M2: matched to M1} 200 32 0 0 0.18 0.18 {}
T {M3: latch nmos, 8 um^2 (1.7 mV pair
sigma) divided by the pair's
integrating gain; 4 um^2 left it the
largest share after the pair grew} -262 -150 0 1 0.18 0.18 {}
T {M4: matched to M3} 262 -150 0 0 0.18 0.18 {}
T {M5: latch pmos, 4 um^2 (4.1 mV pair sigma); enters only
after xp/xn have fallen, so its share is divided further} -160 -425 0 1 0.18 0.18 {}
T {M6: matched to M5} 160 -425 0 0 0.18 0.18 {}
T {M7: precharge xp to vdd
while clkd is low} -540 -318 0 1 0.18 0.18 {}
T {M8: precharge xn} 540 -318 0 0 0.18 0.18 {}
T {M9: precharge dp: no memory of the last
decision on the pair's drains} -690 -92 0 0 0.18 0.18 {}
T {M10: precharge dn} 690 -92 0 1 0.18 0.18 {}
T {Buffers and SR latch (NOR)} 1000 -520 0 0 0.35 0.35 {}
T {xp and xn see only an inverter each: both inverters sit in one state during precharge and (low threshold)
through the decision, so the load on xp and xn does not depend on the last decision (no hysteresis).} 1000 -485 0 0 0.2 0.2 {}
T {M13: sn = not xn, mirror of M11} 1170 -330 0 0 0.18 0.18 {}
T {M14: mirror of M12} 1170 -215 0 0 0.18 0.18 {}
T {M11: sp = not xp, threshold skewed low
(weak pfet): sp stays put while xp and
xn fall together, so the SR state does
not load the decision} 1170 30 0 0 0.18 0.18 {}
T {M12: strong pull-down holds sp low
until xp is well below the common
level} 1170 145 0 0 0.18 0.18 {}
T {M15: q = nor(sn, qb): series pull-up, outer
device} 1570 -398 0 0 0.18 0.18 {}
T {M16: series pull-up, inner
device on the set input} 1690 -275 0 0 0.18 0.18 {}
T {M17: sn high (xn fell,
inn > inp) clears q} 1350 -168 0 1 0.18 0.18 {}
T {M18: latch feedback} 1650 -172 0 0 0.18 0.18 {}
T {M19: qb = nor(sp, q): series pull-up, outer
device} 1570 -18 0 0 0.18 0.18 {}
T {M20: series pull-up, inner
device} 1690 105 0 0 0.18 0.18 {}
T {M21: sp high (xp fell,
inp > inn) clears qb, so
q = 1} 1350 212 0 1 0.18 0.18 {}
T {M22: latch feedback} 1650 208 0 0 0.18 0.18 {}
N -140 -440 -140 -330 {lab=vdd}
N -140 -330 -140 -300 {lab=vdd}
N -140 -270 -140 -220 {lab=xp}
N -140 -220 -140 -150 {lab=xp}
N -100 -300 -100 -200 {lab=xn}
N -100 -200 -100 -120 {lab=xn}
N -170 -120 -140 -120 {lab=vss}
N -140 -90 -140 -40 {lab=dp}
N -140 -40 -140 -10 {lab=dp}
N -460 -440 -460 -330 {lab=vdd}
N -460 -330 -460 -300 {lab=vdd}
N -460 -270 -460 -220 {lab=xp}
N -460 -220 -300 -220 {lab=xp}
N -300 -220 -140 -220 {lab=xp}
N -140 -220 100 -220 {lab=xp}
N -700 -440 -700 -150 {lab=vdd}
N -700 -150 -700 -120 {lab=vdd}
N -700 -90 -700 -40 {lab=dp}
N -700 -40 -300 -40 {lab=dp}
N -300 -40 -140 -40 {lab=dp}
N -140 20 -110 20 {lab=vss}
N -140 50 0 50 {lab=tail}
N 140 -440 140 -330 {lab=vdd}
N 140 -330 140 -300 {lab=vdd}
N 140 -270 140 -200 {lab=xn}
N 140 -200 140 -150 {lab=xn}
N 100 -300 100 -220 {lab=xp}
N 100 -220 100 -120 {lab=xp}
N 140 -120 170 -120 {lab=vss}
N 140 -90 140 -40 {lab=dn}
N 140 -40 140 -10 {lab=dn}
N 460 -440 460 -330 {lab=vdd}
N 460 -330 460 -300 {lab=vdd}
N 460 -270 460 -200 {lab=xn}
N 140 -200 300 -200 {lab=xn}
N 300 -200 460 -200 {lab=xn}
N -100 -200 140 -200 {lab=xn}
N 700 -440 700 -150 {lab=vdd}
N 700 -150 700 -120 {lab=vdd}
N 700 -90 700 -40 {lab=dn}
N 140 -40 300 -40 {lab=dn}
N 300 -40 700 -40 {lab=dn}
N 110 20 140 20 {lab=vss}
N 0 50 60 50 {lab=tail}
N 60 50 140 50 {lab=tail}
N -840 -440 -700 -440 {lab=vdd}
N -700 -440 -460 -440 {lab=vdd}
N -460 -440 -140 -440 {lab=vdd}
N -140 -440 140 -440 {lab=vdd}
N 140 -440 460 -440 {lab=vdd}
N 460 -440 700 -440 {lab=vdd}
N 700 -440 1060 -440 {lab=vdd}
N 1060 -440 1500 -440 {lab=vdd}
N -840 260 0 260 {lab=vss}
N 0 260 1060 260 {lab=vss}
N 1060 260 1400 260 {lab=vss}
N 1400 260 1600 260 {lab=vss}
N 0 50 0 170 {lab=tail}
N 0 230 0 260 {lab=vss}
N 0 200 0 230 {lab=vss}
N -840 200 -40 200 {lab=clkd}
N -840 20 -180 20 {lab=gp}
N 180 20 840 20 {lab=gn}
N 1060 -440 1060 -350 {lab=vdd}
N 1060 -350 1060 -320 {lab=vdd}
N 1060 -170 1060 -120 {lab=vss}
N 1060 -200 1060 -170 {lab=vss}
N 1020 -320 1020 -260 {lab=xn}
N 1020 -260 1020 -200 {lab=xn}
N 960 -260 1020 -260 {lab=xn}
N 1060 -290 1060 -260 {lab=sn}
N 1060 -260 1060 -230 {lab=sn}
N 1500 -440 1500 -380 {lab=vdd}
N 1500 -380 1500 -350 {lab=vdd}
N 1500 -320 1500 -305 {lab=m15}
N 1500 -305 1500 -290 {lab=m15}
N 1500 -260 1610 -260 {lab=vdd}
N 1500 -230 1500 -210 {lab=q}
N 1400 -210 1500 -210 {lab=q}
N 1500 -210 1600 -210 {lab=q}
N 1400 -150 1400 -120 {lab=vss}
N 1400 -180 1400 -150 {lab=vss}
N 1600 -150 1600 -120 {lab=vss}
N 1600 -180 1600 -150 {lab=vss}
N 1060 -260 1300 -260 {lab=sn}
N 1300 -260 1360 -260 {lab=sn}
N 1360 -260 1460 -260 {lab=sn}
N 1360 -260 1360 -180 {lab=sn}
N 1060 -120 1400 -120 {lab=vss}
N 1400 -120 1600 -120 {lab=vss}
N 980 -120 1060 -120 {lab=vss}
N 980 -60 1060 -60 {lab=vdd}
N 1060 -60 1500 -60 {lab=vdd}
N 1060 -60 1060 30 {lab=vdd}
N 1060 30 1060 60 {lab=vdd}
N 1060 210 1060 260 {lab=vss}
N 1060 180 1060 210 {lab=vss}
N 1020 60 1020 120 {lab=xp}
N 1020 120 1020 180 {lab=xp}
N 960 120 1020 120 {lab=xp}
N 1060 90 1060 120 {lab=sp}
N 1060 120 1060 150 {lab=sp}
N 1500 -60 1500 0 {lab=vdd}
N 1500 0 1500 30 {lab=vdd}
N 1500 60 1500 75 {lab=m19}
N 1500 75 1500 90 {lab=m19}
N 1500 120 1610 120 {lab=vdd}
N 1500 150 1500 170 {lab=qb}
N 1400 170 1500 170 {lab=qb}
N 1500 170 1600 170 {lab=qb}
N 1400 230 1400 260 {lab=vss}
N 1400 200 1400 230 {lab=vss}
N 1600 230 1600 260 {lab=vss}
N 1600 200 1600 230 {lab=vss}
N 1060 120 1300 120 {lab=sp}
N 1300 120 1360 120 {lab=sp}
N 1360 120 1460 120 {lab=sp}
N 1360 120 1360 200 {lab=sp}
N 1600 -210 1900 -210 {lab=q}
N 1900 -210 1900 30 {lab=q}
N 1900 30 1900 200 {lab=q}
N 1640 200 1900 200 {lab=q}
N 1540 30 1900 30 {lab=q}
N 1600 170 1860 170 {lab=qb}
N 1860 -350 1860 -180 {lab=qb}
N 1860 -180 1860 170 {lab=qb}
N 1540 -350 1860 -350 {lab=qb}
N 1640 -180 1860 -180 {lab=qb}
N 1900 -210 2020 -210 {lab=q}
N 1860 170 2020 170 {lab=qb}
C {ipin.sym} -1700 -60 0 0 {name=p0 lab=inp}
C {ipin.sym} -1700 180 0 0 {name=p1 lab=inn}
C {ipin.sym} -1780 -300 0 0 {name=p2 lab=clk}
C {opin.sym} 2020 -210 0 0 {name=p3 lab=q}
C {opin.sym} 2020 170 0 0 {name=p4 lab=qb}
C {iopin.sym} -840 -440 0 1 {name=p5 lab=vdd}
C {iopin.sym} -840 260 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 -300 0 1 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 -120 0 1 {name=M3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -160 20 0 0 {name=M1 L=2 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -480 -300 0 0 {name=M7 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -720 -120 0 0 {name=M9 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -170 -120 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -500 -300 0 0 {name=l2 lab=clkd}
C {lab_wire.sym} -300 -220 0 0 {name=l3 lab=xp}
C {lab_pin.sym} -740 -120 0 0 {name=l4 lab=clkd}
C {lab_wire.sym} -300 -40 0 0 {name=l5 lab=dp}
C {lab_pin.sym} -110 20 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -120 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 20 0 1 {name=M2 L=2 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 1 {name=M8 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -120 0 1 {name=M10 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 -300 0 1 {name=l8 lab=clkd}
C {lab_wire.sym} 300 -200 0 0 {name=l9 lab=xn}
C {lab_pin.sym} 740 -120 0 1 {name=l10 lab=clkd}
C {lab_wire.sym} 300 -40 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 110 20 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 200 0 0 {name=M0 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 60 50 0 0 {name=l13 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -320 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -200 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -260 0 0 {name=l14 lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -350 0 1 {name=M15 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -260 0 0 {name=M16 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1500 -305 0 0 {name=l15 lab=m15}
C {lab_pin.sym} 1610 -260 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -180 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -180 0 1 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1300 -260 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 980 -120 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 980 -60 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 60 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 180 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 120 0 0 {name=l20 lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} 1520 30 0 1 {name=M19 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 120 0 0 {name=M20 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1500 75 0 0 {name=l21 lab=m19}
C {lab_pin.sym} 1610 120 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 200 0 1 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1300 120 0 0 {name=l23 lab=sp}
T {Input switches and strobe timing} -1780 -800 0 0 0.35 0.35 {}
T {The pins see the comparator only while clk is high (the search's strobe, in the gap after phase 2d): while the stage
amplifies, each pin sees one switch's junctions (11 to 13 fF) instead of the input pair's gate (55 fF at 32 um^2).
clk rises: y falls and cp rises (the switches close; the equaliser opens first, by threshold: its n gate is y and its
p gate cp, each turning off at a gate level that the switch of the same type has not reached); clkd rises about
1.5 ns later (ss), after the switches have settled, and the latch evaluates.
clk falls (phase 1d rises: phase 1's reset switches already hold the outputs at vcm): clkd falls at once (precharge;
the tail goes to vdd and kicks the gates and the outputs up), and the switches open only about 60 ns later (ss; 25 ns
at ff), once the reset has taken the outputs, and with them the gates, back to vcm; the equaliser then ties gp to gn.
So the gates start each strobe at the outputs' level and with no memory of the last decision. (With the switches
opening 9 ns after clkd, the gates kept the kick, 0.57 V above the outputs at ss, and the step at the next strobe
turned the search's decisions at ss by up to 15 mV: the trim bench left 727 uV.)
Closing the switches shares the pins' charge with gates held equal: a loss of gain that keeps the sign of the input
but refers the latch's own offset to the pins divided by that gain (the reason for the larger pair).} -1780 -770 0 0 0.2 0.2 {}
T {M23, M24: x = not clk, falling slowly
(M24 long, 4 um) and rising fast} -1780 -160 0 0 0.18 0.18 {}
T {M25, M26: clkd = not x: rises
about 1.5 ns after clk (ss),
falls at once} -1530 -160 0 0 0.18 0.18 {}
T {M27, M28: y = not clk, rising
slowly (M27 long, 16 um: about
60 ns at ss) and falling fast} -1240 -160 0 0 0.18 0.18 {}
T {M29, M30: cp = not y: rises with
clk, falls about 60 ns after it (ss)} -990 -160 0 0 0.18 0.18 {}
T {M31, M32: switch inp to gp, 10/0.15 each: low Ron
(about 1 kOhm), so that the latch's fast currents
through it open little mismatch-driven difference on
the gates (2/0.15 tripled sigma(Vos)); their junctions
are the pin's 11 to 13 fF; each pfet at 0.15 um leaks
only between pin and gate, not from the supply} -1740 60 0 0 0.18 0.18 {}
T {M33, M34: switch inn to gn, matched to M31, M32} -1740 310 0 0 0.18 0.18 {}
T {M35, M36: equaliser, ties gp to gn
while the switches are open} -1240 330 0 0 0.18 0.18 {}
T {M37: holds the tail at vdd in precharge,
so that the floating gates do not creep
with it between strobes} -560 210 0 0 0.18 0.18 {}
N -1780 -300 -1720 -300 {lab=clk}
N -1720 -370 -1720 -300 {lab=clk}
N -1720 -300 -1720 -230 {lab=clk}
N -1680 -400 -1680 -420 {lab=vdd}
N -1680 -340 -1680 -300 {lab=x}
N -1680 -300 -1680 -260 {lab=x}
N -1680 -300 -1620 -300 {lab=x}
N -1680 -370 -1640 -370 {lab=vdd}
N -1680 -230 -1640 -230 {lab=vss}
N -1680 -200 -1680 -180 {lab=vss}
N -1530 -300 -1470 -300 {lab=x}
N -1470 -370 -1470 -300 {lab=x}
N -1470 -300 -1470 -230 {lab=x}
N -1430 -400 -1430 -420 {lab=vdd}
N -1430 -340 -1430 -300 {lab=clkd}
N -1430 -300 -1430 -260 {lab=clkd}
N -1430 -300 -1370 -300 {lab=clkd}
N -1430 -370 -1390 -370 {lab=vdd}
N -1430 -230 -1390 -230 {lab=vss}
N -1430 -200 -1430 -180 {lab=vss}
N -1240 -300 -1180 -300 {lab=clk}
N -1180 -370 -1180 -300 {lab=clk}
N -1180 -300 -1180 -230 {lab=clk}
N -1140 -400 -1140 -420 {lab=vdd}
N -1140 -340 -1140 -300 {lab=y}
N -1140 -300 -1140 -260 {lab=y}
N -1140 -300 -1080 -300 {lab=y}
N -1140 -370 -1100 -370 {lab=vdd}
N -1140 -230 -1100 -230 {lab=vss}
N -1140 -200 -1140 -180 {lab=vss}
N -990 -300 -930 -300 {lab=y}
N -930 -370 -930 -300 {lab=y}
N -930 -300 -930 -230 {lab=y}
N -890 -400 -890 -420 {lab=vdd}
N -890 -340 -890 -300 {lab=cp}
N -890 -300 -890 -260 {lab=cp}
N -890 -300 -830 -300 {lab=cp}
N -890 -370 -850 -370 {lab=vdd}
N -890 -230 -850 -230 {lab=vss}
N -890 -200 -890 -180 {lab=vss}
N -1700 -60 -1580 -60 {lab=inp}
N -1580 -60 -1580 -30 {lab=inp}
N -1580 -60 -1420 -60 {lab=inp}
N -1420 -60 -1420 -30 {lab=inp}
N -1580 30 -1580 60 {lab=gp}
N -1580 60 -1420 60 {lab=gp}
N -1420 30 -1420 60 {lab=gp}
N -1420 60 -1180 60 {lab=gp}
N -1580 0 -1540 0 {lab=vss}
N -1420 0 -1460 0 {lab=vdd}
N -1700 180 -1580 180 {lab=inn}
N -1580 180 -1580 210 {lab=inn}
N -1580 180 -1420 180 {lab=inn}
N -1420 180 -1420 210 {lab=inn}
N -1580 270 -1580 300 {lab=gn}
N -1580 300 -1420 300 {lab=gn}
N -1420 270 -1420 300 {lab=gn}
N -1420 300 -1180 300 {lab=gn}
N -1580 240 -1540 240 {lab=vss}
N -1420 240 -1460 240 {lab=vdd}
N -1180 60 -1180 150 {lab=gp}
N -1180 60 -1020 60 {lab=gp}
N -1020 60 -1020 150 {lab=gp}
N -1020 60 -940 60 {lab=gp}
N -1180 300 -1180 210 {lab=gn}
N -1180 300 -1020 300 {lab=gn}
N -1020 300 -1020 210 {lab=gn}
N -1020 300 -940 300 {lab=gn}
N -1180 180 -1150 180 {lab=vss}
N -1020 180 -1050 180 {lab=vdd}
N -480 130 -480 110 {lab=vdd}
N -480 190 -480 210 {lab=tail}
N -480 160 -450 160 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -370 0 0 {name=M23 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1700 -230 0 0 {name=M24 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1450 -370 0 0 {name=M25 L=0.25 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1450 -230 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1160 -370 0 0 {name=M27 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -230 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -910 -370 0 0 {name=M29 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -910 -230 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1600 0 0 0 {name=M31 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1400 0 0 1 {name=M32 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1600 240 0 0 {name=M33 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1400 240 0 1 {name=M34 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 180 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1000 180 0 1 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 160 0 0 {name=M37 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1680 -420 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -1640 -370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -1640 -230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -1680 -180 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -1620 -300 0 1 {name=l28 lab=x}
C {lab_pin.sym} -1530 -300 0 0 {name=l29 lab=x}
C {lab_pin.sym} -1430 -420 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -1390 -370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -1390 -230 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -1430 -180 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -1370 -300 0 1 {name=l34 lab=clkd}
C {lab_pin.sym} -1240 -300 0 0 {name=l35 lab=clk}
C {lab_pin.sym} -1140 -420 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -1100 -370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -1100 -230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -1140 -180 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -1080 -300 0 1 {name=l40 lab=y}
C {lab_pin.sym} -990 -300 0 0 {name=l41 lab=y}
C {lab_pin.sym} -890 -420 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} -850 -370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -850 -230 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -890 -180 0 0 {name=l45 lab=vss}
C {lab_pin.sym} -830 -300 0 1 {name=l46 lab=cp}
C {lab_pin.sym} -1620 0 0 0 {name=l47 lab=cp}
C {lab_pin.sym} -1380 0 0 1 {name=l48 lab=y}
C {lab_pin.sym} -1540 0 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -1460 0 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -1620 240 0 0 {name=l51 lab=cp}
C {lab_pin.sym} -1380 240 0 1 {name=l52 lab=y}
C {lab_pin.sym} -1540 240 0 1 {name=l53 lab=vss}
C {lab_pin.sym} -1460 240 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} -1220 180 0 0 {name=l55 lab=y}
C {lab_pin.sym} -980 180 0 1 {name=l56 lab=cp}
C {lab_pin.sym} -1150 180 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -1050 180 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} -940 60 0 1 {name=l59 lab=gp}
C {lab_pin.sym} -940 300 0 1 {name=l60 lab=gn}
C {lab_pin.sym} -840 20 0 0 {name=l61 lab=gp}
C {lab_pin.sym} 840 20 0 1 {name=l62 lab=gn}
C {lab_pin.sym} -840 200 0 0 {name=l63 lab=clkd}
C {lab_pin.sym} -480 110 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} -480 210 0 0 {name=l65 lab=tail}
C {lab_pin.sym} -520 160 0 0 {name=l66 lab=clkd}
C {lab_pin.sym} -450 160 0 1 {name=l67 lab=vdd}
