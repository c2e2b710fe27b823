# vma: the Type-I variable-mirror amplifier, drawn in Magic from the kit's own device generators
# (run by `make layout-vma` in build/layout/, which writes vma.mag, the generated device cells
# beside it, and vma.gds). Matches xschem/vma.sch: same devices, total W, L and nf.
#
# Floor plan (um, the cell's own origin; x = 0 is the axis of symmetry, side 1 west, side 2 east):
#   Eight rows of devices, each a line of generator units (a unit is one device's group of
#   fingers; a device is split into equal units that the rows interleave):
#     pca     PMOS current amplifier A, B, C and output devices, interdigitated, dummies at the ends
#     pbias   PMOS sources (tails, smoother, CMFB and composite-load feeds), PMOS composite load
#     pin_b   PMOS input pair, second row of its common centroid; PMOS cascodes at the ends
#     pin_a   PMOS input pair, first row (A B B A / B A A B over the two rows)
#     -------- n-well edge
#     nin_b   NMOS input pair, second row; NMOS cascodes at the ends
#     nin_a   NMOS input pair, first row
#     nbias   NMOS sinks (tail, smoother, CMFB mirror, composite-load feed), NMOS composite load
#     nca     NMOS current amplifier A, B, C and output devices, interdigitated, dummies at the ends
#   Each composite load and each smoother source sits in the row beside the mirror it copies.
#   The NMOS rows lie in a grid of p-tap strips (a ring round each row, vss), the PMOS rows in one
#   n-well in a grid of n-tap strips (vdd).
# Wiring, one layer a direction:
#   metal1 vertical: each unit's source/drain strips (extended down as needed) and one stub up
#     from its gate bar (a metal1 bar joining its fingers' top gate contacts);
#   metal2 horizontal: one track a net in each row, the gate nets above the row and the
#     source/drain nets over and below it; via1 where a strip or stub meets its net's track;
#   metal3 vertical: one line a net in the side channels, joining that net's tracks in every row
#     (via2); side-1 nets in the west channel, their side-2 twins at the mirrored place in the east
#     channel, so outp and outn (and every pair of side nets) are routed alike. Common nets have a
#     line in both channels at the same place, but for a riser (tcm): one line on the axis, over
#     the rows, joining short tracks. Every port is labelled on its metal3 line.
# A dummy is a unit whose gate, source and drain are all on the rail (shorted, dropped by LVS).

if {[file exists vma.mag]} { error "vma.mag exists: delete it, or load reads it" }
load vma
box values 0 0 0 0

# ---- the devices: name, kit type, w per finger, l, nf (fingers in all), unit (fingers a unit),
# gate, drain, source. Units draw their fingers' strips s d s d ...: a two-finger unit keeps the
# drain in the middle, shared by both fingers. Totals W = w * nf as in xschem/vma.sch.
set types {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
           p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}
set devices {
    MN1   nl 5   1  16 4  inp   gb1   tn
    MN2   nl 5   1  16 4  inn   gb2   tn
    MK1   nl 5   1  4  2  vcn   outp  dn1
    MK2   nl 5   1  4  2  vcn   outn  dn2
    MTN1  n  2   4  1  1  itn   tn    vss
    MTN2  n  2   4  1  1  tcm   tn    vss
    MCS   n  1.5 4  1  1  vcmfb tcm   vss
    MCD   n  0.5 4  1  1  tcm   tcm   vss
    MA1   n  20  4  4  2  trimp trimp ca1
    MA2   n  20  4  4  2  trimn trimn ca2
    MB1   n  20  4  4  2  trimn ca1   vss
    MB2   n  20  4  4  2  trimp ca2   vss
    MC    n  4.8 4  2  2  vbcn  ca1   ca2
    MLA   n  20  4  2  2  vbcn  vbcn  la1
    MLC   n  4.8 4  1  1  vbcn  la1   la2
    MLB   n  20  4  2  2  vbcn  la2   vss
    MPLS  n  2   4  1  1  itn   vbcp  vss
    MPIM1 n  0.5 8  1  1  itn   gb1   vss
    MPIM2 n  0.5 8  1  1  itn   gb2   vss
    MO1   n  20  4  2  2  trimp dn1   vss
    MO2   n  20  4  2  2  trimn dn2   vss
    MP1   pl 5   1  16 4  inp   trimp tp
    MP2   pl 5   1  16 4  inn   trimn tp
    MPK1  pl 5   1  8  4  vcp   outp  dp1
    MPK2  pl 5   1  8  4  vcp   outn  dp2
    MTP1  p  4   4  1  1  itp   tp    vdd
    MTP2  p  4   4  1  1  itp   tp    vdd
    MCF   p  4   8  1  1  itp   tcm   vdd
    MLS   p  4   4  1  1  itp   vbcn  vdd
    MIM1  p  4   16 1  1  itp   trimp im1
    MIM1S p  4   16 1  1  itp   im1   vdd
    MIM2  p  4   16 1  1  itp   trimn im2
    MIM2S p  4   16 1  1  itp   im2   vdd
    MPA1  p  2   2  20 10 gb1   gb1   cb1
    MPA2  p  2   2  20 10 gb2   gb2   cb2
    MPB1  p  2   2  20 10 gb2   cb1   vdd
    MPB2  p  2   2  20 10 gb1   cb2   vdd
    MPC   p  2   2  4  4  vbcp  cb1   cb2
    MPLA  p  2   2  10 10 vbcp  vbcp  lb1
    MPLC  p  2   2  2  2  vbcp  lb1   lb2
    MPLB  p  2   2  10 10 vbcp  lb2   vdd
    MPO1  p  2   2  10 10 gb1   dp1   vdd
    MPO2  p  2   2  10 10 gb2   dp2   vdd
}

# ---- the rows, south to north: name, dummy (type w l), units west to east ("D" a dummy).
# In the bias rows a dummy pads the shorter half's width; it does not make side 1's and side 2's
# devices mirror each other exactly: the PMOS smoother sources MIM1/2 sit about 5 um apart from
# mirrored places (review R30, not yet mended).
# A and B pairs in the current amplifiers: each device's two units at mirrored places, so every
# device's centroid is the row's centre; the input pairs A B B A over B A A B. Sizes follow
# xschem/vma.sch: the PMOS current amplifier and its load at L = 2 (R26), the pairs 16 fingers.
set rows {
    nca   {n 20 4} {D MA1 MA2 MB1 MB2 MO1 MC MO2 MB2 MB1 MA2 MA1 D}
    nbias {n 2 4}  {MPIM1 D MTN1 MLA MCS MCD MTN2 MLC MLB MPLS MPIM2}
    nin_a {nl 5 1} {D MK1 MN1 MN2 MN2 MN1 MK2 D}
    nin_b {nl 5 1} {D MK1 MN2 MN1 MN1 MN2 MK2 D}
    pin_a {pl 5 1} {D MPK1 MP1 MP2 MP2 MP1 MPK2 D}
    pin_b {pl 5 1} {D MPK1 MP2 MP1 MP1 MP2 MPK2 D}
    pbias {p 4 4}  {D MIM1S MIM1 MTP1 MLS MPLA MCF MPLC MPLB MTP2 MIM2 MIM2S}
    pca   {p 2 2}  {D MPA1 MPA2 MPB1 MPB2 MPO1 MPC MPO2 MPB2 MPB1 MPA2 MPA1 D}
}

# ---- the channels: metal3 line places, from the cell outwards. Side-1 nets west, their twins east
# at the mirrored place; every common net (cascode and tail biases, tails, vcmfb) but the riser
# tcm (below: on the axis, it crosses inp's and inn's tracks alike, 1.00 and 1.01 fF in
# extraction) has a line at the same place on both sides, so that inp and inn (and every pair of
# twins) see the same neighbours and cross the same tracks (R27: with the common nets on one side each, inp saw
# vcn and inn saw vcp, 10.8 fF apart; the vma_symcap row of signoff/vma.toml reads the extracted
# netlist). The rails take the outermost place on both sides (vss in the NMOS half, vdd in the
# PMOS half, one above the other).
# The inputs are the summing nodes: no line that carries the output runs beside them (a few fF
# from outp to inp would act against the 300 fF Cf), so quiet bias lines stand between.
set west {inp vcn vcp itn itp trimp gb1 dn1 dp1 outp tn tp vcmfb vbcn vbcp rail}
set east {inn vcn vcp itn itp trimn gb2 dn2 dp2 outn tn tp vcmfb vbcn vbcp rail}
# risers: a net joined across rows by one metal3 line at this x over the rows, not in the
# channels. tcm (MCS, MCD and MTN2 in nbias, MCF in pbias) sets a pole of the common-mode loop at
# gm(MCD) / C(tcm), and gm(MCD) is only about 3 uS: its devices sit at the centre of their rows and
# its line on the axis, so that its tracks are a few um long and its wiring, 18 fF in extraction,
# stays small against its 56 fF of gates (doc/failures.md 73).
set riser {tcm 0.0}
# twins: each side-2 net and its side-1 net
set twin {outn outp inn inp trimn trimp gb2 gb1 ca2 ca1 cb2 cb1 dn2 dn1 dp2 dp1 im2 im1}
# ports in the schematic's order
set ports {inp inn outp outn vcmfb itn itp vcn vcp trimp trimn vdd vss}

# ---- drawing rules used below (um)
set gap    0.6   ;# between neighbouring units' diffusions (diff spacing 0.27, with room)
set tpitch 0.7   ;# metal2 track pitch (0.4 wide, 0.3 apart)
set cpitch 0.9   ;# metal3 channel pitch (0.4 wide, 0.5 apart)
set gtp    {n 0.275 nl 0.275 p 0.32 pl 0.32}  ;# generator: gate contact centre above the diffusion
set dyc    {n -0.155 nl -0.155 p -0.18 pl -0.18} ;# generator: diffusion centre below the origin

# ---- helpers
proc g5 {v} { expr {round($v * 200.0) / 200.0} }   ;# onto the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    box values [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
    paint $layer
}
proc via1 {x y} {   ;# via1 with metal1 and metal2 pads
    rect metal1 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {   ;# via2 on a metal2 track under a metal3 line (both 0.4 wide)
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# a tap strip (p-tap in the NMOS half, n-tap in the n-well), horizontal or vertical, with its
# contacts (licon, mcon) kept clear of its ends (0.6 um, 0.9 um on a vertical strip), so that where
# strips cross, their li and metal1 join but no two contact arrays meet
proc tapstrip {kind x1 y1 x2 y2 vertical} {
    if {$kind eq "n"} { set d psd; set c psc } else { set d nsd; set c nsc }
    if {$vertical} {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $d [expr {$xc-0.3}] $y1 [expr {$xc+0.3}] $y2
        rect li [expr {$xc-0.165}] $y1 [expr {$xc+0.165}] $y2
        rect metal1 [expr {$xc-0.165}] $y1 [expr {$xc+0.165}] $y2
        if {$y2 - $y1 > 2.6} {
            rect $c [expr {$xc-0.085}] [expr {$y1+0.9}] [expr {$xc+0.085}] [expr {$y2-0.9}]
            rect mcon [expr {$xc-0.085}] [expr {$y1+0.9}] [expr {$xc+0.085}] [expr {$y2-0.9}]
        }
    } else {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $d $x1 [expr {$yc-0.3}] $x2 [expr {$yc+0.3}]
        rect li $x1 [expr {$yc-0.165}] $x2 [expr {$yc+0.165}]
        rect metal1 $x1 [expr {$yc-0.165}] $x2 [expr {$yc+0.165}]
        rect $c [expr {$x1+0.6}] [expr {$yc-0.085}] [expr {$x2-0.6}] [expr {$yc+0.085}]
        rect mcon [expr {$x1+0.6}] [expr {$yc-0.085}] [expr {$x2-0.6}] [expr {$yc+0.085}]
    }
}

# ---- device table lookups; check that every device's units add up to its fingers
foreach {name t w l nf unf g d s} $devices {
    set dev($name) [list $t $w $l $nf $unf $g $d $s]
    set used($name) 0
}
foreach {rname dummy units} $rows {
    foreach u $units { if {$u ne "D"} { incr used($u) } }
}
foreach {name t w l nf unf g d s} $devices {
    if {$used($name) * $unf != $nf} { error "$name: $used($name) units of $unf fingers, not nf = $nf" }
}

# ---- generate each distinct unit once (under internal units: under microns the generator
# draws broken devices). guard 0: the rows' tap grid replaces each device's own ring; botc 0:
# gates are contacted on the north side only, which frees the south for the source/drain strips.
proc unitcell {t w l unf} {
    global types cellof
    set key "$t/$w/$l/$unf"
    if {![info exists cellof($key)]} {
        units internal
        set cellof($key) [magic::gencell_makecell sky130::[dict get $types $t] \
            w $w l $l nf $unf guard 0 botc 0]
        units microns
    }
    return $cellof($key)
}

# ---- pass 1: each row's units, x places and the nets of their strips and gates
set rowinfo {}
set halfw 0
foreach {rname dummy units} $rows {
    set list {}
    set total 0
    set i 0
    foreach u $units {
        if {$u eq "D"} {
            lassign $dummy t w l
            set rail [expr {[string index $t 0] eq "n" ? "vss" : "vdd"}]
            set spec [list $t $w $l 1 1 $rail $rail $rail]
            set iname D_${rname}_$i
        } else {
            set spec $dev($u)
            set iname ${u}_$i
        }
        lassign $spec t w l nf unf g d s
        set dx [expr {$l + 0.29}]
        set width [expr {$unf * $dx + 0.29}]
        lappend list [list $iname $t $w $l $unf $g $d $s $width]
        set total [expr {$total + $width + ($i > 0 ? $gap : 0)}]
        incr i
    }
    dict set rowinfo $rname units $list
    dict set rowinfo $rname width $total
    if {$total / 2.0 > $halfw} { set halfw [expr {$total / 2.0}] }
}
# the tap grid's west and east strips, then the channels beyond them
set xring [g5 [expr {$halfw + 0.9}]]
# track order in a row: source/drain tracks from the diffusion's north edge down, gate tracks
# from the gate bars up. The outputs take the lowest source/drain tracks, the inputs the gate
# tracks nearest their row, and the rails the highest gate tracks, which face the next row's
# outputs across the tap strip: inputs and outputs never face each other.
# Side nets that span a whole row are nested (ca1 cb1 gb1 trimp, then their twins in the reverse
# order), so that each has its twin's neighbours; the rails lie between them and the outputs.
set sdorder {dn1 dp1 im1 la1 lb1 lb2 la2 im2 dp2 dn2 tn tp tcm vbcn vbcp vcn vcp itn itp vcmfb
             ca1 cb1 gb1 trimp trimn gb2 cb2 ca2 vss vdd outp outn}
set gorder {inp inn trimp trimn gb1 gb2 vbcn vbcp tcm vcmfb itn itp vcn vcp vss vdd}
set swaprows {nin_b pin_b}   ;# rows whose inp and inn gate tracks swap places (R27)
set k 0
foreach n $west { set slotx(w,$n) [g5 [expr {-$xring - 1.8 - $k * $cpitch}]]; incr k }
set k 0
foreach n $east { set slotx(e,$n) [g5 [expr {$xring + 1.8 + $k * $cpitch}]]; incr k }
# the channel place(s) of a net
proc slots {net} {
    global slotx riser
    if {$net eq "vss" || $net eq "vdd"} { return [list $slotx(w,rail) $slotx(e,rail)] }
    if {[dict exists $riser $net]} { return [list [dict get $riser $net]] }
    set r {}
    foreach side {w e} { if {[info exists slotx($side,$net)]} { lappend r $slotx($side,$net) } }
    return $r
}

# ---- pass 2: place the rows south to north, each above its south tap strip
set ytap [list 0.0]
set y0 0.0
set pwell_top {}
foreach {rname dummy units} $rows {
    set list [dict get $rowinfo $rname units]
    set region [string index [lindex [lindex $list 0] 1] 0]
    # the n-well edge: leave 3 um between the last p-tap strip and the first n-tap strip
    if {$region eq "p" && $pwell_top eq ""} {
        set pwell_top $y0
        set y0 [expr {$y0 + 3.0}]
        lappend ytap $y0
    }
    # nets of this row: source/drain nets (tracks over and south of the row), gate nets (north)
    set sdnets {}; set gnets {}
    foreach u $list {
        lassign $u iname t w l unf g d s
        foreach n [list $d $s] { if {[lsearch $sdnets $n] < 0} { lappend sdnets $n } }
        if {[lsearch $gnets $g] < 0} { lappend gnets $g }
    }
    set sdnets [lsort -command {apply {{a b} {global sdorder; expr {[lsearch $sdorder $a] - [lsearch $sdorder $b]}}}} $sdnets]
    set gnets [lsort -command {apply {{a b} {global gorder; expr {[lsearch $gorder $a] - [lsearch $gorder $b]}}}} $gnets]
    # R27: the input pairs' second rows take inn's gate track nearest the row and inp's next,
    # the first rows the reverse, as the devices alternate (A B B A / B A A B): each input then
    # faces the row and the cascode line beside the pair's tracks in as many rows as its twin
    if {[lsearch $swaprows $rname] >= 0} {
        set ip [lsearch $gnets inp]; set in [lsearch $gnets inn]
        if {$ip >= 0 && $in >= 0} { set gnets [lreplace [lreplace $gnets $ip $ip inn] $in $in inp] }
    }
    set wmax 0
    foreach u $list { if {[lindex $u 2] > $wmax} { set wmax [lindex $u 2] } }
    set gt [dict get $gtp $t]
    # x places first: each unit's centre, its strips' and gate stub's x, by net
    set x [expr {-[dict get $rowinfo $rname width] / 2.0}]
    set placed {}
    foreach u $list {
        lassign $u iname t w l unf g d s width
        set xc [g5 [expr {$x + $width / 2.0}]]
        set dx [expr {$l + 0.29}]
        set strips {}
        for {set i 0} {$i <= $unf} {incr i} {
            set xs [g5 [expr {$xc - $unf * $dx / 2.0 + $i * $dx}]]
            set n [expr {$i % 2 ? $d : $s}]
            lappend strips $xs $n
            lappend pts($rname,sd,$n) $xs
        }
        lappend pts($rname,g,$g) $xc
        lappend placed [list $iname $t $w $l $unf $g $xc $dx $strips]
        set x [expr {$x + $width + $gap}]
    }
    # track heights, counted from the row: a net's track spans its channel place(s) and its vias;
    # a side-2 net shares its twin's height when the two spans don't overlap (outp and outn, dn1
    # and dn2 at the two ends of a row), so twins see the same neighbours
    foreach kind {sd g} nets [list $sdnets $gnets] {
        set nslot 0
        foreach n $nets {
            set xs [concat $pts($rname,$kind,$n) [slots $n]]
            set span($n) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
            set k -1
            if {[dict exists $twin $n] && [info exists slot($kind,[dict get $twin $n])]} {
                set tw [dict get $twin $n]
                lassign $span($n) a1 a2; lassign $span($tw) b1 b2
                if {$a2 + 0.5 < $b1 || $b2 + 0.5 < $a1} { set k $slot($kind,$tw) }
            }
            if {$k < 0} { set k $nslot; incr nslot }
            set slot($kind,$n) $k
        }
        set nslots($kind) $nslot
    }
    # the row's diffusion tops lie on one line ytop, clear of the south tap strip both by the
    # tallest unit (poly end 0.13 below its diffusion) and by the lowest track's pad
    set need1 [expr {$wmax + 0.13 + 0.3 + 0.45}]
    set need2 [expr {0.5 + ($nslots(sd) - 1) * $tpitch + 0.21 + 0.2 + 0.165}]
    set ytop [g5 [expr {$y0 + max($need1, $need2)}]]
    foreach n $sdnets { set ytrk($rname,sd,$n) [g5 [expr {$ytop - 0.5 - $slot(sd,$n) * $tpitch}]] }
    foreach n $gnets { set ytrk($rname,g,$n) [g5 [expr {$ytop + $gt + 0.565 + $slot(g,$n) * $tpitch}]] }
    array unset slot
    # the units, their strips and gate stubs
    foreach u $placed {
        lassign $u iname t w l unf g xc dx strips
        set oy [g5 [expr {$ytop - $w / 2.0 - [dict get $dyc $t]}]]
        box values 0 0 0 0
        getcell [unitcell $t $w $l $unf] child 0 0 parent ${xc}um ${oy}um
        identify $iname
        set ybot [expr {$ytop - $w}]
        # source/drain strips: down to their net's track, via1 there
        foreach {xs n} $strips {
            set yt $ytrk($rname,sd,$n)
            if {$yt - 0.21 < $ybot} { rect metal1 [expr {$xs-0.115}] [expr {$yt-0.21}] [expr {$xs+0.115}] $ybot }
            via1 $xs $yt
        }
        # gate: one metal1 bar over the fingers' gate contacts, a stub up to the gate net's track
        set yg [expr {$ytop + $gt}]
        rect metal1 [expr {$xc - $unf * $dx / 2.0 + 0.165}] [expr {$yg-0.115}] \
                    [expr {$xc + $unf * $dx / 2.0 - 0.165}] [expr {$yg+0.115}]
        set yt $ytrk($rname,g,$g)
        rect metal1 [expr {$xc-0.15}] $yg [expr {$xc+0.15}] $yt
        via1 $xc $yt
    }
    # metal2 tracks: from the net's channel place(s) to its farthest via
    foreach kind {sd g} nets [list $sdnets $gnets] {
        foreach n $nets {
            set xs [concat $pts($rname,$kind,$n) [slots $n]]
            set yt $ytrk($rname,$kind,$n)
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt-0.2}] \
                        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt+0.2}]
            foreach sx [slots $n] { via2 $sx $yt; lappend ylist($n) $yt }
            # the rails also tie the tap grid's west and east strips (via1 on the strip)
            if {$n eq "vss" || $n eq "vdd"} { via1 -$xring $yt; via1 $xring $yt }
        }
    }
    set y0 [g5 [expr {$ytop + $gt + 0.565 + ($nslots(g) - 1) * $tpitch + 0.7}]]
    lappend ytap $y0
    dict set rowinfo $rname region $region
}
set ytopall $y0

# ---- tap grids: p-tap strips south and north of every NMOS row, n-tap strips in the n-well
foreach yt $ytap {
    set kind [expr {($pwell_top ne "" && $yt > $pwell_top) ? "p" : "n"}]
    tapstrip $kind [expr {-$xring-0.3}] [expr {$yt-0.3}] [expr {$xring+0.3}] [expr {$yt+0.3}] 0
}
set nt [lsearch $ytap $pwell_top]
foreach {i0 i1 kind} [list 0 $nt n [expr {$nt+1}] [expr {[llength $ytap]-1}] p] {
    for {set i $i0} {$i < $i1} {incr i} {
        set ya [lindex $ytap $i]; set yb [lindex $ytap [expr {$i+1}]]
        foreach xs [list -$xring $xring] { tapstrip $kind $xs $ya $xs $yb 1 }
    }
}
# the n-well over the PMOS half, 0.5 um beyond its n-tap grid
set yw0 [lindex $ytap [expr {$nt+1}]]
rect nwell [expr {-$xring-0.8}] [expr {$yw0-0.8}] [expr {$xring+0.8}] [expr {$ytopall+0.8}]

# ---- metal3 channel lines, each over its net's tracks; ports labelled at their south ends
foreach n [array names ylist] {
    set ya [tcl::mathfunc::min {*}$ylist($n)]
    set yb [tcl::mathfunc::max {*}$ylist($n)]
    # at least 0.8 um long (met3.6, minimum area)
    if {$yb - $ya < 0.4} { set ya [expr {$ya - 0.2}]; set yb [expr {$yb + 0.2}] }
    foreach sx [slots $n] { rect metal3 [expr {$sx-0.2}] [expr {$ya-0.2}] [expr {$sx+0.2}] [expr {$yb+0.2}] }
}
set i 0
foreach n $ports {
    incr i
    if {![info exists ylist($n)]} { error "port $n has no channel line" }
    set sx [lindex [slots $n] 0]
    set ya [tcl::mathfunc::min {*}$ylist($n)]
    box values [g5 [expr {$sx-0.2}]]um [g5 [expr {$ya-0.2}]]um [g5 [expr {$sx+0.2}]]um [g5 [expr {$ya+0.2}]]um
    label $n center metal3
    port make $i
}
# every net with tracks in two places must have a channel line
foreach key [array names ytrk] {
    lassign [split $key ,] r kind n
    set cnt($n) [expr {[info exists cnt($n)] ? $cnt($n) + 1 : 1}]
}
foreach n [array names cnt] {
    if {$cnt($n) > 1 && [llength [slots $n]] == 0} { error "net $n spans rows but has no channel place" }
}

select top cell
puts "vma: bbox [box values] (um), rows south to north: [dict keys $rowinfo]"
drc check
drc catchup
puts "vma: DRC [drc list count total] errors"
set cells {}
foreach key [array names cellof] { lappend cells $cellof($key) }
# only the cell and its generated devices (Magic's own empty start-up cell stays out)
writeall force vma {*}$cells
gds write vma.gds
quit -noprompt
