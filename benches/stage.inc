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
* as the next stage does. A minimum switch keeps the pedestal it leaves on the sample small; 1 pF
* tracks through it within the 10 us phase near vcm, but not always at ss after an overload: with
* an output near 0.70 V both devices are near cut-off (about 2 MOhm, tau 1.9 us), and a sample held
* at a rail can take a second period to come back (doc/failures.md 48; the next stage's design).
XSNp outp ph2d hp 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPp outp ph2db hp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNn outn ph2d hn 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPn outn ph2db hn vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLp hp vcm sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1
XCLn hn vcm sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1
