# ==============================================================================
# stage1.tcl: stage 1 drawn in Magic from the kit's generators
# ==============================================================================
# run by `make layout` in build/layout; units um, grid 5 nm
# leaves ota, mdac, bootsw, comparator, stagelogic: one cell each, own LVS
# row: devices in matching order, pairs ABBA, P and N halves mirrored
# each MOS: own guard ring, gate contacts below
# metal2: drains and sources up, gates down; metal3: one track a net
# summing nodes between grounded shield tracks
# right of the row: joining columns, ports rising to the top edge
# MIM units: both plates out above the unit through via stacks

drc off
snap internal
set PDK_TECH sky130A

# ---- geometry constants (um): the rules they keep are named ----------------------------------
set GAP      1.40   ;# between devices' outer edges: nwell spacing 1.27 (nwell.2a)
set TRK      1.20   ;# channel pitch: met3 0.40 wide + 0.80 space (met3.1, met3.2 = 0.30);
                    ;# at 0.80 the longest tracks took up to 130 fF from their neighbours
set TRKW     0.20   ;# half width of a metal3 track
set CHGAP    1.20   ;# from the row to the first track of a channel
set COLP     0.80   ;# pitch of the metal2 columns right of the row

# ---- painting procedures ---------------------------------------------------------------------
proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc pbox {layer x1 y1 x2 y2} {
    set a [r5 [expr {min($x1,$x2)}]]; set b [r5 [expr {min($y1,$y2)}]]
    set c [r5 [expr {max($x1,$x2)}]]; set d [r5 [expr {max($y1,$y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
    paint $layer
}
# via1 (0.26 square, metal1 and metal2 0.03 beyond it in y: via.5a, met2.5)
proc via1 {x y} {
    pbox metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    pbox metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    pbox via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via1 on a gate pad: metal1 0.03 beyond in x, so that the pad keeps 0.14 from the columns
proc via1g {x y} {
    pbox metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    pbox metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    pbox via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 (0.28 square, metal2 0.045 beyond in y: via2.4a)
proc via2 {x y} {
    pbox metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    pbox metal3 [expr {$x-0.20}] [expr {$y-0.20}] [expr {$x+0.20}] [expr {$y+0.20}]
    pbox via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# via3 (0.32 square) with metal3 0.50 square around it (met3.6 area) and metal4 over it
proc via3 {x y} {
    pbox metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    pbox metal4 [expr {$x-0.20}] [expr {$y-0.20}] [expr {$x+0.20}] [expr {$y+0.20}]
    pbox via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# ---- reading a generated device: its rectangles by layer, in um, about its own origin --------
proc readmag {cd} {
    set f [open $cd.mag r]; set layer ""; set out [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set out FBB [list [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]]
        }
    }
    close $f
    return $out
}
proc bbox_of {g} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {k rs} $g {
        if {$k eq "FBB"} continue
        foreach r $rs { lassign $r a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] }
    }
    return [list $x1 $y1 $x2 $y2]
}

# ---- the cell being drawn --------------------------------------------------------------------
# CUR: cell name; X: next free x; Y0: row bottom; TOP/BOT: row extents;
# UP(net), LO(net): x of the columns that reach each channel
proc begin_cell {name} {
    global CUR X Y0 ROWTOP ROWBOT UP LO EQUAL LEFTNETS
    set CUR $name; set X 0.0; set Y0 0.0; set ROWTOP 0.0; set ROWBOT 0.0; set EQUAL {}; set LEFTNETS {}
    array unset UP; array unset LO; array set UP {}; array set LO {}
    load $name
}

# one generated device at the row's cursor; returns its geometry (absolute um)
proc gen {inst gencmd params} {
    global CUR X Y0
    load $CUR
    box [r5 [expr {$X + 0.6}]]um ${Y0}um [r5 [expr {$X + 0.6}]]um ${Y0}um
    eval magic::gencell $gencmd $inst $params
    load $CUR
    select cell $inst
    set cd [instance list celldef]
    select clear
    load $cd; save $cd; load $CUR
    set g [readmag $cd]
    # gencell puts the generator's FIXED_BBOX lower left at the box
    lassign [lindex [dict get $g FBB] 0] fx fy
    set ox [expr {$X + 0.6 - $fx}]; set oy [expr {$Y0 - $fy}]
    set abs [dict create]
    dict for {k rs} $g {
        foreach r $rs { lassign $r a b c d
            dict lappend abs $k [list [expr {$a+$ox}] [expr {$b+$oy}] [expr {$c+$ox}] [expr {$d+$oy}]] }
    }
    return $abs
}

proc advance {g} {
    global X GAP ROWTOP ROWBOT
    lassign [bbox_of $g] x1 y1 x2 y2
    set X [expr {$x2 + $GAP}]
    set ROWTOP [expr {max($ROWTOP,$y2)}]; set ROWBOT [expr {min($ROWBOT,$y1)}]
}

# a MOS: model, finger width and L, fingers, nets D G S B. Short gates (L < 0.35) alternate
# their contacts between top and bottom when fingered, so they are drawn one finger a device.
# MIRROR = 1 (the MDAC's N half): columns S D S D ... from the right
set MIRROR 0
proc mos {inst model fw L nf D G S B} {
    global UP LO MIRROR
    if {$L < 0.35} { set copies $nf; set fn 1 } else { set copies 1; set fn $nf }
    set gl [expr {$MIRROR ? 0 : 100}]; set gr [expr {100 - $gl}]
    for {set k 0} {$k < $copies} {incr k} {
        set nm $inst; if {$copies > 1} { set nm ${inst}_$k }
        set g [gen $nm sky130::sky130_fd_pr__$model \
                   [list w $fw l $L nf $fn guard 1 topc 0 botc 1 viagl $gl viagr $gr viagt 0 viagb 0]]
        set dc [expr {[string match n* $model] ? "ndiffc" : "pdiffc"}]
        set tc [expr {[string match n* $model] ? "psubdiffcont" : "nsubdiffcont"}]
        # source/drain columns, left to right: S D S D ...
        set cols [lsort -real -index 0 [dict get $g $dc]]
        if {$MIRROR} { set cols [lreverse $cols] }
        set i 0
        foreach c $cols { lassign $c a b cc d
            set xc [expr {($a+$cc)/2.0}]
            set yv [expr {$d - 0.13}]
            via1 $xc $yv
            lappend UP([expr {$i % 2 ? $D : $S}]) [list $xc $yv]
            incr i }
        # gate contacts (all at the bottom)
        foreach c [dict get $g polycont] { lassign $c a b cc d
            set xc [expr {($a+$cc)/2.0}]; set yc [expr {($b+$d)/2.0}]
            via1g $xc $yc
            lappend LO($G) [list $xc $yc] }
        # body: the guard ring's left side (right in mirror)
        set side [lindex [lsort -real -index 0 [dict get $g $tc]] [expr {$MIRROR ? "end" : 0}]]
        lassign $side a b cc d
        set xc [expr {($a+$cc)/2.0}]
        pbox metal1 [expr {$xc-0.13}] [expr {$d-0.45}] [expr {$xc+0.13}] [expr {$d-0.13}]
        via1 $xc [expr {$d - 0.29}]
        lappend UP($B) [list $xc [expr {$d - 0.29}]]
        advance $g
    }
}

# a MIM unit: top plate (capm, on metal4) and bottom plate (metal3); both come out above it
proc mim {inst W L top bot} {
    global UP
    set g [gen $inst sky130::sky130_fd_pr__cap_mim_m3_1 [list w $W l $L nx 1 ny 1]]
    lassign [bbox_of [dict create m [dict get $g metal3]]] x1 y1 x2 y2
    lassign [lindex [dict get $g mimcapcontact] 0] tx1 ty1 tx2 ty2
    # both plates out at the left end: one at each end put 0.7 fF more on a Cf unit (0.34 %)
    # top plate: metal4 up past the bottom plate, via3 to a metal3 pad 1.34 clear of the capm (capm.11), via2
    set xt [expr {$x1 + 2.0}]; set yp [expr {$y2 + 1.45}]
    pbox metal4 [expr {$xt-0.2}] [expr {$ty2-0.5}] [expr {$xt+0.2}] $yp
    via3 $xt $yp
    via2 $xt $yp
    lappend UP($top) [list $xt $yp]
    # bottom plate: metal3 up from the plate's left edge, via2
    set xb [expr {$x1 + 0.25}]
    pbox metal3 [expr {$xb-0.25}] [expr {$y2-0.5}] [expr {$xb+0.25}] [expr {$yp+0.25}]
    via2 $xb $yp
    lappend UP($bot) [list $xb $yp]
    global ROWTOP
    advance $g
    set ROWTOP [expr {max($ROWTOP, $yp + 0.3)}]
    return [list $x2 $y1 $yp]
}

# VSS fence between two MIM units: metal4 in the gap, full height; via3 and via2 at the pads
# 0.4 wide in the 1.4 um gap: 0.5 to each unit's metal4 (met4.2 = 0.3)
proc fence {x y1 yp} {
    global UP
    pbox metal4 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $yp
    via3 $x $yp
    via2 $x $yp
    lappend UP(VSS) [list $x $yp]
}

# ---- channels ----------------------------------------------------------------------------
# upper: list of nets, lowest track first; lower: list, highest track first; ports: the cell's
# ports (labelled on their upper track, and each rising on a column to the cell's top edge).
# NET:k in either list is a shield: one more track of NET (a port) across the whole row,
# joined to NET's column. A "-" leaves a track empty.
# top = 1 (the stage, which no level above meets): no port columns; each port is labelled on
# its track, and a shield spans only from the VSS stub left of the nets it shields to the one
# right of them, through which VSS rises to its own track above.
proc channels {upper lower ports {top 0}} {
    global UP LO ROWTOP ROWBOT X TRK TRKW CHGAP COLP CUR PORTX TOPY
    # a port written <NET rises on a column left of the row instead of right of it
    # a "|" leaves 2.4 um before the next column (columns run the whole height of the cell)
    set left {}; set gapafter {}; set prev ""
    foreach n $ports { if {$n eq "|"} { lappend gapafter $prev } else { set prev [string trimleft $n <] } }
    set ports [lsearch -all -inline -not -exact $ports |]
    set ports [lmap n $ports { if {[string index $n 0] eq "<"} { lappend left [string range $n 1 end]; string range $n 1 end } else { set n } }]
    # LEFTNETS: inner nets on both channels whose joining column stands left of the row
    global LEFTNETS; lappend left {*}$LEFTNETS
    foreach n [array names UP] { if {[lsearch $upper $n] < 0} { lappend upper $n } }
    foreach n [array names LO] { if {[lsearch $lower $n] < 0} { lappend lower $n } }
    foreach n $ports { if {[lsearch $upper $n] < 0} { lappend upper $n } }
    set yu [expr {$ROWTOP + $CHGAP}]
    set yl [expr {$ROWBOT - $CHGAP}]
    set i 0; foreach n $upper { set TU($n) [expr {$yu + $i*$TRK}]; incr i }
    set TOPY [expr {$yu + $i*$TRK + 0.6}]
    global TOPYC; set TOPYC($CUR) $TOPY
    set i 0; foreach n $lower { set TL($n) [expr {$yl - $i*$TRK}]; incr i }
    # columns right of the row: the ports in their order (the summing nodes first, so that
    # their tracks end before the other columns), then other nets on both channels
    set cx [expr {$X + 0.6}]; set cxl -1.0; set xleft -0.5
    foreach n [concat $ports $lower] {
        if {[info exists done($n)] || $top} continue
        set isleft [expr {[lsearch $left $n] >= 0}]
        set isport [expr {[lsearch $ports $n] >= 0}]
        set inlo [info exists TL($n)]
        if {!$isport && !($inlo && [info exists TU($n)])} continue
        set done($n) 1
        set ybot [expr {$inlo ? $TL($n) : $TU($n)}]
        foreach k [array names TU "$n:*"] { set ybot [expr {min($ybot, $TU($k))}] }
        foreach k [array names TL "$n:*"] { set ybot [expr {min($ybot, $TL($k))}] }
        set ytop [expr {$isport ? $TOPY : $TU($n)}]
        set x [expr {$isleft ? $cxl : $cx}]
        pbox metal2 [expr {$x-0.13}] [expr {$ybot-0.185}] [expr {$x+0.13}] [expr {$ytop}]
        if {$inlo} { via2 $x $TL($n); lappend LO($n) [list $x $TL($n)] }
        via2 $x $TU($n); lappend UP($n) [list $x $TU($n)]
        if {$isport} { set PORTX($CUR,$n) $x }
        set step [expr {$COLP * (1 + 3 * [llength [lsearch -all -exact $gapafter $n]])}]
        if {$isleft} { set xleft [expr {$cxl - 0.3}]; set cxl [expr {$cxl - $step}] } else { set cx [expr {$cx + $step}] }
    }
    # shields, then stubs and tracks
    # the stubs of the nets between the first shield and the last
    set shielded {}; set pending {}; set inside 0
    foreach n $upper {
        if {[regexp {^([^:]+):} $n]} { set inside 1; lappend shielded {*}$pending; set pending {}; continue }
        if {$inside && [info exists UP($n)]} { foreach p $UP($n) { lappend pending [lindex $p 0] } }
    }
    foreach n $upper {
        if {![regexp {^([^:]+):} $n -> net]} continue
        if {$top} {
            set lo -1e9; set hi 1e9
            set smin [tcl::mathfunc::min {*}$shielded]; set smax [tcl::mathfunc::max {*}$shielded]
            foreach p $UP($net) { set x [lindex $p 0]
                if {$x < $smin} { set lo [expr {max($lo, $x)}] }
                if {$x > $smax} { set hi [expr {min($hi, $x)}] } }
            if {$lo < -1e8 || $hi > 1e8} { error "shield $n: no $net stub on both sides of [list $smin $smax]" }
            pbox metal3 [expr {$lo-0.2}] [expr {$TU($n)-$TRKW}] [expr {$hi+0.2}] [expr {$TU($n)+$TRKW}]
            via2 $lo $TU($n); via2 $hi $TU($n)
            continue
        }
        set x $PORTX($CUR,$net)
        pbox metal3 [expr {min($xleft, $x - 0.2)}] [expr {$TU($n)-$TRKW}] [expr {max($X, $x+0.2)}] [expr {$TU($n)+$TRKW}]
        via2 $x $TU($n)
    }
    foreach n $lower {
        if {![regexp {^([^:]+):} $n -> net]} continue
        set x $PORTX($CUR,$net)
        pbox metal3 [expr {min($xleft, $x - 0.2)}] [expr {$TL($n)-$TRKW}] [expr {max($X, $x+0.2)}] [expr {$TL($n)+$TRKW}]
        via2 $x $TL($n)
    }
    # EQUAL: groups of nets whose stubs all rise to the highest track of the group, so that
    # each runs the same length beside its unit's other stub (the Cs and Cf bottom plates)
    global EQUAL
    foreach g $EQUAL { set ytop -1e9; set ybot 1e9
                       foreach n $g { if {[info exists TU($n)]} { set ytop [expr {max($ytop, $TU($n))}] }
                                      if {[info exists TL($n)]} { set ybot [expr {min($ybot, $TL($n))}] } }
                       foreach n $g { set YS($n) $ytop; set YL($n) $ybot } }
    foreach n $upper {
        if {![info exists UP($n)]} continue
        set xs {}
        set yend [expr {[info exists YS($n)] && $YS($n) > -1e8 ? $YS($n) + 0.185 : $TU($n)}]
        foreach p $UP($n) { lassign $p x y
            lappend xs $x
            if {abs($y - $TU($n)) > 0.01} {
                pbox metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {max($yend, $TU($n))}]
                via2 $x $TU($n) } }
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set xb [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $xa + 0.8)}]
        # a group's tracks span the same length, so that the other stubs cross each alike
        foreach g $EQUAL { if {$n in $g} { foreach m $g { if {[info exists UP($m)]} { foreach p $UP($m) {
            set xa [expr {min($xa, [lindex $p 0] - 0.2)}]; set xb [expr {max($xb, [lindex $p 0] + 0.2)}] } } } } }
        pbox metal3 $xa [expr {$TU($n)-$TRKW}] $xb [expr {$TU($n)+$TRKW}]
    }
    foreach n $lower {
        if {![info exists LO($n)]} continue
        set xs {}
        set yend [expr {[info exists YL($n)] && $YL($n) < 1e8 ? $YL($n) - 0.185 : $TL($n)}]
        foreach p $LO($n) { lassign $p x y
            lappend xs $x
            if {abs($y - $TL($n)) > 0.01} {
                pbox metal2 [expr {$x-0.13}] [expr {min($yend, $TL($n))}] [expr {$x+0.13}] [expr {$y+0.16}]
                via2 $x $TL($n) } }
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set xb [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $xa + 0.8)}]
        foreach g $EQUAL { if {$n in $g} { foreach m $g { if {[info exists LO($m)]} { foreach p $LO($m) {
            set xa [expr {min($xa, [lindex $p 0] - 0.2)}]; set xb [expr {max($xb, [lindex $p 0] + 0.2)}] } } } } }
        pbox metal3 $xa [expr {$TL($n)-$TRKW}] $xb [expr {$TL($n)+$TRKW}]
    }
    # port labels on metal3, at the port's column (top: at its first stub)
    foreach n $ports {
        if {$top} { set x [lindex $UP($n) 0 0] } else { set x $PORTX($CUR,$n) }
        box [r5 [expr {$x-0.1}]]um [r5 [expr {$TU($n)-0.1}]]um [r5 [expr {$x+0.1}]]um [r5 [expr {$TU($n)+0.1}]]um
        label $n c metal3
        port make
    }
}

proc end_cell {} {
    global CUR BB
    load $CUR
    select top cell
    set BB($CUR) [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    save $CUR
}

# ---- the stage: leaves side by side, their tops on y = 0, and the stage's channel above ----
# netmap: leaf port -> stage net ("" leaves the port to the leaf alone)
set LEAFGAP 3.0
proc leaf {cell inst flip netmap} {
    global X ROWBOT BB TOPYC PORTX UP LEAFGAP
    lassign $BB($cell) bx1 by1 bx2 by2
    set dx [r5 [expr {$X - $bx1}]]; set dy [r5 [expr {-$TOPYC($cell)}]]
    box ${dx}um ${dy}um ${dx}um ${dy}um
    set u [getcell $cell child 0 0]
    select cell $u
    identify $inst
    select clear; select cell $inst
    set a [expr {$bx1 + $dx}]; set b [expr {$bx2 + $dx}]
    set a2 $a
    if {$flip} {
        # Magic flips about the grid point nearest the middle: read where the cell went
        sideways
        select clear; select cell $inst
        set a2 [expr {[lindex [box values] 0] * 0.005}]
    }
    select clear
    foreach {p n} $netmap {
        if {$n eq ""} continue
        set x [expr {$PORTX($cell,$p) + $dx}]
        if {$flip} { set x [expr {$a2 + $b - $x}] }
        lappend UP($n) [list $x -0.16]
    }
    set ROWBOT [expr {min($ROWBOT, $by1 + $dy)}]
    set X [expr {$a2 + ($b - $a) + $LEAFGAP}]
}

# ==== OTA (cells/ota.sch) ====================================================================
# row: P CMFB switches and capacitors, P cascodes, sinks and CMFB devices interleaved,
# N cascodes, sources and bias mirrors, N CMFB in mirror; tail and input pair ABBA at the
# right end (short, shielded INP and INN tracks)
# finger width = W / fingers; a schematic m becomes fingers
begin_cell ota
foreach d {
  {SR1N nfet_01v8_lvt 0.42 0.15 1 RP P1 VCM VSS}
  {SR1P pfet_01v8_lvt 0.42 0.35 1 VCM P1B RP VDDA}
  {SA1N nfet_01v8_lvt 0.42 0.15 1 RP P2 OUTP VSS}
  {SA1P pfet_01v8_lvt 0.42 0.35 1 OUTP P2B RP VDDA}
  {SR2N nfet_01v8_lvt 0.42 0.15 1 RC1 P1 VBN VSS}
  {SR2P pfet_01v8_lvt 0.42 0.35 1 VBN P1B RC1 VDDA}
  {SA2N nfet_01v8_lvt 0.42 0.15 1 RC1 P2 CMC VSS}
  {SA2P pfet_01v8_lvt 0.42 0.35 1 CMC P2B RC1 VDDA}
  {SW1N nfet_01v8_lvt 2 0.15 1 OUTP WAKE VCM VSS}
  {SW1P pfet_01v8_lvt 4 0.35 1 VCM WAKEB OUTP VDDA}
  {SON nfet_01v8_lvt 1 0.15 1 OUTP P1 OUTN VSS}
  {SOP pfet_01v8_lvt 1 0.35 1 OUTN P1B OUTP VDDA}
  {SW3N nfet_01v8_lvt 0.42 0.15 1 CMC WAKE VBN VSS}
  {SW3P pfet_01v8_lvt 0.42 0.35 1 VBN WAKEB CMC VDDA}
} { mos {*}$d }
mim CR1 4 4 RP RC1
mim CC1 4 4 OUTP CMC
mim CC2 4 4 OUTN CMC
mim CR2 4 4 RN RC2
foreach d {
  {MPK1 pfet_01v8_lvt 32 2 1 OUTN VBPC SN VDDA}
  {MNK1 nfet_01v8 24 2 1 OUTN VBNC FN VSS}
  {MNC1a nfet_01v8 4 2 1 FN CMC VSS VSS}
  {MNC2a nfet_01v8 4 2 2 FP CMC VSS VSS}
  {MNC1b nfet_01v8 4 2 2 FN CMC VSS VSS}
  {MNC2b nfet_01v8 4 2 1 FP CMC VSS VSS}
  {MNS1a nfet_01v8 4 2 1 FN VBN VSS VSS}
  {MNS2a nfet_01v8 4 2 2 FP VBN VSS VSS}
  {MNS1b nfet_01v8 4 2 2 FN VBN VSS VSS}
  {MNS2b nfet_01v8 4 2 2 FP VBN VSS VSS}
  {MNS1c nfet_01v8 4 2 2 FN VBN VSS VSS}
  {MNS2c nfet_01v8 4 2 1 FP VBN VSS VSS}
  {MNK2 nfet_01v8 24 2 1 OUTP VBNC FP VSS}
  {MPK2 pfet_01v8_lvt 32 2 1 OUTP VBPC SP VDDA}
  {MPS1a pfet_01v8 16 2 1 SN IBIAS VDDA VDDA}
  {MPS2 pfet_01v8 16 2 2 SP IBIAS VDDA VDDA}
  {MPS1b pfet_01v8 16 2 1 SN IBIAS VDDA VDDA}
  {MPB pfet_01v8 16 2 2 IBIAS IBIAS VDDA VDDA}
  {MPB1 pfet_01v8 16 2 2 VBN IBIAS VDDA VDDA}
  {MPB2 pfet_01v8 16 2 1 VBNC IBIAS VDDA VDDA}
  {MNB nfet_01v8 4 2 2 VBN VBN VSS VSS}
  {MNB3 nfet_01v8 4 2 1 VBPC VBN VSS VSS}
  {MNBT nfet_01v8 12 2 1 VBNC VBNC XN VSS}
  {MNBB nfet_01v8 0.85 2 1 XN VBNC VSS VSS}
  {MPBT pfet_01v8_lvt 16 2 1 VBPC VBPC XP VDDA}
  {MPBB pfet_01v8_lvt 1.5 1 1 XP VBPC VDDA VDDA}
  {MWN nfet_01v8 0.42 0.5 1 WAKEB WAKE VSS VSS}
  {MWP pfet_01v8 0.42 1 1 WAKEB WAKE VDDA VDDA}
  {SW2P pfet_01v8_lvt 4 0.35 1 VCM WAKEB OUTN VDDA}
  {SW2N nfet_01v8_lvt 2 0.15 1 OUTN WAKE VCM VSS}
  {SA4P pfet_01v8_lvt 0.42 0.35 1 CMC P2B RC2 VDDA}
  {SA4N nfet_01v8_lvt 0.42 0.15 1 RC2 P2 CMC VSS}
  {SR4P pfet_01v8_lvt 0.42 0.35 1 VBN P1B RC2 VDDA}
  {SR4N nfet_01v8_lvt 0.42 0.15 1 RC2 P1 VBN VSS}
  {SA3P pfet_01v8_lvt 0.42 0.35 1 OUTN P2B RN VDDA}
  {SA3N nfet_01v8_lvt 0.42 0.15 1 RN P2 OUTN VSS}
  {SR3P pfet_01v8_lvt 0.42 0.35 1 VCM P1B RN VDDA}
  {SR3N nfet_01v8_lvt 0.42 0.15 1 RN P1 VCM VSS}
  {MPT pfet_01v8 16 2 12 TAIL IBIAS VDDA VDDA}
  {M1a pfet_01v8_lvt 8 1 2 FN INP TAIL VDDA}
  {M2 pfet_01v8_lvt 8 1 4 FP INN TAIL VDDA}
  {M1b pfet_01v8_lvt 8 1 2 FN INP TAIL VDDA}
} { mos {*}$d }
set EQUAL {{INP INN} {OUTP OUTN} {FN FP}}
channels {VSS VDDA TAIL FN - FP - OUTP - OUTN} \
         {VSS:1 - INP - VSS:2 - INN - VSS:3 IBIAS VBN VBNC VBPC CMC WAKE WAKEB P1 P1B P2 P2B} \
         {VDDA OUTP OUTN VCM IBIAS P1 P1B P2 P2B WAKE VSS | | INP | | INN}
end_cell

# ==== bootstrapped input switch (cells/bootsw.sch) ===========================================
# own cell for LVS; the MDAC draws the same devices, one a side
# PMOS with body on TOP: own guard rings on TOP
set BOOTSW {
  {mos MDIS nfet_01v8 1 0.15 1 DIS P1B VSS VSS}
  {mos MPROT nfet_01v8 1 0.15 1 GATE VDDA DIS VSS}
  {mos M4 pfet_01v8 0.5 0.35 1 XG P1 VDDA VDDA}
  {mos MX nfet_01v8_lvt 0.5 0.5 1 XG P1 BOT VSS}
  {mos M3 pfet_01v8 2 0.35 1 GATE XG TOP TOP}
  {mos MPRE pfet_01v8_hvt 1 0.35 1 TOP GATE VDDA TOP}
  {mim CB 9.8 9.8 TOP BOT}
  {mos MBOT nfet_01v8 1 0.15 1 BOT P1B VSS VSS}
  {mos MIN nfet_01v8_lvt 1 0.15 1 BOT GATE IN VSS}
  {mos MSF nfet_01v8_lvt 4 0.15 1 OUTF GATE IN VSS}
  {mos MSS nfet_01v8_lvt 4 0.15 1 OUTS GATE IN VSS}
}
begin_cell bootsw
foreach d $BOOTSW { {*}$d }
channels {VSS VDDA TOP BOT IN OUTS OUTF} {} {IN OUTS OUTF P1 P1B VDDA VSS}
end_cell

# ==== MDAC (cells/mdac.sch) ==================================================================
# row: P switches (DAC branch outermost, feedback, XBP with its boost capacitor, top plate),
# MIM array, N side in mirror
# array: 4.83 um units, dummy each end (both plates VSS); A = Cs(P), B = Cf(P), C = Cs(N),
# D = Cf(N) as A C B D D B C A C A D B B D A C: one centroid, P and N mirrored
# a VSS fence in each gap of the array: a top plate sees its own bottom plate, not a
# neighbour's (without the fences, about 0.3 fF more on Cf than on Cs)
# N devices in mirror (MIRROR): SUMN's column faces VICM, as SUMP's does, not INN
# upper channel: summing nodes on top, shields one empty track away (closer added 20 fF)
begin_cell mdac
set half [list \
  {mos MDZPn nfet_01v8_lvt 4 0.15 1 BSP DZ VCM VSS} \
  {mos MDZPp pfet_01v8_lvt 8 0.35 1 BSP DZB VCM VDDA} \
  {mos MDMPn nfet_01v8_lvt 4 0.15 1 BSP DM VREFN VSS} \
  {mos MDMPp pfet_01v8_lvt 8 0.35 1 BSP DMB VREFN VDDA} \
  {mos MDPPn nfet_01v8_lvt 4 0.15 1 BSP DP VREFP VSS} \
  {mos MDPPp pfet_01v8_lvt 8 0.35 1 BSP DPB VREFP VDDA} \
  {mos MFBPn nfet_01v8_lvt 4 0.15 1 BFP P2 OUTP VSS} \
  {mos MFBPp pfet_01v8_lvt 8 0.35 1 BFP P2B OUTP VDDA}]
# XBP's nets: its ports on the P side's, its inner nets with a P
set pmap {IN INP OUTS BSP OUTF BFP GATE GATEP TOP TOPP BOT BOTP XG XGP DIS DISP}
foreach d $BOOTSW {
    set t [lrange $d 0 1]
    foreach w [lrange $d 2 end] { lappend t [expr {[dict exists $pmap $w] ? [dict get $pmap $w] : $w}] }
    lappend half $t
}
lappend half {mos MTOPPn nfet_01v8_lvt 2 0.15 1 SUMP P1E VICM VSS} {mos MTOPPp pfet_01v8_lvt 4 0.35 1 SUMP P1EB VICM VDDA}
foreach d $half { {*}[string trim $d] }
set unit(A) {SUMP BSP}; set unit(B) {SUMP BFP}; set unit(C) {SUMN BSN}; set unit(D) {SUMN BFN}
set unit(X) {VSS VSS}
set k 0
foreach u {X A C B D D B C A C A D B B D A C X} {
    if {$k > 0} { fence [expr {$fx + $GAP / 2.0}] $fy1 $fyp }
    lassign [mim CU$k 4.83 4.83 {*}$unit($u)] fx fy1 fyp; incr k
}
# the N half: the P half in mirror, P nets for N nets (DP and DM swap their references)
set MIRROR 1
foreach d [lreverse $half] {
    set d [string trim $d]
    set kind [lindex $d 0]; set nm N_[lindex $d 1]
    set map {BSP BSN BFP BFN SUMP SUMN INP INN OUTP OUTN GATEP GATEN TOPP TOPN BOTP BOTN XGP XGN DISP DISN}
    if {$kind eq "mim"} {
        lassign $d - - w l t bt
        mim $nm $w $l [string map $map $t] [string map $map $bt]
        continue
    }
    lassign $d - - model w l nf D G S B
    set D [string map $map $D]; set S [string map $map $S]; set B [string map $map $B]
    set G [string map {GATEP GATEN XGP XGN} $G]
    if {$G in {DP DPB}} { set S [string map {VREFP VREFN} $S] }
    if {$G in {DM DMB}} { set S [string map {VREFN VREFP} $S] }
    mos $nm $model $w $l $nf $D $G $S $B
}
set MIRROR 0
# (the switches' own nets stay out of these groups: a group's tracks span the row between its
# nets' stubs, which for P and N nets at the two ends of the row is the whole row)
set EQUAL {{BSP BFP BSN BFN} {SUMP SUMN} {OUTP OUTN} {INP INN}}
set LEFTNETS {GATEP XGP}
channels {VSS VDDA VREFP VREFN VCM VICM DISP DISN XGP XGN TOPP TOPN BOTP BOTN GATEP GATEN INP - INN OUTP - OUTN
          BSP BFP BSN BFN - VSS:1 - SUMP - VSS:2 - SUMN - VSS:3} \
         {P1 P1B P2 P2B P1E P1EB DP DPB DM DMB DZ DZB VDDA GATEP GATEN XGP XGN} \
         {<DZB <DZ <DMB <DM <DPB <DP <INN <INP <P1E <P1EB VDDA P1 P1B P2 P2B OUTP OUTN VREFP VREFN VCM VICM VSS SUMN SUMP}
end_cell

# ==== comparator (cells/comparator.sch) =======================================================
# row in mirror about the tails: A side (DA, RAWN) left, B side (DB, RAWP) right
# pairs split and interleaved M1 M2 M3 M4 | M4 M3 M2 M1: one centroid
# RAWP and RAWN: equal-length tracks
begin_cell comparator
foreach d {
  {M10 pfet_01v8_hvt 0.6 0.15 1 RAWN CLKC VDDA VDDA}
  {M12 pfet_01v8_hvt 0.6 0.15 1 DA CLKC VDDA VDDA}
  {M8 pfet_01v8_hvt 2.0 0.3 1 RAWN RAWP VDDA VDDA}
  {M6 nfet_01v8 2.0 0.3 1 RAWN RAWP DA VSS}
  {M5 nfet_01v8 2.0 0.15 1 TAILS CLKC VSS VSS}
  {M1a nfet_01v8 1.65 0.35 1 DA INP TAILS VSS}
  {M2a nfet_01v8 1.65 0.35 1 DB INN TAILS VSS}
  {M3a nfet_01v8 1.65 0.35 1 DB THP TAILT VSS}
  {M4a nfet_01v8 1.65 0.35 1 DA THN TAILT VSS}
  {M4b nfet_01v8 1.65 0.35 1 DA THN TAILT VSS}
  {M3b nfet_01v8 1.65 0.35 1 DB THP TAILT VSS}
  {M2b nfet_01v8 1.65 0.35 1 DB INN TAILS VSS}
  {M1b nfet_01v8 1.65 0.35 1 DA INP TAILS VSS}
  {M5B nfet_01v8 2.0 0.15 1 TAILT CLKC VSS VSS}
  {M7 nfet_01v8 2.0 0.3 1 RAWP RAWN DB VSS}
  {M9 pfet_01v8_hvt 2.0 0.3 1 RAWP RAWN VDDA VDDA}
  {M13 pfet_01v8_hvt 0.6 0.15 1 DB CLKC VDDA VDDA}
  {M11 pfet_01v8_hvt 0.6 0.15 1 RAWP CLKC VDDA VDDA}
} { mos {*}$d }
set EQUAL {{RAWP RAWN} {DA DB} {INP INN}}
channels {VSS VDDA TAILS TAILT DA - DB RAWN - RAWP} {CLKC INP - INN THP THN RAWP - RAWN} \
         {VDDA VSS INP INN THP THN CLKC RAWP RAWN}
end_cell

# ==== stage logic (cells/stagelogic.sch) =====================================================
# row: gates in the schematic's order, pull-up beside pull-down, H path left of L
begin_cell stagelogic
foreach d {
  {IAHp pfet_01v8 0.42 1.0 1 AH RAWNH VDDA VDDA}
  {IAHn nfet_01v8 0.84 0.15 1 AH RAWNH VSS VSS}
  {IBHp pfet_01v8 0.42 1.0 1 BLWH RAWPH VDDA VDDA}
  {IBHn nfet_01v8 0.84 0.15 1 BLWH RAWPH VSS VSS}
  {IALp pfet_01v8 0.42 1.0 1 AL RAWNL VDDA VDDA}
  {IALn nfet_01v8 0.84 0.15 1 AL RAWNL VSS VSS}
  {IBLp pfet_01v8 0.42 1.0 1 BLWL RAWPL VDDA VDDA}
  {IBLn nfet_01v8 0.84 0.15 1 BLWL RAWPL VSS VSS}
  {NDHp0 pfet_01v8 0.84 0.35 1 NDH_s0 AH VDDA VDDA}
  {NDHp1 pfet_01v8 0.84 0.35 1 NDH BLWH NDH_s0 VDDA}
  {NDHn0 nfet_01v8 0.42 0.15 1 NDH AH VSS VSS}
  {NDHn1 nfet_01v8 0.42 0.15 1 NDH BLWH VSS VSS}
  {NDLp0 pfet_01v8 0.84 0.35 1 NDL_s0 AL VDDA VDDA}
  {NDLp1 pfet_01v8 0.84 0.35 1 NDL BLWL NDL_s0 VDDA}
  {NDLn0 nfet_01v8 0.42 0.15 1 NDL AL VSS VSS}
  {NDLn1 nfet_01v8 0.42 0.15 1 NDL BLWL VSS VSS}
  {BOTHp0 pfet_01v8 0.84 0.35 1 BOTH_s0 NDH VDDA VDDA}
  {BOTHp1 pfet_01v8 0.84 0.35 1 BOTH NDL BOTH_s0 VDDA}
  {BOTHn0 nfet_01v8 0.42 0.15 1 BOTH NDH VSS VSS}
  {BOTHn1 nfet_01v8 0.42 0.15 1 BOTH NDL VSS VSS}
  {FRZpa pfet_01v8 0.84 0.35 1 FRZB CLKC VDDA VDDA}
  {FRZpb1 pfet_01v8 0.84 0.35 1 FRZ_p DL VDDA VDDA}
  {FRZpb2 pfet_01v8 0.84 0.35 1 FRZB BOTH FRZ_p VDDA}
  {FRZna nfet_01v8 0.42 0.15 1 FRZB CLKC FRZ_n VSS}
  {FRZnb1 nfet_01v8 0.42 0.15 1 FRZ_n DL VSS VSS}
  {FRZnb2 nfet_01v8 0.42 0.15 1 FRZ_n BOTH VSS VSS}
  {ENBp0 pfet_01v8 0.84 0.35 1 ENB CLKC VDDA VDDA}
  {ENBp1 pfet_01v8 0.84 0.35 1 ENB FRZB VDDA VDDA}
  {ENBn0 nfet_01v8 0.42 0.15 1 ENB CLKC ENB_s0 VSS}
  {ENBn1 nfet_01v8 0.42 0.15 1 ENB_s0 FRZB VSS VSS}
  {IENp pfet_01v8 0.84 0.35 1 EN ENB VDDA VDDA}
  {IENn nfet_01v8 0.42 0.15 1 EN ENB VSS VSS}
  {IAHBp pfet_01v8 0.84 0.35 1 AHB AH VDDA VDDA}
  {IAHBn nfet_01v8 0.42 0.15 1 AHB AH VSS VSS}
  {TIHn nfet_01v8 0.42 0.15 1 XH EN AHB VSS}
  {TIHp pfet_01v8 0.84 0.35 1 XH ENB AHB VDDA}
  {IBHOp pfet_01v8 0.84 0.35 1 BH XH VDDA VDDA}
  {IBHOn nfet_01v8 0.42 0.15 1 BH XH VSS VSS}
  {IYHp pfet_01v8 0.84 0.35 1 YH BH VDDA VDDA}
  {IYHn nfet_01v8 0.42 0.15 1 YH BH VSS VSS}
  {TFHn nfet_01v8 0.42 0.15 1 XH ENB YH VSS}
  {TFHp pfet_01v8 0.84 0.35 1 XH EN YH VDDA}
  {IALBp pfet_01v8 0.84 0.35 1 ALB AL VDDA VDDA}
  {IALBn nfet_01v8 0.42 0.15 1 ALB AL VSS VSS}
  {TILn nfet_01v8 0.42 0.15 1 XL EN ALB VSS}
  {TILp pfet_01v8 0.84 0.35 1 XL ENB ALB VDDA}
  {IBLOp pfet_01v8 0.84 0.35 1 BL XL VDDA VDDA}
  {IBLOn nfet_01v8 0.42 0.15 1 BL XL VSS VSS}
  {IYLp pfet_01v8 0.84 0.35 1 YL BL VDDA VDDA}
  {IYLn nfet_01v8 0.42 0.15 1 YL BL VSS VSS}
  {TFLn nfet_01v8 0.42 0.15 1 XL ENB YL VSS}
  {TFLp pfet_01v8 0.84 0.35 1 XL EN YL VDDA}
  {Gp0 pfet_01v8 0.84 0.35 1 G_s0 P2B VDDA VDDA}
  {Gp1 pfet_01v8 0.84 0.35 1 G FRZB G_s0 VDDA}
  {Gn0 nfet_01v8 0.42 0.15 1 G P2B VSS VSS}
  {Gn1 nfet_01v8 0.42 0.15 1 G FRZB VSS VSS}
  {DPBp0 pfet_01v8 0.84 0.35 1 DPB G VDDA VDDA}
  {DPBp1 pfet_01v8 0.84 0.35 1 DPB BH VDDA VDDA}
  {DPBp2 pfet_01v8 0.84 0.35 1 DPB BL VDDA VDDA}
  {DPBn0 nfet_01v8 0.42 0.15 1 DPB G DPB_s0 VSS}
  {DPBn1 nfet_01v8 0.42 0.15 1 DPB_s0 BH DPB_s1 VSS}
  {DPBn2 nfet_01v8 0.42 0.15 1 DPB_s1 BL VSS VSS}
  {IDPp pfet_01v8 0.84 0.35 1 DP DPB VDDA VDDA}
  {IDPn nfet_01v8 0.42 0.15 1 DP DPB VSS VSS}
  {DMBp0 pfet_01v8 0.84 0.35 1 DMB G VDDA VDDA}
  {DMBp1 pfet_01v8 0.84 0.35 1 DMB YH VDDA VDDA}
  {DMBp2 pfet_01v8 0.84 0.35 1 DMB YL VDDA VDDA}
  {DMBn0 nfet_01v8 0.42 0.15 1 DMB G DMB_s0 VSS}
  {DMBn1 nfet_01v8 0.42 0.15 1 DMB_s0 YH DMB_s1 VSS}
  {DMBn2 nfet_01v8 0.42 0.15 1 DMB_s1 YL VSS VSS}
  {IDMp pfet_01v8 0.84 0.35 1 DM DMB VDDA VDDA}
  {IDMn nfet_01v8 0.42 0.15 1 DM DMB VSS VSS}
  {DZBpg pfet_01v8 0.84 0.35 1 DZB G VDDA VDDA}
  {DZBpa1 pfet_01v8 0.84 0.35 1 DZB_p BH VDDA VDDA}
  {DZBpa2 pfet_01v8 0.84 0.35 1 DZB_p YL VDDA VDDA}
  {DZBpb1 pfet_01v8 0.84 0.35 1 DZB YH DZB_p VDDA}
  {DZBpb2 pfet_01v8 0.84 0.35 1 DZB BL DZB_p VDDA}
  {DZBng nfet_01v8 0.42 0.15 1 DZB G DZB_n VSS}
  {DZBna1 nfet_01v8 0.42 0.15 1 DZB_n BH DZB_na VSS}
  {DZBna2 nfet_01v8 0.42 0.15 1 DZB_na YL VSS VSS}
  {DZBnb1 nfet_01v8 0.42 0.15 1 DZB_n YH DZB_nb VSS}
  {DZBnb2 nfet_01v8 0.42 0.15 1 DZB_nb BL VSS VSS}
  {IDZp pfet_01v8 0.84 0.35 1 DZ DZB VDDA VDDA}
  {IDZn nfet_01v8 0.42 0.15 1 DZ DZB VSS VSS}
} { mos {*}$d }
channels {VSS VDDA} {} {<RAWPH <RAWNH <RAWPL <RAWNL <CLKC <DL VDDA VSS P2 P2B BH BL DP DPB DM DMB DZ DZB}
end_cell

# ==== stage (spice/stage.spice, without its estimated wire loads) =============================
# left to right: comparators L and H, stage logic, MDAC, OTA turned sideways
# each leaf's ports face the leaf they meet: SUMP and SUMN a few um long
# channel: summing nodes lowest, between grounded shields
# that span the junction of the MDAC and the OTA.
begin_cell stage
set ROWTOP 0.0
leaf comparator Xcl 0 {VDDA VDDA VSS VSS INP INP INN INN THP TN125 THN TP125 CLKC CLKC
                       RAWP RPL RAWN RNL}
leaf comparator Xch 0 {VDDA VDDA VSS VSS INP INP INN INN THP TP125 THN TN125 CLKC CLKC
                       RAWP RPH RAWN RNH}
leaf stagelogic Xlog 0 {VDDA VDDA VSS VSS CLKC CLKC P2 P2 P2B P2B DL DL RAWPH RPH RAWNH RNH
                        RAWPL RPL RAWNL RNL DP DP DPB DPB DM DM DMB DMB DZ DZ DZB DZB BH BH BL BL}
leaf mdac Xmdac 0 {INP INP INN INN SUMP SUMP SUMN SUMN OUTP OUTP OUTN OUTN VREFP VREFP VREFN VREFN
                   VCM VCM VICM VICM P1 P1 P1B P1B P1E P1E P1EB P1EB P2 P2 P2B P2B DP DP DPB DPB
                   DM DM DMB DMB DZ DZ DZB DZB VDDA VDDA VSS VSS}
leaf ota Xota 1 {VDDA VDDA VSS VSS INP SUMN INN SUMP OUTP OUTP OUTN OUTN VCM VCM IBIAS IBIAS
                 P1 P1 P1B P1B P2 P2 P2B P2B WAKE WAKE}
set EQUAL {{SUMP SUMN} {OUTP OUTN} {INP INN}}
channels {VSS:1 SUMP VSS:2 SUMN VSS:3 VSS OUTP VDDA OUTN IBIAS INP VICM INN VCM VREFP TP125 VREFN TN125
          P1 P1B P1E P1EB P2 P2B CLKC DL WAKE RPH RNH RPL RNL DP DPB DM DMB DZ DZB BH BL} {} \
         {VSS VDDA INP INN OUTP OUTN VCM VREFP VREFN VICM IBIAS TP125 TN125 P1 P1B P1E P1EB P2 P2B
          CLKC DL WAKE BH BL} 1
end_cell

# GDS of the stage for the picture (layout/plot.py); signoff reads the .mag files.
load stage
gds write stage.gds
quit -noprompt
