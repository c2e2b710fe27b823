v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vma: xschem schematic, placed and wired (not generated: edit it in xschem); Type-I variable-mirror amplifier (Fig. 3(a) with the smoother of Fig. 3(d)) on SKY130 1.8 V devices in weak inversion} -1480 -330 0 0 0.5 0.5 {}
T {MPB1: B = A, cross-coupled} -1140 395 0 1 0.2 0.2 {}
T {MPB2: B, side 2} 1140 395 0 0 0.2 0.2 {}
T {MPA1: A (diode): regular Vt (R18: as lvt
at L=0.5 the PMOS current amplifier made 40%
of the offset variance; regular matches 1.9x
better for the area); 40/2 in 2 um fingers:
four times the area of 20/1 at the same W/L
(R26: A, B, C, D carried 6.1 of 8.5 uV of 1/f
at ff; 3.4 uV now), the mirror pole still far
(pm 82.9 deg at ff); sits about 0.7 V below
vdd at ss, leaving the NMOS pair headroom} -830 520 0 0 0.2 0.2 {}
T {MPA2: A, side 2} 830 520 0 1 0.2 0.2 {}
T {MPO1: D = A/2, drives outp
(regular Vt, L=2 with A: R18, R26)} -1570 515 0 1 0.2 0.2 {}
T {MPO2: D, drives outn} 1570 515 0 0 0.2 0.2 {}
T {MPK1: cascode, L=1 for output
resistance (R8)} -1570 635 0 1 0.2 0.2 {}
T {MPK2: cascode} 1570 635 0 0 0.2 0.2 {}
T {MN1: lvt NMOS pair, weak inversion for
gm/Id; WL=80 (R26: 3.3 of 8.5 uV of 1/f
at ff at WL=40; its gates add about
0.1 pF to the summing node); the pair
made 28% of the offset variance at
WL=20 (R18)} -1080 875 0 1 0.2 0.2 {}
T {MN2: matched to MN1} 1080 875 0 0 0.2 0.2 {}
T {MPIM1: smoother: I_min = 0.125 uA from
input 1 (W/L = unit/8)} -530 875 0 0 0.2 0.2 {}
T {MPIM2: smoother, input 2} 530 875 0 1 0.2 0.2 {}
T {MP1: lvt: 0.47 V source-gate at 1 uA
leaves headroom at ss (R7); WL=80 (R26,
with MN1); the pair made 19% of the
offset variance at WL=20 (R18)} -1080 1455 0 1 0.2 0.2 {}
T {MP2: matched to MP1} 1080 1455 0 0 0.2 0.2 {}
T {MIM1S: series half of the I_min source} -530 1505 0 0 0.2 0.2 {}
T {MIM2S: series half} 530 1505 0 1 0.2 0.2 {}
T {MIM1: smoother: I_min = I_tail/16 into
input 1 (Fig. 3(d), R5), two L=16 in
series} -530 1625 0 0 0.2 0.2 {}
T {MIM2: smoother, input 2} 530 1625 0 1 0.2 0.2 {}
T {MA1: A (diode of the variable mirror),
saturated; 320 um2 for 1/f (the largest in-
band source at L=1; L=4 took the noise at ff
from 11.9 to 10.0 uV at code 32) and
matching} -830 1965 0 0 0.2 0.2 {}
T {MA2: A, side 2} 830 1965 0 1 0.2 0.2 {}
T {MB1: B = A, cross-coupled: local
positive feedback for class AB} -1140 2145 0 1 0.2 0.2 {}
T {MB2: B, side 2} 1140 2145 0 0 0.2 0.2 {}
T {MO1: D = AB/(A+B): output at
I_tail/2 in class A, k_AB times
more at peak; 160 um2 for 1/f} -1570 2015 0 1 0.2 0.2 {}
T {MO2: D, side 2} 1570 2015 0 0 0.2 0.2 {}
T {MK1: cascode for DC gain (R8), L=1
for its own output resistance; lvt
keeps dn1 near 0.2 V} -1570 1895 0 1 0.2 0.2 {}
T {MK2: cascode, side 2} 1570 1895 0 0 0.2 0.2 {}
T {MTN1: fixed share of the
NMOS tail, unit sink 1 uA} -200 1045 0 1 0.2 0.2 {}
T {MTN2: CMFB share of the
NMOS tail, 1 uA nominal
(4x the tcm diode)} 220 1045 0 0 0.2 0.2 {}
T {MCD: diode at 0.25 uA; MTN2
mirrors it x4} 370 1262 0 1 0.2 0.2 {}
T {MCS: stealer: ~0.25 uA at vcmfb = vbn; CM up
-> vcmfb up -> less tail (negative loop)} 600 1265 0 0 0.2 0.2 {}
T {MCF: half-unit source, 0.5 uA into
tcm (PMOS scaled by L: narrow PMOS
carry far more than W/L says)} 850 1045 0 0 0.2 0.2 {}
T {MTP1: PMOS tail, unit source 1 uA,
L=4 for output resistance and
matching} -190 1435 0 1 0.2 0.2 {}
T {MTP2: second unit: PMOS tail 2 uA} 190 1435 0 0 0.2 0.2 {}
T {MPC: C = D/2.5 (k_AB = 3.5), in 2 um fingers at L=2
like A, B, D: narrow PMOS do not scale with W} -80 360 0 1 0.2 0.2 {}
T {MPLB: composite load B/2} 150 60 0 0 0.2 0.2 {}
T {MPLC: composite load C/2} 150 160 0 0 0.2 0.2 {}
T {MPLA: composite load A/2 (whole 2 um
fingers, so the PMOS copy is exact)} 150 250 0 0 0.2 0.2 {}
T {MPLS: sinks I_tail/2 = 1 uA from the
composite load (same density, R11)} 350 375 0 0 0.2 0.2 {}
T {MC: C = D/4.2 (W/L 2.4, same L as A, B and
D): limits the positive feedback; k_AB = 5.2
in weak inversion, the NMOS path loses boost
in moderate inversion at ss} -80 2160 0 1 0.2 0.2 {}
T {MLA: composite load A/2 (gate of C), at
I_tail/2 from a whole unit source} 150 2300 0 0 0.2 0.2 {}
T {MLC: composite load C/2} 150 2400 0 0 0.2 0.2 {}
T {MLB: composite load B/2} 150 2500 0 0 0.2 0.2 {}
T {MLS: feeds the composite load I_tail/2 =
1 uA: a whole unit, so its ratio to the
tail holds at every corner (an L=16 copy
fell short at ss)} 350 2215 0 0 0.2 0.2 {}
T {Type-I variable-mirror amplifier (Variable-Mirror Amplifier, Section III-A, Fig. 3(a), with the smoother of Fig. 3(d)), ported to SKY130 1.8 V devices
in weak inversion. Currents at typical with the bias cell fed 1 uA: each input pair 2 uA (1 uA a side), I_min = I_tail/16 = 0.125 uA into every
current-amplifier input, output branches 1.125 uA each, composite loads 1 uA each, CMFB inverting mirror 0.5 uA: about 11 uA in all. Sizes: A = B
(rule (18)), D = AB/(A+B) = A/2 is the output device, C = D/4.2 (by W/L) so that k_AB = 1 + D/C = 5.2 in weak inversion (eq. (6)), less in moderate
inversion; the NMOS composite load is A/2, C/2, B/2 at I_tail/2, the same current density as a current amplifier at its peak (review finding R11). The
PMOS side is built of 2 um fingers at L = 2 (narrow PMOS carry far more than W says): C = 4, A = B = 20, D = 10 fingers, k_AB = 3.5, and its composite
load is A/2, C/2, B/2 at I_tail/2; A, B, C, D and the load have four times the area of the first cut's L = 1 for their 1/f noise (R26). Drawn by layout/vma.tcl: nf= is each device's finger count as drawn, so the junction areas follow the layout; the wiring's
capacitance comes from the extracted layout, so the cell carries no estimated wire loads.} -1480 -250 0 0 0.25 0.25 {}
T {PMOS Type-I current amplifier} -900 40 0 0 0.4 0.4 {}
T {B (MPB) cross-coupled, A (MPA) diodes, C (MPC) between the B drains;
D (MPO) mirrors A and drives the output through the cascode MPK} -900 90 0 0 0.25 0.25 {}
T {C gate bias: composite load
A/2, C/2, B/2 at I_tail/2} -80 120 0 1 0.3 0.3 {}
T {input pairs and tails} -760 995 0 0 0.4 0.4 {}
T {CMFB inverting mirror} 220 990 0 0 0.4 0.4 {}
T {CM stealer} 845 1215 0 0 0.3 0.3 {}
T {NMOS Type-I current amplifier} -900 2380 0 0 0.4 0.4 {}
T {B (MB) cross-coupled, A (MA) diodes, C (MC) between the B drains;
D (MO) mirrors A and drives the output through the cascode MK} -900 2430 0 0 0.25 0.25 {}
T {C gate bias: composite load
A/2, C/2, B/2 at I_tail/2} -80 2450 0 1 0.3 0.3 {}
T {trim inputs: the NMOS current-amplifier
inputs are the nets trimp (side 1, drives
outp through MO1) and trimn (side 2): the
trim DAC's currents land there. More current
into trimp makes MO1 sink more, so outp -
outn falls as the code rises.} -1080 1610 0 1 0.2 0.2 {}
T {side 1 (outp)} -1560 1260 0 1 0.3 0.3 {}
T {side 2 (outn)} 1560 1260 0 0 0.3 0.3 {}
C {ipin.sym} -1140 1170 0 0 {name=p8 lab=inp}
C {ipin.sym} 1140 1170 0 1 {name=p9 lab=inn}
C {opin.sym} -1500 1230 0 1 {name=p10 lab=outp}
C {opin.sym} 1500 1230 0 0 {name=p11 lab=outn}
C {ipin.sym} 820 1200 0 1 {name=p6 lab=vcmfb}
C {ipin.sym} -300 1200 0 0 {name=p5 lab=itn}
C {ipin.sym} -300 1360 0 0 {name=p7 lab=itp}
C {ipin.sym} -1340 1920 0 1 {name=p4 lab=vcn}
C {ipin.sym} -1340 660 0 1 {name=p3 lab=vcp}
C {iopin.sym} -1120 1580 0 1 {name=p12 lab=trimp}
C {iopin.sym} 1120 1580 0 0 {name=p13 lab=trimn}
C {iopin.sym} -1480 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1480 2600 0 1 {name=p2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -960 420 0 1 {name=MPB1 L=2 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1000 540 0 0 {name=MPA1 L=2 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1400 540 0 1 {name=MPO1 L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1400 660 0 1 {name=MPK1 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 900 0 0 {name=MN1 L=1 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 1480 0 0 {name=MP1 L=1 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 900 0 0 {name=MPIM1 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 950 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -740 900 0 0 {name=l2 sig_type=std_logic lab=itn}
C {sky130_fd_pr/pfet_01v8.sym} -700 1520 0 0 {name=MIM1S L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -700 1640 0 0 {name=MIM1 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 1470 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -740 1580 0 0 {name=l4 sig_type=std_logic lab=itp}
C {sky130_fd_pr/nfet_01v8.sym} -1000 2040 0 0 {name=MA1 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -960 2160 0 1 {name=MB1 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1400 2040 0 1 {name=MO1 L=4 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1400 1920 0 1 {name=MK1 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1080 420 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 540 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1520 540 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1520 660 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 900 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 1480 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 900 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 1640 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 2040 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 2160 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1520 2040 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1520 1920 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 1520 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 420 0 0 {name=MPB2 L=2 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 540 0 1 {name=MPA2 L=2 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 540 0 0 {name=MPO2 L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 660 0 0 {name=MPK2 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 660 0 0 {name=l18 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 1 {name=MN2 L=1 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1480 0 1 {name=MP2 L=1 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 1 {name=MPIM2 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 950 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 900 0 1 {name=l20 sig_type=std_logic lab=itn}
C {sky130_fd_pr/pfet_01v8.sym} 700 1520 0 1 {name=MIM2S L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 1640 0 1 {name=MIM2 L=16 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1470 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1580 0 1 {name=l22 sig_type=std_logic lab=itp}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2040 0 1 {name=MA2 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 2160 0 0 {name=MB2 L=4 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2040 0 0 {name=MO2 L=4 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1920 0 0 {name=MK2 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 1920 0 0 {name=l23 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1080 420 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 540 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 540 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 660 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1480 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1640 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2040 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 2160 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2040 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1920 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1520 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 1200 0 0 {name=MTN1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 1 {name=MTN2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1250 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1250 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 1200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 1200 0 0 {name=MCD L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 1 {name=MCS L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 1080 0 0 {name=MCF L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1250 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1250 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1030 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1080 0 0 {name=l44 sig_type=std_logic lab=itp}
C {lab_pin.sym} 500 1200 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1200 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1080 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 1360 0 0 {name=MTP1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1360 0 1 {name=MTP2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1310 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1310 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1360 0 1 {name=l50 sig_type=std_logic lab=itp}
C {lab_pin.sym} -80 1360 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1360 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -20 80 0 0 {name=MPLB L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 180 0 0 {name=MPLC L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 280 0 0 {name=MPLA L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 390 0 0 {name=MPLS L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 440 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 390 0 0 {name=l54 sig_type=std_logic lab=itn}
C {sky130_fd_pr/pfet_01v8.sym} 0 430 1 0 {name=MPC L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 550 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 80 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 180 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 280 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 390 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 3 0 {name=MC L=4 W=9.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 2320 0 0 {name=MLA L=4 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 2420 0 0 {name=MLC L=4 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 2520 0 0 {name=MLB L=4 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 2230 0 0 {name=MLS L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 2180 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 2230 0 0 {name=l62 sig_type=std_logic lab=itp}
C {lab_pin.sym} 100 2320 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 2420 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 2520 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 2230 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -980 720 0 0 {name=l67 sig_type=std_logic lab=gb1}
C {lab_wire.sym} -880 450 0 0 {name=l68 sig_type=std_logic lab=cb1}
C {lab_wire.sym} -880 2130 0 0 {name=l69 sig_type=std_logic lab=ca1}
C {lab_wire.sym} -1420 600 0 0 {name=l70 sig_type=std_logic lab=dp1}
C {lab_wire.sym} -1420 1980 0 0 {name=l71 sig_type=std_logic lab=dn1}
C {lab_wire.sym} -680 1580 0 0 {name=l72 sig_type=std_logic lab=im1}
C {lab_wire.sym} 980 720 0 1 {name=l73 sig_type=std_logic lab=gb2}
C {lab_wire.sym} 880 450 0 1 {name=l74 sig_type=std_logic lab=cb2}
C {lab_wire.sym} 880 2130 0 1 {name=l75 sig_type=std_logic lab=ca2}
C {lab_wire.sym} 1420 600 0 1 {name=l76 sig_type=std_logic lab=dp2}
C {lab_wire.sym} 1420 1980 0 1 {name=l77 sig_type=std_logic lab=dn2}
C {lab_wire.sym} 680 1580 0 1 {name=l78 sig_type=std_logic lab=im2}
C {lab_wire.sym} -400 970 0 0 {name=l79 sig_type=std_logic lab=tn}
C {lab_wire.sym} -400 1420 0 0 {name=l80 sig_type=std_logic lab=tp}
C {lab_wire.sym} 560 1130 0 0 {name=l81 sig_type=std_logic lab=tcm}
C {lab_wire.sym} 0 380 0 0 {name=l82 sig_type=std_logic lab=vbcp}
C {lab_wire.sym} 0 2200 0 0 {name=l83 sig_type=std_logic lab=vbcn}
C {lab_wire.sym} 0 130 0 1 {name=l84 sig_type=std_logic lab=lb2}
C {lab_wire.sym} 0 230 0 1 {name=l85 sig_type=std_logic lab=lb1}
C {lab_wire.sym} 0 2370 0 1 {name=l86 sig_type=std_logic lab=la1}
C {lab_wire.sym} 0 2470 0 1 {name=l87 sig_type=std_logic lab=la2}
N -1480 0 -1420 0 {lab=vdd}
N -1420 0 -980 0 {lab=vdd}
N -980 0 0 0 {lab=vdd}
N 0 0 980 0 {lab=vdd}
N 980 0 1420 0 {lab=vdd}
N -1480 2600 -1420 2600 {lab=vss}
N -1420 2600 -980 2600 {lab=vss}
N -980 2600 0 2600 {lab=vss}
N 0 2600 980 2600 {lab=vss}
N 980 2600 1420 2600 {lab=vss}
N -980 390 -980 0 {lab=vdd}
N -980 450 -980 510 {lab=cb1}
N -1420 510 -1420 0 {lab=vdd}
N -1420 570 -1420 600 {lab=dp1}
N -1420 600 -1420 630 {lab=dp1}
N -1380 540 -1040 540 {lab=gb1}
N -1040 540 -1020 540 {lab=gb1}
N -1040 540 -1040 600 {lab=gb1}
N -1040 600 -980 600 {lab=gb1}
N -1380 660 -1340 660 {lab=vcp}
N -980 570 -980 600 {lab=gb1}
N -980 600 -980 720 {lab=gb1}
N -980 720 -980 800 {lab=gb1}
N -980 800 -980 840 {lab=gb1}
N -980 840 -980 870 {lab=gb1}
N -1020 900 -1060 900 {lab=inp}
N -1060 900 -1060 1170 {lab=inp}
N -1060 1170 -1060 1480 {lab=inp}
N -1060 1480 -1020 1480 {lab=inp}
N -680 870 -680 840 {lab=gb1}
N -680 840 -980 840 {lab=gb1}
N -680 930 -680 950 {lab=vss}
N -720 900 -740 900 {lab=itn}
N -980 930 -980 970 {lab=tn}
N -980 1450 -980 1420 {lab=tp}
N -680 1490 -680 1470 {lab=vdd}
N -680 1550 -680 1580 {lab=im1}
N -680 1580 -680 1610 {lab=im1}
N -720 1520 -740 1520 {lab=itp}
N -740 1520 -740 1580 {lab=itp}
N -740 1580 -740 1640 {lab=itp}
N -740 1640 -720 1640 {lab=itp}
N -680 1670 -680 1700 {lab=trimp}
N -680 1700 -980 1700 {lab=trimp}
N -980 1510 -980 1580 {lab=trimp}
N -980 1580 -980 1700 {lab=trimp}
N -980 1700 -980 1740 {lab=trimp}
N -980 1740 -980 1980 {lab=trimp}
N -980 1980 -980 2010 {lab=trimp}
N -980 2070 -980 2130 {lab=ca1}
N -980 2190 -980 2600 {lab=vss}
N -1420 2070 -1420 2600 {lab=vss}
N -1420 1950 -1420 1980 {lab=dn1}
N -1420 1980 -1420 2010 {lab=dn1}
N -1380 2040 -1040 2040 {lab=trimp}
N -1040 2040 -1020 2040 {lab=trimp}
N -1040 2040 -1040 1980 {lab=trimp}
N -1040 1980 -980 1980 {lab=trimp}
N -1380 1920 -1340 1920 {lab=vcn}
N -1420 690 -1420 1230 {lab=outp}
N -1420 1230 -1420 1890 {lab=outp}
N -940 420 980 800 {lab=gb2}
N -940 2160 980 1740 {lab=trimn}
N -980 970 -400 970 {lab=tn}
N -400 970 -180 970 {lab=tn}
N -980 420 -1080 420 {lab=vdd}
N -980 540 -880 540 {lab=vdd}
N -1420 540 -1520 540 {lab=vdd}
N -1420 660 -1520 660 {lab=vdd}
N -980 900 -880 900 {lab=vss}
N -980 1480 -880 1480 {lab=vdd}
N -680 900 -580 900 {lab=vss}
N -680 1640 -580 1640 {lab=vdd}
N -980 2040 -880 2040 {lab=vss}
N -980 2160 -1080 2160 {lab=vss}
N -1420 2040 -1520 2040 {lab=vss}
N -1420 1920 -1520 1920 {lab=vss}
N -680 1520 -580 1520 {lab=vdd}
N 980 390 980 0 {lab=vdd}
N 980 450 980 510 {lab=cb2}
N 1420 510 1420 0 {lab=vdd}
N 1420 570 1420 600 {lab=dp2}
N 1420 600 1420 630 {lab=dp2}
N 1380 540 1040 540 {lab=gb2}
N 1040 540 1020 540 {lab=gb2}
N 1040 540 1040 600 {lab=gb2}
N 1040 600 980 600 {lab=gb2}
N 1380 660 1340 660 {lab=vcp}
N 980 570 980 600 {lab=gb2}
N 980 600 980 720 {lab=gb2}
N 980 720 980 800 {lab=gb2}
N 980 800 980 840 {lab=gb2}
N 980 840 980 870 {lab=gb2}
N 1020 900 1060 900 {lab=inn}
N 1060 900 1060 1170 {lab=inn}
N 1060 1170 1060 1480 {lab=inn}
N 1060 1480 1020 1480 {lab=inn}
N 680 870 680 840 {lab=gb2}
N 680 840 980 840 {lab=gb2}
N 680 930 680 950 {lab=vss}
N 720 900 740 900 {lab=itn}
N 980 930 980 970 {lab=tn}
N 980 1450 980 1420 {lab=tp}
N 680 1490 680 1470 {lab=vdd}
N 680 1550 680 1580 {lab=im2}
N 680 1580 680 1610 {lab=im2}
N 720 1520 740 1520 {lab=itp}
N 740 1520 740 1580 {lab=itp}
N 740 1580 740 1640 {lab=itp}
N 740 1640 720 1640 {lab=itp}
N 680 1670 680 1700 {lab=trimn}
N 680 1700 980 1700 {lab=trimn}
N 980 1510 980 1580 {lab=trimn}
N 980 1580 980 1700 {lab=trimn}
N 980 1700 980 1740 {lab=trimn}
N 980 1740 980 1980 {lab=trimn}
N 980 1980 980 2010 {lab=trimn}
N 980 2070 980 2130 {lab=ca2}
N 980 2190 980 2600 {lab=vss}
N 1420 2070 1420 2600 {lab=vss}
N 1420 1950 1420 1980 {lab=dn2}
N 1420 1980 1420 2010 {lab=dn2}
N 1380 2040 1040 2040 {lab=trimn}
N 1040 2040 1020 2040 {lab=trimn}
N 1040 2040 1040 1980 {lab=trimn}
N 1040 1980 980 1980 {lab=trimn}
N 1380 1920 1340 1920 {lab=vcn}
N 1420 690 1420 1230 {lab=outn}
N 1420 1230 1420 1890 {lab=outn}
N 940 420 -980 800 {lab=gb1}
N 940 2160 -980 1740 {lab=trimp}
N 980 970 180 970 {lab=tn}
N 980 420 1080 420 {lab=vdd}
N 980 540 880 540 {lab=vdd}
N 1420 540 1520 540 {lab=vdd}
N 1420 660 1520 660 {lab=vdd}
N 980 900 880 900 {lab=vss}
N 980 1480 880 1480 {lab=vdd}
N 680 900 580 900 {lab=vss}
N 680 1640 580 1640 {lab=vdd}
N 980 2040 880 2040 {lab=vss}
N 980 2160 1080 2160 {lab=vss}
N 1420 2040 1520 2040 {lab=vss}
N 1420 1920 1520 1920 {lab=vss}
N 680 1520 580 1520 {lab=vdd}
N -180 970 180 970 {lab=tn}
N -980 1420 -400 1420 {lab=tp}
N -400 1420 -180 1420 {lab=tp}
N -180 1420 180 1420 {lab=tp}
N 180 1420 980 1420 {lab=tp}
N -180 970 -180 1170 {lab=tn}
N 180 970 180 1170 {lab=tn}
N -180 1230 -180 1250 {lab=vss}
N 180 1230 180 1250 {lab=vss}
N -220 1200 -300 1200 {lab=itn}
N -180 1200 -80 1200 {lab=vss}
N 180 1200 80 1200 {lab=vss}
N 220 1200 360 1200 {lab=tcm}
N 360 1200 360 1130 {lab=tcm}
N 360 1130 400 1130 {lab=tcm}
N 400 1130 400 1170 {lab=tcm}
N 400 1130 560 1130 {lab=tcm}
N 560 1130 700 1130 {lab=tcm}
N 700 1110 700 1130 {lab=tcm}
N 700 1130 700 1170 {lab=tcm}
N 400 1230 400 1250 {lab=vss}
N 700 1230 700 1250 {lab=vss}
N 700 1050 700 1030 {lab=vdd}
N 660 1080 640 1080 {lab=itp}
N 740 1200 820 1200 {lab=vcmfb}
N 400 1200 500 1200 {lab=vss}
N 700 1200 600 1200 {lab=vss}
N 700 1080 800 1080 {lab=vdd}
N -180 1390 -180 1420 {lab=tp}
N 180 1390 180 1420 {lab=tp}
N -180 1330 -180 1310 {lab=vdd}
N 180 1330 180 1310 {lab=vdd}
N -220 1360 -300 1360 {lab=itp}
N 220 1360 240 1360 {lab=itp}
N -180 1360 -80 1360 {lab=vdd}
N 180 1360 80 1360 {lab=vdd}
N 0 50 0 0 {lab=vdd}
N 0 110 0 130 {lab=lb2}
N 0 130 0 150 {lab=lb2}
N 0 210 0 230 {lab=lb1}
N 0 230 0 250 {lab=lb1}
N -40 80 -40 180 {lab=vbcp}
N -40 180 -40 280 {lab=vbcp}
N -40 280 -40 320 {lab=vbcp}
N -40 320 0 320 {lab=vbcp}
N 0 310 0 320 {lab=vbcp}
N 0 320 0 350 {lab=vbcp}
N 0 350 200 350 {lab=vbcp}
N 200 350 200 360 {lab=vbcp}
N 200 420 200 440 {lab=vss}
N 160 390 140 390 {lab=itn}
N 0 350 0 380 {lab=vbcp}
N 0 380 0 410 {lab=vbcp}
N -30 450 -880 450 {lab=cb1}
N -880 450 -980 450 {lab=cb1}
N 30 450 880 450 {lab=cb2}
N 880 450 980 450 {lab=cb2}
N 0 450 0 550 {lab=vdd}
N 0 80 100 80 {lab=vdd}
N 0 180 100 180 {lab=vdd}
N 0 280 100 280 {lab=vdd}
N 200 390 300 390 {lab=vss}
N -30 2130 -880 2130 {lab=ca1}
N -880 2130 -980 2130 {lab=ca1}
N 30 2130 880 2130 {lab=ca2}
N 880 2130 980 2130 {lab=ca2}
N 0 2130 0 2050 {lab=vss}
N 0 2170 0 2200 {lab=vbcn}
N 0 2200 0 2230 {lab=vbcn}
N 0 2230 0 2260 {lab=vbcn}
N 0 2260 0 2290 {lab=vbcn}
N 0 2350 0 2370 {lab=la1}
N 0 2370 0 2390 {lab=la1}
N 0 2450 0 2470 {lab=la2}
N 0 2470 0 2490 {lab=la2}
N 0 2550 0 2600 {lab=vss}
N 0 2230 -40 2230 {lab=vbcn}
N -40 2230 -40 2320 {lab=vbcn}
N -40 2320 -40 2420 {lab=vbcn}
N -40 2420 -40 2520 {lab=vbcn}
N 200 2260 0 2260 {lab=vbcn}
N 200 2200 200 2180 {lab=vdd}
N 160 2230 140 2230 {lab=itp}
N 0 2320 100 2320 {lab=vss}
N 0 2420 100 2420 {lab=vss}
N 0 2520 100 2520 {lab=vss}
N 200 2230 300 2230 {lab=vdd}
N -1060 1170 -1140 1170 {lab=inp}
N 1060 1170 1140 1170 {lab=inn}
N -1420 1230 -1500 1230 {lab=outp}
N 1420 1230 1500 1230 {lab=outn}
N -980 1580 -1120 1580 {lab=trimp}
N 980 1580 1120 1580 {lab=trimn}
