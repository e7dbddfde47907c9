# Column slice layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slice.tcl

# Comparator sizes, total width, length and fingers as in its schematic
# The pair and the mirror are drawn in groups of eight fingers, so their counts are multiples of four.
set comparator {
    xmnb  {2    2    1}
    xmpb  {2.5  1    1}
    xmpt  {30   1    12}
    pair  {24   0.4  4}
    mirror {2   0.45 4}
    xmaz  {0.6  0.45 1}
    xmdz  {0.3  0.45 1}
    xmn5  {1.1  0.45 2}
    xmp5  {7.5  1    2}
    xmn6  {2    0.45 1}
    xmp6  {1    0.4  1}
}

# Capacitor array, top row first
# H is CH, R is CR and S is CS. T is the spare site of the CH trim, which may run on into the
# site above it (U). P is a dummy on P, C a dummy on VCOMP and D a pair of plates without a MIM
# on B. The units of a column are joined plate to plate, and the lowest one takes both plates
# down the channels beside the column.
# C sits above CR as P sits above CS, so that GR and GI face their own bottom-plate nets there.
# A dummy on VSS in its place loaded GR with 0.7 fF more than GI, and every fF of difference
# tilts the coarse decision by about 1 LSB over the input range.
set unit 11.49
set trim {11.49 25.38}
set array {
    {D H R S P C D U}
    {D H R S S R H T}
    {H H R S S R H H}
}
set plates {H {vcomp b} T {vcomp b} U {vcomp b} R {gr vcomp} S {gi p} P {p p} C {vcomp vcomp} D {b b}}
# channels that take each column's bottom and top plate down, and the lines of each channel,
# left to right, with a free place between GR and GI
set drops {{1 1} {2 2} {2 3} {3 3} {5 5} {6 5} {6 6} {7 7}}
set lines {1 {b vcomp} 2 {b vcomp} 3 {gr - gi p} 5 {p gi - gr} 6 {vcomp b} 7 {vcomp b}}

# Track order where it matters
# VCOMP lies between B and GR, away from the ramp. GR and GI keep off B, the first stage's
# outputs and each other, and GI sits beside P as GR does beside VCOMP. out1 and out2 take the
# tracks next to the comparator row, because each fF on them costs about 0.09 LSB of decision
# error, and the second stage has out2 on its middle strip for the same reason.
set orders {
    sd.2 {vss late vdda ramp vref out3 out1 vin p b vcomp gr gi}
    gate.1 {out2 out1 gr - gi - pb nbias vss out3 fbsw_b late_b}
    sd.cap {gi p vss b vcomp gr}
    sd.1 {pb vss vdda tail out3 late vddl cmp out2 late_b out1}
}

set pitch 0.8
set output build/layout/slice

# Devices on the quiet nets
# Short contacts and single vias keep the drain and source strips from facing each other over
# their whole width. Raised strips go down to their track on Metal4 (moved aside by the offset),
# a split puts a Metal2 stub of its net between a device's two strips, and a tied quad joins
# its dummy gates to their source strips in place.
set contacts {
    xmf {diffcov 30 viasrc 1 viadrn 1}
    xpair {diffcov 30 viasrc 1 viadrn 1}
    xmaz1 {viasrc 1 viadrn 1}
    xmaz2 {viasrc 1 viadrn 1}
}
set raised {xmaz1 {out1 1.0} xmaz2 {out3 -1.0} xpair {out1 0 out3 0}}
set splits {xmf b}
set tied {xpair}

# Drawing helpers
proc snap {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]]um [snap [expr {min($y1,$y2)}]]um \
        [snap [expr {max($x1,$x2)}]]um [snap [expr {max($y1,$y2)}]]um
    paint $layer
}

proc vwire {layer x y1 y2 {w 0.2}} {
    set left [snap [expr {$x - $w/2}]]
    rect $layer $left $y1 [expr {$left + $w}] $y2
}
proc hwire {layer y x1 x2 {w 0.3}} {
    set bottom [snap [expr {$y - $w/2}]]
    rect $layer $x1 $bottom $x2 [expr {$bottom + $w}]
}

proc pad {layer x y wx wy} {rect $layer [expr {$x - $wx/2}] [expr {$y - $wy/2}] [expr {$x + $wx/2}] [expr {$y + $wy/2}]}

proc via {n x y} {
    # contact cuts only come out whole on a 10 nm grid
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    switch $n {
        2 {pad metal2 $x $y 0.3 0.4; pad metal3 $x $y 0.4 0.4}
        3 {pad metal3 $x $y 0.4 0.4; pad metal4 $x $y 0.3 0.4}
        4 {pad metal4 $x $y 0.3 0.4; pad metal5 $x $y 0.4 0.4}
        5 {pad metal5 $x $y 0.82 0.82; pad metal6 $x $y 1.64 1.64; pad via5 $x $y 0.62 0.62; return}
    }
    pad via$n $x $y 0.2 0.2
}

proc centre {label} {
    findlabel $label
    set b [box values]
    return [list [expr {([lindex $b 0] + [lindex $b 2])/2}] [expr {([lindex $b 1] + [lindex $b 3])/2}]]
}

# Pins go to a track of their net in the channel above (gates) or below (the rest) their row
set pins {}
proc pin {side net x y layer} {lappend ::pins [list $side.$::row $net $x $y $layer]}

# MOS with a guard ring tied to its body; strips and gates list the nets from left to right
proc mos {name type w l strips gates body x y} {
    set nf [llength $gates]
    box values ${x}um ${y}um ${x}um ${y}um
    # The kit's spacings put the guard ring within the implant rules of thick-oxide gates
    # where there is no bottom contact, and a poly contact too near a 0.3 um wide strip.
    set extra [expr {[dict exists $::contacts $name] ? [dict get $::contacts $name] : {}}]
    magic::gencell sg13g2::sg13_$type $name w $w l $l nf $nf guard 1 botc 0 viagl 100 \
        diff_gate_space 0.32 diff_tap_space 0.5 gate_to_polycont 0.3 {*}$extra
    if {$nf == 1} {set labels {D S G}} else {set labels {D0 S1 G0}}
    lassign [centre $name/[lindex $labels 0]] xd yd
    set step [expr {[lindex [centre $name/[lindex $labels 1]] 0] - $xd}]
    lassign [centre $name/[lindex $labels 2]] xg yg
    lassign [instance list abutment $name] llx lly urx ury
    set k 0
    foreach net $strips {
        set x [expr {$xd + $k*$step}]
        if {[dict exists $::raised $name] && [dict exists [dict get $::raised $name] $net]} {
            pin sd $net $x $yd [list stack [dict get $::raised $name $net]]
        } else {
            pin sd $net $x $yd [expr {[dict exists $::splits $name] ? "narrow" : "metal2"}]
        }
        # a 0.3 um strip gets too little Metal1 for the area rule
        if {$w < 0.35} {rect metal1 [expr {$x - 0.15}] [expr {$yd + 0.1}] [expr {$x + 0.15}] [expr {$yd - 0.26}]}
        incr k
    }
    # the split ends its stub 0.4 um clear of the gate contact
    if {[dict exists $::splits $name]} {
        lappend ::pins [list sd.$::row [dict get $::splits $name] [expr {$xd + $step/2}] [expr {min($yd + 0.45, $yg - 0.4)}] split]
    }
    set k 0
    foreach net $gates {if {$net ne "-"} {pin gate $net [expr {$xg + $k*$step}] $yg metal2}; incr k}
    pin sd $body $llx [expr {$lly + 0.3}] metal2
    return [expr {$urx - $llx}]
}

# Plain device: one strip each side
proc fet {name type w l ng d g s body x y} {
    set strips {}
    set gates {}
    for {set k 0} {$k <= $ng} {incr k} {lappend strips [expr {$k % 2 ? $s : $d}]}
    for {set k 0} {$k < $ng} {incr k} {lappend gates $g}
    return [mos $name $type [expr {double($w)/$ng}] $l $strips $gates $body $x $y]
}

# Two devices A and B on a common source, dummy-A-A-B-B-B-B-A-A-dummy; the outer strips are
# the source, so each dummy has all its terminals on it and drops out of the match
proc quad {name type size da ga db gb source body x y} {
    lassign $size w l ng
    set strips [list $source $source]
    set dummy [expr {$name in $::tied ? "-" : $source}]
    set gates [list $dummy]
    for {set k 0} {$k < $ng/4} {incr k} {
        lappend strips $da $source $db $source $db $source $da $source
        lappend gates $ga $ga $gb $gb $gb $gb $ga $ga
    }
    lappend strips $source
    lappend gates $dummy
    set width [mos $name $type [expr {double($w)/$ng}] $l $strips $gates $body $x $y]
    # dummy gates tied to the outer strips
    if {$dummy eq "-"} {
        lassign [centre $name/D0] xd yd
        lassign [centre $name/G0] xg yg
        set step [expr {[lindex [centre $name/S1] 0] - $xd}]
        set xe [expr {$xd + (2*$ng + 2)*$step}]
        foreach {xs xgate} [list $xd $xg $xe [expr {$xe - $step/2}]] {
            rect metal2 [expr {$xs - 0.1}] [expr {$yd - 0.15}] [expr {$xs + 0.1}] [expr {$yg + 0.145}]
            rect metal2 $xs [expr {$yg - 0.3}] $xgate [expr {$yg + 0.145}]
        }
    }
    return $width
}

# cmim with both plates taken down on Metal4, the top plate past its right side
proc cmim {name w l top bottom x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    # The generator insets its TopVia1 contact 0.2 um, which leaves no room for a cut under
    # 2 um; with no inset a 1.14 um wide MIM still holds one cut with 0.36 um around it.
    if {$w < 2 || $l < 2} {
        magic::gencell sg13g2::cap_cmim $name w $w l $l wmin 1.14 lmin 1.14 cap_surround 0
    } else {
        magic::gencell sg13g2::cap_cmim $name w $w l $l
    }
    lassign [instance list abutment $name] llx lly urx ury
    set xb [expr {$llx + 0.5}]
    rect metal5 $llx $lly [expr {$llx + 1.0}] [expr {$lly - 2.2}]
    via 4 $xb [expr {$lly - 1.9}]
    pin sd $bottom $xb [expr {$lly - 1.9}] metal4
    set xt [expr {$urx + 2.4}]
    set yc [expr {($lly + $ury)/2}]
    rect metal6 [expr {($llx + $urx)/2}] [expr {$yc - 0.82}] [expr {$xt + 1.0}] [expr {$yc + 0.82}]
    rect metal6 [expr {$xt - 1.0}] [expr {$yc + 0.82}] [expr {$xt + 1.0}] [expr {$lly - 2.6}]
    via 5 $xt [expr {$lly - 1.6}]
    rect metal5 [expr {$xt - 0.41}] [expr {$lly - 2.6}] [expr {$xt + 0.41}] [expr {$lly - 1.2}]
    via 4 $xt [expr {$lly - 2.3}]
    pin sd $top $xt [expr {$lly - 2.3}] metal4
    return [expr {$xt + 1.0 - $llx}]
}

# Nets of an entry below and above its row
proc nets {entry} {
    set a [lrange $entry 2 end]
    switch [lindex $entry 0] {
        fet {lassign $a type w l ng d g s body; return [list [list $d $s $body] [list $g]]}
        quad {lassign $a type size da ga db gb source body; return [list [list $da $db $source $body] [concat $ga $gb [expr {[lindex $entry 1] in $::tied ? {} : $source}]]]}
        cmim {lassign $a w l top bottom; return [list [list $bottom $top] {}]}
    }
}

proc comparator {name} {
    return [lrange [dict get $::comparator $name] 0 2]
}

# Rows, bottom first; each entry is a command and its arguments without the place
set rows [subst {
    {
        {fet xmb1_s hv_nmos 0.3 4 1 s_bottom ms_b vss vss}
        {fet xmb8_s hv_nmos 3 0.45 1 s_stack ms_b vss vss}
        {fet xmb7_s hv_nmos 3 0.45 1 s_gate vdda s_stack vss}
        {fet xmb3_s hv_nmos 2 0.45 1 s_bottom s_gate vin vss}
        {fet xmb5_s hv_nmos 0.5 0.45 1 s_pass ms s_bottom vss}
        {fet xmb6_s hv_pmos 0.5 0.4 1 s_pass s_gate s_top s_top}
        {fet xmb4_s hv_pmos 2 0.4 1 s_gate s_pass s_top s_top}
        {fet xmb2_s hv_pmos 1 0.4 1 vdda s_gate s_top s_top}
        {cmim xcb_s 11.49 11.49 s_top s_bottom}
        {cmim xcb_r 11.49 11.49 r_top r_bottom}
        {fet xmb2_r hv_pmos 1 0.4 1 vdda fbsw_gate r_top r_top}
        {fet xmb4_r hv_pmos 2 0.4 1 fbsw_gate r_pass r_top r_top}
        {fet xmb6_r hv_pmos 0.5 0.4 1 r_pass fbsw_gate r_top r_top}
        {fet xmb5_r hv_nmos 0.5 0.45 1 r_pass fbsw r_bottom vss}
        {fet xmb3_r hv_nmos 2 0.45 1 r_bottom fbsw_gate ramp vss}
        {fet xmb7_r hv_nmos 3 0.45 1 fbsw_gate vdda r_stack vss}
        {fet xmb8_r hv_nmos 3 0.45 1 r_stack fbsw_b vss vss}
        {fet xmb1_r hv_nmos 0.3 4 1 r_bottom fbsw_b vss vss}
    }
    {
        {fet xmnb hv_nmos [comparator xmnb] pb nbias vss vss}
        {fet xmpb hv_pmos [comparator xmpb] pb pb vdda vdda}
        {fet xmpt hv_pmos [comparator xmpt] tail pb vdda vdda}
        {quad xpair hv_pmos {[comparator pair]} out1 gi out3 gr tail vdda}
        {quad xmirror hv_nmos {[comparator mirror]} out1 out3 out3 out3 vss vss}
        {fet xmn5 hv_nmos [comparator xmn5] vss out1 out2 vss}
        {fet xmp5 hv_pmos [comparator xmp5] vdda pb out2 vdda}
        {fet xmn6 hv_nmos [comparator xmn6] cmp out2 vss vss}
        {fet xmp6 hv_pmos [comparator xmp6] cmp out2 vddl vddl}
        {fet xml1n hv_nmos 0.5 0.45 1 late_b fbsw_b vss vss}
        {fet xml1p hv_pmos 1 0.45 1 late_b fbsw_b vdda vdda}
        {fet xml2n hv_nmos 0.5 0.45 1 late late_b vss vss}
        {fet xml2p hv_pmos 1 0.45 1 late late_b vdda vdda}
    }
    {
        {fet xmf hv_nmos 4 0.45 1 vcomp fbsw_gate ramp vss}
        {fet xmfd hv_nmos 0.2 0.45 1 vcomp late_b vcomp vss}
        {cmim xccomp 1.14 2.15 vcomp late}
        {fet xms2n hv_nmos 2 0.45 1 b sadc2 ramp vss}
        {fet xms2p hv_pmos 4 0.4 1 b sadc2_b ramp vdda}
        {fet xms1n hv_nmos 4 0.45 1 b sadc1 vref vss}
        {fet xms1p hv_pmos 8 0.4 1 b sadc1_b vref vdda}
        {fet xmaz2 hv_nmos [comparator xmaz] out3 az gr vss}
        {fet xmdz2 hv_nmos [comparator xmdz] gr az_b gr vss}
        {fet xmdz1 hv_nmos [comparator xmdz] gi az_b gi vss}
        {fet xmaz1 hv_nmos [comparator xmaz] gi az out1 vss}
        {fet xms hv_nmos 4 0.45 1 vin s_gate p vss}
        {fet xmr hv_nmos 2 0.45 1 p mr vref vss}
        {fet xmrp hv_pmos 2 0.4 1 p mr_b vref vdda}
    }
}]

cellname rename (UNNAMED) slice
load slice

# Tracks of a channel, bottom up, in the channel's own order where it has one
set tracks {}
set order {}
proc channel {name nets base} {
    if {[dict exists $::orders $name]} {
        set first [lmap net [dict get $::orders $name] {expr {$net in $nets || $net eq {-} ? $net : [continue]}}]
        set nets [concat $first [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
    }
    set y [expr {$base + 0.6}]
    foreach net $nets {
        if {$net eq "-"} {set y [expr {$y + $::pitch}]; continue}
        dict set ::tracks $name/$net $y
        dict lappend ::order $net $name
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y + 0.4}]
}

# Metal4 verticals, kept to find a free place for each trunk
set verticals {}
proc vertical {net x y1 y2} {
    lappend ::verticals [list $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
    vwire metal4 $x $y1 $y2 0.3
}
proc free {net x y1 y2} {
    foreach {v} $::verticals {
        lassign $v other xo lo hi
        if {$other ne $net && abs($xo - $x) < $::pitch - 0.01 && $lo < $y2 + 0.5 && $hi > $y1 - 0.5} {return 0}
        if {$other in {gi gr} && $net ni {gi gr} && $x > [lindex $::quiet 0] && $x < [lindex $::quiet 1] && $lo < $y2 && $hi > $y1} {return 0}
    }
    return 1
}

# Stubs from the pins to their tracks
set reach {}
proc connect {} {
    foreach p $::pins {
        lassign $p channel net x y layer
        set yt [dict get $::tracks $channel/$net]
        if {$layer eq "metal2"} {
            vwire metal2 $x $y $yt
            via 2 $x $yt
        } elseif {$layer in {split narrow}} {
            # narrow pads beside a split, which ends just past its track
            vwire metal2 $x $y [expr {$layer eq "split" ? $yt - 0.35 : $yt}]
            pad metal2 $x $yt 0.2 0.3
            pad metal3 $x $yt 0.3 0.4
            pad via2 $x $yt 0.2 0.2
        } elseif {[lindex $layer 0] eq "stack"} {
            # the larger Metal2 pad meets the area rule on a single-via strip
            pad metal2 $x $y 0.3 0.5
            via 2 $x $y
            via 3 $x $y
            set x2 [expr {$x + [lindex $layer 1]}]
            hwire metal4 $y $x $x2 0.4
            vertical $net $x2 $y $yt
            via 3 $x2 $yt
            set x $x2
        } else {
            vertical $net $x $y $yt
            via 3 $x $yt
        }
        dict lappend ::reach $channel/$net $x
    }
    set ::pins {}
}

# Device rows, bottom first, each between the channel of its strips and bodies and that of its gates
set gap 2.6
set x0 5
set y 0
set row 0
foreach entries $rows {
    set below {}
    set above {}
    foreach entry $entries {
        lassign [nets $entry] sd gate
        foreach net $sd {if {$net ni $below} {lappend below $net}}
        foreach net $gate {if {$net ni $above} {lappend above $net}}
    }
    set ybody [expr {[channel sd.$row $below $y] + 2.8}]
    set x $x0
    set height 0
    foreach entry $entries {
        set w [{*}$entry $x $ybody]
        lassign [instance list abutment [lindex $entry 1]] llx lly urx ury
        set height [expr {max($height, $ury - $lly)}]
        set x [expr {$x + $w + $gap}]
    }
    set y [channel gate.$row $above [expr {$ybody + $height + 0.6}]]
    connect
    incr row
}

# Capacitor array above the rows
set columns [llength [lindex $array 0]]
set dummy 5
set plate [expr {$unit + 1.2}]
set small [expr {$dummy + 1.2}]
set xl [expr {$x0 + 3.0}]
set x [expr {$xl + $small}]
for {set k 0} {$k <= $columns} {incr k} {
    set n [expr {[dict exists $lines $k] ? [llength [dict get $lines $k]] : 0}]
    set width [expr {$n ? 2.4 + 2.2*$n - 1.2 : 1.2}]
    set xgap($k) [expr {$x + $width/2}]
    set n 0
    if {[dict exists $lines $k]} {
        foreach net [dict get $lines $k] {if {$net ne "-"} {dict set line $k $net [expr {$x + 1.7 + 2.2*$n}]}; incr n}
    }
    set x [expr {$x + $width}]
    if {$k < $columns} {set xcol($k) $x; set x [expr {$x + $plate}]}
}
set xr $x

# the channel below the array takes the lines down on Metal4
set row cap
set ya [expr {[channel sd.cap [lsort -unique [lsearch -all -inline -not [concat vss {*}[dict values $lines]] -]] $y] + 3.0}]
set ydummy [expr {$ya + 7.2}]
set yrow(2) [expr {$ydummy + $small + 1.2}]
set yrow(1) [expr {$yrow(2) + $plate + 1.2}]
set yrow(0) [expr {$yrow(1) + $plate + 1.2}]
set ytop [expr {$yrow(0) + $plate + 1.2}]
set yring [expr {$ytop + $small + 1.0}]
set ylow [expr {$yrow(2) + $plate/2}]

dict for {k nets} $line {
    dict for {net xc} $nets {
        rect metal5 [expr {$xc - 0.5}] [expr {$ydummy - 1.2}] [expr {$xc + 0.5}] [expr {$ylow + 3.4}]
        via 4 $xc [expr {$ydummy - 0.9}]
        pin sd $net $xc [expr {$ydummy - 0.9}] metal4
    }
}

# Units
# TopVia1 in a channel gap takes a dummy's top plate to its bottom one
proc jumper {xfrom xv y xplate} {
    rect metal6 $xfrom [expr {$y - 0.82}] [expr {$xv + 0.82}] [expr {$y + 0.82}]
    rect metal5 [expr {$xv - 0.41}] [expr {$y - 1.0}] $xplate [expr {$y + 1.0}]
    via 5 $xv $y
}
set core {}
set r 0
foreach types $array {
    set c 0
    foreach type $types {
        lassign [dict get $plates $type] top bottom
        lassign [lindex $drops $c] kb kt
        if {$type in {R S}} {lappend core $c}
        set x $xcol($c)
        set xm [expr {$x + $plate/2}]
        set y1 $yrow($r)
        set y2 [expr {$y1 + $plate}]
        set yc [expr {$y1 + $plate/2}]
        switch $type {
            D {
                rect metal5 $x $y1 [expr {$x + $plate}] $y2
                rect metal6 [expr {$x + 0.8}] [expr {$y1 + 0.8}] [expr {$x + $plate - 0.8}] [expr {$y2 - 0.8}]
                via 5 $xm $yc
            }
            T {
                lassign $trim w l
                set yt [expr {$l > $unit ? $y1 : $yc - $l/2 - 0.6}]
                box values [expr {$xm - $w/2 - 0.6}]um ${yt}um [expr {$xm - $w/2 - 0.6}]um ${yt}um
                magic::gencell sg13g2::cap_cmim xtrim w $w l $l
                rect metal5 $x $y1 [expr {$x + $plate}] $y2
            }
            U {
                rect metal5 $x $y1 [expr {$x + $plate}] $y2
            }
            default {
                box values ${x}um ${y1}um ${x}um ${y1}um
                magic::gencell sg13g2::cap_cmim x$type$r$c w $unit l $unit
            }
        }
        if {$type in {P C}} {
            jumper $xm $xgap($kb) [expr {$yc + 2.8}] [expr {$kb > $c ? $x + $plate - 0.5 : $x + 0.5}]
        }

        # plate to plate down the column, where the unit below has the same nets
        if {$r < 2} {
            lassign [dict get $plates [lindex $array [expr {$r + 1}] $c]] below_top below_bottom
            if {$bottom eq $below_bottom} {rect metal5 $x [expr {$y1 - 1.4}] [expr {$x + $plate}] [expr {$y1 + 0.5}]}
            if {$top eq $below_top} {rect metal6 [expr {$xm - 1.0}] [expr {$y1 - 2.2}] [expr {$xm + 1.0}] [expr {$yc}]}
        }

        # the lowest unit takes its plates to the lines of its channels
        if {$r == 2} {
            set xb [dict get $line $kb $bottom]
            set xt [dict get $line $kt $top]
            set edge [expr {$xb > $xm ? $x + $plate - 0.5 : $x + 0.5}]
            rect metal5 $edge [expr {$yc - 1.0}] [expr {$xb + ($xb > $xm ? 0.5 : -0.5)}] [expr {$yc + 1.0}]
            set yt [expr {$kb == $kt ? $yc + 2.8 : $yc - 2.8}]
            set inside [expr {$xt > $xm ? $x + $plate - 1.0 : $x + 1.0}]
            rect metal6 $inside [expr {$yt - 0.82}] $xt [expr {$yt + 0.82}]
            via 5 $xt $yt
        }

        # B on Metal4 under the bottom plates on VCOMP and under the VCOMP line
        # The shield stays within the Metal5 above it, because B in the gaps between units
        # faces the top plates on GR.
        if {$type in {R C}} {
            set xv [dict get $line $kb vcomp]
            set xb [dict get $line $kb b]
            rect metal4 $x $y1 [expr {$x + $plate}] $y2
            if {$r > 0 && [lindex $array [expr {$r - 1}] $c] in {R C}} {
                rect metal4 [expr {$xm - 0.8}] [expr {$y2 - 0.1}] [expr {$xm + 0.8}] [expr {$y2 + 1.3}]
            }
            if {$r == 2} {
                set edge [expr {$xb > $xm ? $x + $plate - 0.5 : $x + 0.5}]
                rect metal4 [expr {min($edge, $xb - 0.5)}] [expr {$yc - 0.9}] [expr {max($edge, $xb + 0.5)}] [expr {$yc + 0.9}]
                rect metal4 [expr {$xv - 0.5}] [expr {$ydummy + 0.3}] [expr {$xv + 0.5}] [expr {$ylow + 3.4}]
                rect metal4 [expr {$xb - 0.5}] [expr {$ydummy + 0.3}] [expr {$xb + 0.5}] [expr {$yc + 2.0}]
                via 4 $xb [expr {$yc + 1.5}]
            }
        }
        incr c
    }
    incr r
}

# Dummies
# Around CS and CR they are MIM units shorted to a ring of Metal5 and TopMetal1 on vss. Beside
# and beyond the CH columns they are plates without a MIM on B, so that the top plates of CH
# (VCOMP) face B and not ground.
set outer [expr {$xr + $small}]
proc plates {x y w l} {
    rect metal5 $x $y [expr {$x + $w + 1.2}] [expr {$y + $l + 1.2}]
    rect metal6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + $w + 0.4}] [expr {$y + $l + 0.4}]
    via 5 [expr {$x + ($w + 1.2)/2}] [expr {$y + ($l + 1.2)/2}]
}
proc dummy {name x y w l} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
}
proc tab {x1 y1 x2 y2} {
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 $x1 $y1 $x2 $y2
}
set places [list [list $xl $dummy -]]
for {set c 0} {$c < $columns} {incr c} {lappend places [list $xcol($c) $unit $c]}
lappend places [list $xr $dummy -]
foreach place $places {
    lassign $place x w c
    set xm [expr {$x + ($w + 1.2)/2}]
    if {$c ni $core} {
        plates $x $ydummy $w $dummy
        plates $x $ytop $w $dummy
        rect metal5 [expr {$xm - 1.0}] [expr {$ydummy + 1.0}] [expr {$xm + 1.0}] [expr {$yrow(2) + 1.0}]
        rect metal5 [expr {$xm - 1.0}] [expr {$ytop + 1.0}] [expr {$xm + 1.0}] [expr {$yrow(0) + $plate - 1.0}]
    } else {
        dummy xdb$c $x $ydummy $w $dummy
        tab [expr {$xm - 1.0}] [expr {$ya + 1.0}] [expr {$xm + 1.0}] [expr {$ydummy + 1.0}]
        dummy xdt$c $x $ytop $w $dummy
        tab [expr {$xm - 1.0}] [expr {$ytop + $small - 1.0}] [expr {$xm + 1.0}] [expr {$yring + 1.0}]
    }
}
set last [expr {$columns - 1}]
for {set r 0} {$r < 3} {incr r} {
    set yc [expr {$yrow($r) + $plate/2}]
    plates $xl $yrow($r) $dummy $unit
    rect metal5 [expr {$xl + 1.0}] [expr {$yc - 1.0}] [expr {$xcol(0) + 1.0}] [expr {$yc + 1.0}]
    plates $xr $yrow($r) $dummy $unit
    rect metal5 [expr {$xcol($last) + $plate - 1.0}] [expr {$yc - 1.0}] [expr {$xr + 1.0}] [expr {$yc + 1.0}]
}
tab [expr {$xl - 3.0}] $ya [expr {$outer + 3.0}] [expr {$ya + 2.0}]
tab [expr {$xl - 3.0}] $yring [expr {$outer + 3.0}] [expr {$yring + 2.0}]
tab [expr {$xl - 3.0}] $ya [expr {$xl - 1.0}] [expr {$yring + 2.0}]
tab [expr {$outer + 1.0}] $ya [expr {$outer + 3.0}] [expr {$yring + 2.0}]
foreach {xv yv} [list [expr {$xl - 2.0}] [expr {$ya + 1.0}] [expr {$xl - 2.0}] [expr {$yring + 1.0}] \
        [expr {$outer + 2.0}] [expr {$ya + 1.0}] [expr {$outer + 2.0}] [expr {$yring + 1.0}]] {
    via 5 $xv $yv
}
via 4 [expr {$xl + 2.0}] [expr {$ya + 1.0}]
pin sd vss [expr {$xl + 2.0}] [expr {$ya + 1.0}] metal4
connect

# Trunks on Metal4 join the tracks of a net across channels, each as near the middle of its pins
# as the other verticals let it
# Some are placed by hand. GR and GI run over their AZ dummies, between the array's B and VCOMP
# drops, and no other trunk comes within 3 um of them (quiet). VCOMP runs at the left edge, away
# from every net that moves, and B, the ramp, VIN and the first stage's outputs keep clear of all
# three. A hand-placed trunk that meets another vertical stops the script.
set fixed {gr 49.2 gi 55.2 vcomp 3.0 b 27.1 ramp 14.2 out3 32.8 out1 62.3 vin 66.6}
set quiet {46.2 58.2}
set first [dict filter $order script {net channels} {dict exists $fixed $net}]
set order [dict merge $first $order]
dict for {net channels} $order {
    if {[llength $channels] < 2} continue
    set xs {}
    set ys {}
    foreach c $channels {
        lappend xs {*}[dict get $reach $c/$net]
        lappend ys [dict get $tracks $c/$net]
    }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    set middle [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    if {[dict exists $fixed $net]} {
        set xt [dict get $fixed $net]
        if {![free $net $xt $lo $hi]} {error "trunk of $net at $xt is not free"}
    } else {
        for {set n 0} {$n < 400} {incr n} {
            set xt [expr {round(($middle + ($n % 2 ? 1 : -1) * (($n + 1)/2) * $pitch) * 100) / 100.0}]
            if {[free $net $xt $lo $hi]} break
        }
    }
    vertical $net $xt $lo $hi
    foreach c $channels {
        via 3 $xt [dict get $tracks $c/$net]
        dict lappend reach $c/$net $xt
    }
}

# B's track runs on beside VCOMP's, so that B lies between VCOMP and the ramp over their whole length
dict lappend reach sd.2/b {*}[dict get $reach sd.2/vcomp]

# B on Metal2 under the VCOMP track of the array's channel
set xs [dict get $reach sd.cap/vcomp]
set yv [dict get $tracks sd.cap/vcomp]
set yb [dict get $tracks sd.cap/b]
set lo [tcl::mathfunc::min {*}$xs]
set hi [tcl::mathfunc::max {*}$xs]
# The strip stops short of GR, because its edge would face the GR track above VCOMP.
set gaps [dict get $reach sd.cap/gr]
set pieces [list [expr {$lo - 0.6}] [expr {[tcl::mathfunc::min {*}$gaps] - 1.0}] [expr {[tcl::mathfunc::max {*}$gaps] + 1.0}] [expr {$hi + 0.6}]]
foreach {left right} $pieces {
    if {$right - $left < 2.0} continue
    rect metal2 $left [expr {$yb - 0.3}] $right [expr {$yv + 0.2}]
    foreach x [dict get $reach sd.cap/b] {if {$x > $left + 0.3 && $x < $right - 0.3} {via 2 $x $yb}}
}

dict for {key xs} $reach {
    hwire metal3 [dict get $tracks $key] [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.4
}

# Ports and probed nets, labelled on their lowest track
set ports {vin ramp vref nbias ms ms_b mr mr_b az az_b fbsw fbsw_b sadc1 sadc1_b sadc2 sadc2_b cmp vdda vddl vss}
set probed {p gi gr vcomp b fbsw_gate out1 out2}
foreach net [concat $ports $probed] {
    set key [lindex [dict get $order $net] 0]/$net
    set xt [tcl::mathfunc::min {*}[dict get $reach $key]]
    set yt [dict get $tracks $key]
    box values ${xt}um ${yt}um ${xt}um ${yt}um
    label $net c metal3
    if {$net in $ports} {
        select area label
        port make
    }
}

select top cell
puts "slice [box values]"
file mkdir [file dirname $output]
gds write $output.gds
quit -noprompt
