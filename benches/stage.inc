* stage.inc: the whole stage as every whole-circuit bench drives and loads it (included by decks).
* The deck supplies vdd (source Vdd), the source nodes ipsrc and insrc (inputs), clksrc (clock),
* b5s..b0s and cals (the code and cal, as logic levels), and the parameters vdd and vcm.
* vcm reference through 1 kOhm, inputs through 10 kOhm, bias current 1 uA, clock through 100 Ohm.
Vcm vcmsrc 0 {vcm}
Rcm vcmsrc vcm 1k
Rip ipsrc inp 10k
Rin insrc inn 10k
Ib vdd ibias 1u
Rclk clksrc clk 100
* the code and cal reach the stage through two inverters each (real edges and drive)
Xi5a b5s b5x vdd 0 inv
Xi5b b5x b5 vdd 0 inv
Xi4a b4s b4x vdd 0 inv
Xi4b b4x b4 vdd 0 inv
Xi3a b3s b3x vdd 0 inv
Xi3b b3x b3 vdd 0 inv
Xi2a b2s b2x vdd 0 inv
Xi2b b2x b2 vdd 0 inv
Xi1a b1s b1x vdd 0 inv
Xi1b b1x b1 vdd 0 inv
Xi0a b0s b0x vdd 0 inv
Xi0b b0x b0 vdd 0 inv
Xica cals calx vdd 0 inv
Xicb calx cal vdd 0 inv
Xdut vdd 0 inp inn outp outn vcm ibias clk cal b5 b4 b3 b2 b1 b0 cmp lclk ph2d ph2db risvma
* The comparator's SR latch powers up in either state. A DC solution can sit at its balanced point
* (q and qb both mid-rail, about 9 uA through the NOR gates until the first strobe: idd read
* 21.2 uA at ff, 1.62 V, 70 C in the crossings, doc/failures.md 32), which noise leaves within
* nanoseconds on silicon. The benches start it with q low, as the comparator bench does.
.ic v(cmp)=0 v(xdut.cmpb)={vdd}
* the next stage's samplers (review R14): a kit transmission gate and a 1 pF kit MIM on each output,
* tracking in phase 2d and holding from phase 2d's fall; benches read the held samples hp and hn,
* as the next stage does. The switch is the next stage's, sized as its designer would for its own
* accuracy: a sample must track a full-scale change within one 10 us phase at every corner. At
* ss (1.62 V, 0 C) an output near 0.70 V leaves both devices near cut-off (the nfet's body effect,
* the pfet's source near its threshold): a minimum switch (W = 0.42) read about 2 MOhm there, a
* 1.9 us time constant, and a sample held at a rail after an overload came back one period late
* (doc/failures.md 48). At W = 1 (both devices, L = 0.15) the same point is about 0.8 MOhm, a time
* constant near 0.8 us, twelve of them in the phase; the pedestal it leaves (its channel charge and
* overlap, a few fC on 1 pF) is common to both sides to first order, and the benches read hp - hn;
* its signal-dependent part reads as a small gain error of the next stage's sample and in the
* kickback row (at ss, extracted core: gain 20.034, 20.040, 20.050 and kickback 0.10, 0.27, 0.58 mV
* at W = 0.42, 1 and 2; doc/failures.md 64).
* clkgen's block bench loads ph2d and ph2db with the same four gates.
XSNp outp ph2d hp 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPp outp ph2db hp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNn outn ph2d hn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPn outn ph2db hn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLp hp vcm sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1
XCLn hn vcm sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1
