# cmfb: the switched-capacitor common-mode feedback cell, drawn in Magic from the kit's own device
# generators (run by `make layout-cmfb` in build/layout/, which writes cmfb.mag, the generated
# device cells beside it, and cmfb.gds). Matches xschem/cmfb.sch.
#
# Floor plan (um, the cell's own origin; the axis x = 0 is the vcmfb wire):
#   y 0 .. 7.3    CCP (left, mirrored) and CCN (right): 6.9 x 6.9 MIM sense caps, top plates
#                 (metal4) facing the axis and joined across it by vcmfb; each bottom plate's
#                 metal4 contact strip on the outer side carries outp / outn, so the two outputs
#                 are routed alike and see the same wiring against vcmfb.
#   y -1.6        vcmfb steps down the axis from metal4 to metal1 in one stacked via.
#   y -4          MSN (left, p-tap ring to vss) and MSP (right, n-well and n-tap ring to vdd),
#                 turned 90 degrees so that the drain faces the caps (vcmfb, metal1 T) and the
#                 source faces down (vbn, metal2 bus); gates leave outwards on metal1.
# Ports: outp outn (left/right, metal4), vcmfb (metal4 on the axis), vbn (metal2, bottom), ph1
# vss (left, metal1), ph1b vdd (right, metal1), vcm (metal3, bottom edge: no device of the cell
# uses it, see the schematic; it is a feed-through from the outp side to the outn side).

load cmfb
box values 0 0 0 0
# the generators are called under internal units: under microns they draw broken devices
units internal
set cap  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.9 l 6.9]
# guard 1 draws the tap ring; viagr 100 puts metal1 on the side that lands at the bottom
set nsw  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 viagr 100]
set psw  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 1 viagr 100]
units microns

# a box of one layer, in um
proc rect {layer x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
# a port: a small piece of metal drawn in this cell under its label (labels over subcell metal
# alone are lost), numbered in the schematic's port order
proc pin {name layer x1 y1 x2 y2 idx} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make $idx
}

# ---- sense capacitors: mirror images about the axis. Their metal3 plates sit 1.4 apart, which
# keeps each MIM 1.34 um from the other's metal3 (capm.11).
box values 0 0 0 0
getcell $cap h child 0 0 parent -5.08um 3.65um
identify CCP
getcell $cap child 0 0 parent 5.08um 3.65um
identify CCN
# vcmfb: a metal4 bar joining the two top plates, and down the axis clear of the bottom plates
rect metal4 -1.3 3.15 1.3 4.15
rect metal4 -0.5 -1.9 0.5 4.15

# ---- vcmfb from metal4 to metal1: one stacked via3/via2/via1, its metal3 1.6 um from either MIM
rect metal3 -0.3 -1.9 0.3 -1.3
rect via3 -0.2 -1.8 0.2 -1.4
rect via2 -0.2 -1.8 0.2 -1.4
rect metal2 -0.3 -1.9 0.3 -1.3
rect via1 -0.2 -1.8 0.2 -1.4
rect metal1 -0.3 -2.6 0.3 -1.3

# ---- reset switches either side of the axis, 4.8 um apart; each drain's metal1 climbs over its
# ring to the vcmfb bar
box values 0 0 0 0
getcell $nsw 90 child 0 0 parent -2.4um -4um
identify MSN
getcell $psw 90 child 0 0 parent 2.4um -4um
identify MSP
rect metal1 -2.55 -2.6 2.55 -2.3
foreach x {-2.4 2.4} {
    rect metal1 [expr {$x-0.15}] -3.8 [expr {$x+0.15}] -2.3
    # source: via1 on its own contact, then metal2 down across the ring's metal1 to the vbn bus
    rect metal1 [expr {$x-0.21}] -4.45 [expr {$x+0.21}] -4.105
    rect via1 [expr {$x-0.13}] -4.42 [expr {$x+0.13}] -4.16
    rect metal2 [expr {$x-0.2}] -5.6 [expr {$x+0.2}] -4.1
}
rect metal2 -2.6 -5.6 2.6 -5.3
rect metal2 -0.2 -6.4 0.2 -5.3
# gates out on metal1 through the left/right gate contact; rails from the rings' bottom metal1
rect metal1 -9.46 -4.145 -2.77 -3.855
rect metal1 2.77 -4.145 9.46 -3.855
rect metal1 -9.46 -4.905 -3.0 -4.675
rect metal1 3.0 -4.905 9.46 -4.675
# the unused inner gate contacts are too small alone (met1.6): widen them
rect metal1 -2.03 -4.2 -1.75 -3.8
rect metal1 1.75 -4.2 2.03 -3.8

# ---- ports, in the schematic's order: outp outn vcmfb vcm vbn ph1 ph1b vdd vss
pin outp  metal4 -9.44 3.4 -8.96 3.9 1
pin outn  metal4 8.96 3.4 9.44 3.9 2
pin vcmfb metal4 -0.5 3.15 0.5 4.15 3
# vcm: no device here uses it (the stage's output switches reset the outputs to it). It was a
# lone labelled piece of metal; it is now a metal3 feed-through along the bottom edge from the outp
# side to the outn side, which the top can use to bring vcm to both outputs' reset switches. On
# metal3 it crosses only vbn's metal2 stem, both DC nets, and keeps about 6 um from the MIM plates.
rect metal3 -9.46 -6.4 9.46 -5.9
pin vcm   metal3 -9.46 -6.4 -8.86 -5.9 4
pin vbn   metal2 -0.2 -6.4 0.2 -6.0 5
pin ph1   metal1 -9.46 -4.145 -9.0 -3.855 6
pin ph1b  metal1 9.0 -4.145 9.46 -3.855 7
pin vdd   metal1 9.0 -4.905 9.46 -4.675 8
pin vss   metal1 -9.46 -4.905 -9.0 -4.675 9

select top cell
drc check
drc catchup
puts "cmfb: DRC [drc list count total] errors; bbox [box values]"
# only the cell and its generated devices (Magic's own empty start-up cell stays out)
writeall force cmfb $cap $nsw $psw
gds write cmfb.gds
quit -noprompt
