set kit sky130::sky130_fd_pr__
set pitch 0.8
set linepitch 0.8
set gap 0.8
file mkdir build/layout

# slow bias nets keep to their own side of every channel and band, behind the rails
set slow {pref nref vbnk vbpk ctl vbn vbp vbnc vbpc vpcf vncf vtc vbus ref}
set rails {vss vdd}
set guarded {}

proc kinds {nets} {
    list [lmap n $nets {expr {$n in $::slow || $n in $::rails ? [continue] : $n}}] \
        [lmap n $nets {expr {$n in $::rails ? $n : [continue]}}] \
        [lmap n $nets {expr {$n in $::slow ? $n : [continue]}}]
}

proc shielded {nets} {
    lassign [kinds $nets] signal rail bias
    concat $signal $rail $bias
}

# in a column of bias-gated devices the bias tracks go nearest the gates, then the
# rails, so that the rail stands between the signal tracks and both
proc inward {nets} {
    lassign [kinds $nets] signal rail bias
    concat $bias $rail $signal
}

proc q {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

proc pad {layer x y s {t ""}} {
    if {$t eq ""} {set t $s}
    set x [q $x]
    set y [q $y]
    set h [expr {$s / 2.0}]
    set v [expr {$t / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
}

# cell state: columns with a channel of metal-3 tracks on their right (a high
# net's in metal 4, - an empty slot), one metal-4 line per net in a band above them

proc begin {name} {
    load $name
    set ::cell $name
    set ::nextx 0
    set ::top 0
    set ::stubs {}
    set ::tracks [dict create]
    set ::incolumn 0
    set ::heights {}
    set ::first {}
    set ::order {}
    set ::high {}
}

proc column {{well n} {order {}} {high {}} {sort shielded}} {
    close_column
    set ::sort $sort
    set ::order $order
    set ::high $high
    set ::colx $::nextx
    set ::coly 0
    set ::colstart 0
    set ::colright $::nextx
    set ::well $well
    set ::incolumn 1
    if {[info exists ::lifts]} {skip [lindex $::lifts [llength $::heights]]}
    set ::overy $::coly
}

# a short column starts higher, so its wires to the band stay short
proc skip {h} {
    set ::coly [expr {$::coly + $h}]
    set ::colstart $::coly
}

proc stub {net x y layer} {lappend ::stubs [list $net $x $y $layer]}

proc grow {right top} {
    if {$right > $::colright} {set ::colright $right}
    set ::coly $top
}

proc close_column {} {
    if {!$::incolumn} return
    set ::incolumn 0
    lappend ::heights [expr {$::coly - $::colstart}]
    if {$::well eq "p"} {
        rect nwell [expr {$::colx - 0.4}] [expr {$::colstart - 0.4}] [expr {$::colright + 0.2}] [expr {$::coly - 0.6}]
    }
    set x0 [expr {$::colright + 0.8}]
    set nets $::order
    foreach s $::stubs {
        if {[lindex $s 0] ni $nets} {lappend nets [lindex $s 0]}
    }
    set nets [$::sort $nets]
    set ::channel [dict create]
    set ::joins {}
    foreach net $nets {
        if {$net eq "-"} continue
        set xt [expr {$x0 + [lsearch $nets $net] * $::pitch}]
        dict set ::channel $net $xt
        set ys {}
        foreach s $::stubs {
            lassign $s n x y layer
            if {$n ne $net} continue
            lappend ys $y
            if {$layer eq "m2"} {
                rect m2 $x [expr {$y - 0.1}] $xt [expr {$y + 0.1}]
                pad via2 $xt $y 0.34 0.4
                if {$net in $::high} {
                    rect m3 [expr {$xt - 0.2}] [expr {$y - 0.25}] [expr {$xt + 0.2}] [expr {$y + 0.8}]
                    pad via3 $xt [expr {$y + 0.55}] 0.34 0.4
                }
            } else {
                rect m4 $x [expr {$y - 0.15}] $xt [expr {$y + 0.15}]
                pad via3 $xt $y 0.34 0.4
            }
        }
        set ys [lsort -real $ys]
        foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
            if {$b - $a < 1.2} {
                rect m2 [expr {$xt - 0.17}] $a [expr {$xt + 0.17}] $b
                lappend ::joins [list $xt $a $b]
            }
        }
        dict lappend ::tracks $net [list $xt [lindex $ys 0] [lindex $ys end] [expr {$net in $::high ? "m4" : "m3"}]]
    }
    set ::laststubs $::stubs
    set ::stubs {}
    set ::nextx [expr {$x0 + [llength $nets] * $::pitch + 1.2}]
    if {$::coly > $::top} {set ::top $::coly}
}

proc place {type name args} {
    box [q $::colx]um [q $::coly]um [q $::colx]um [q $::coly]um
    magic::gencell $::kit$type $name {*}$args
    set fb [cellname list property [instance list celldef $name] FIXED_BBOX]
    lmap v $fb {expr {$v * 0.005}}
}

# one transistor: fingers joined by a gate bar on top (metal 1), drains and sources by metal-2
# bars across the diffusion, body from the ring; a strip has metal only under its bar, which
# keeps the swinging drains apart from the gate and the other strips

proc mos {type name w l nf d g s b} {
    # fingers of 7 um at least, or one finger: each takes its schematic device's model bin
    if {$w < 7 && $nf > 1} {
        set total [expr {$w * $nf}]
        set nf [expr {max(1, int($total / 7))}]
        set w [q [expr {$total / $nf}]]
    }
    set cover [expr {min(100, int(ceil(120.0 / $w)))}]
    lassign [place $type $name w $w l $l nf $nf viagb 100 viasrc 0 viadrn 0 diffcov $cover] fl fb fr ft
    set xc [expr {$::colx - $fl}]
    set yc [expr {$::coly - $fb}]
    set rr [expr {$xc + $fr}]
    set dx [expr {$l + 0.29}]
    set g2p [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set yg [expr {$yc + $w / 2.0 + $g2p}]
    set x0 [expr {$xc - ($nf - 1) * $dx / 2.0}]
    rect m1 [expr {$x0 - 0.2}] [expr {$yg - 0.115}] [expr {$rr + 0.73}] [expr {$yg + 0.115}]
    set yb [expr {2 * $yc - $yg}]
    rect m1 [expr {$x0 - 0.2}] [expr {$yb - 0.115}] [expr {2 * $xc - $x0 + 0.2}] [expr {$yb + 0.115}]
    pad via1 [expr {$rr + 0.6}] $yg 0.26 0.32
    stub $g [expr {$rr + 0.6}] $yg m2
    set bar [expr {min($w / 4.0, 0.3)}]
    foreach net [list $d $s] y [list [expr {$yc + $bar}] [expr {$yc - $bar}]] k0 {0 1} {
        for {set k $k0} {$k <= $nf} {incr k 2} {
            pad via1 [expr {$xc + ($k - $nf / 2.0) * $dx}] $y 0.26 0.32
            pad m1 [expr {$xc + ($k - $nf / 2.0) * $dx}] $y 0.37 0.5
            pad mcon [expr {$xc + ($k - $nf / 2.0) * $dx}] $y 0.17 0.17
        }
        stub $net [expr {$xc + ($k0 - $nf / 2.0) * $dx}] $y m2
    }
    # a guarded net's bar crosses the gate over the rail's metal 1
    foreach net [list $d $s] other [list $s $d] y [list [expr {$yc + $bar}] [expr {$yc - $bar}]] k0 {0 1} {
        if {$net ni $::guarded || $other ni $::rails || $bar < 0.3} continue
        for {set j $k0} {$j < $nf} {incr j} {
            set xa [expr {$xc + ($j - $nf / 2.0) * $dx}]
            set xb [expr {$xa + $dx}]
            if {($j - $k0) % 2 == 0} {
                rect m1 [expr {$xa + 0.325}] [expr {$y - 0.25}] [expr {$xb + 0.185}] [expr {$y + 0.25}]
                rect m1 [expr {$xb - 0.185}] $y [expr {$xb + 0.185}] [expr {2 * $yc - $y}]
            } else {
                rect m1 [expr {$xa - 0.185}] [expr {$y - 0.25}] [expr {$xb - 0.325}] [expr {$y + 0.25}]
            }
        }
    }
    pad via1 [expr {$rr - 0.4}] $::coly 0.26 0.32
    stub $b [expr {$rr - 0.4}] $::coly m2
    grow [expr {$rr + 0.75}] [expr {$yc + $ft + $::gap}]
}

proc res {width name l a b body} {
    lassign [place res_high_po_$width $name l $l viagb 100] fl fb fr ft
    set xc [expr {$::colx - $fl}]
    set yc [expr {$::coly - $fb}]
    set ye [expr {$l / 2.0 + 1.0}]
    foreach net [list $a $b] y [list [expr {$yc + $ye}] [expr {$yc - $ye}]] {
        pad via1 $xc $y 0.26 0.32
        stub $net $xc $y m2
    }
    pad via1 [expr {$xc + 0.5}] $::coly 0.26 0.32
    stub $body [expr {$xc + 0.5}] $::coly m2
    grow [expr {$xc + $fr + 0.5}] [expr {$yc + $ft + $::gap}]
}

# series chain of poly resistors side by side, joined by metal-1 bridges
# at alternate ends; only the two ends and the body come out

proc chain {width l nets body} {
    set n [expr {[llength $nets] - 1}]
    set x $::colx
    for {set k 0} {$k < $n} {incr k} {
        box [q $x]um [q $::coly]um [q $x]um [q $::coly]um
        magic::gencell ${::kit}res_high_po_$width r[incr ::chains] l $l viagb 100
        lassign [lmap v [cellname list property [instance list celldef r$::chains] FIXED_BBOX] {expr {$v * 0.005}}] fl fb fr ft
        set xc [expr {$x - $fl}]
        set yc [expr {$::coly - $fb}]
        set ye [expr {$l / 2.0 + 1.0}]
        if {$k > 0} {
            set y [expr {$k % 2 ? $yc - $ye : $yc + $ye}]
            rect m1 $xp [expr {$y - 0.2}] $xc [expr {$y + 0.2}]
        }
        set xp $xc
        set x [expr {$xc + $fr + 0.6}]
    }
    rect m1 [expr {$::colx + 0.2}] [expr {$::coly - 0.115}] [expr {$x - 0.8}] [expr {$::coly + 0.115}]
    set ya [expr {$yc + $ye + 0.6}]
    set yb [expr {$n % 2 ? $yc - $ye : $yc + $ye - 0.6}]
    pad via1 [expr {$::colx - $fl}] $ya 0.26 0.32
    stub [lindex $nets 0] [expr {$::colx - $fl}] $ya m2
    pad via1 $xp $yb 0.26 0.32
    stub [lindex $nets end] $xp $yb m2
    pad via1 [expr {$xp + 0.5}] $::coly 0.26 0.32
    stub $body [expr {$xp + 0.5}] $::coly m2
    grow [expr {$xp + $fr + 0.5}] [expr {$yc + $ft + $::gap}]
}

# mim capacitor: top plate out upwards in metal 4, bottom plate from its strip

proc cap {name w l top bot} {
    if {$w > 30 || $l > 30} {
        set n [expr {int(ceil($w * $l / 900.0))}]
        set side [expr {round(sqrt($w * $l / $n) * 100) / 100.0}]
        for {set k 1} {$k <= $n} {incr k} {cap ${name}_$k $side $side $top $bot}
        return
    }
    # a narrow top contact, since Magic counts metal 4 over the bottom plate as wiring
    lassign [place cap_mim_m3_1 $name w $w l $l ccov 10] fl fb fr ft
    set xc [expr {$::colx - $fl}]
    set yc [expr {$::coly - $fb}]
    set mr [expr {$xc + $fr - 0.2}]
    set xm [expr {$xc + ($fl + $fr) / 2.0}]
    set yt [expr {$yc + $ft + 0.8}]
    rect m4 [expr {$xm - 0.2}] $yc [expr {$xm + 0.2}] [expr {$yt + 0.2}]
    stub $top $xm $yt m4
    stub $bot [expr {$mr + 1.4}] $yc m4
    grow [expr {$mr + 1.66}] [expr {$yt + 1.6}]
}

# a block of capacitors with no channel of its own: each plate joined to the one
# below it, and the top row to the tracks of the column before the block, its top
# plates by a metal-4 line above it, its bottom plates by a metal-2 line under
# them, clear of that column's stubs

proc clear {y x0 lo hi} {
    set busy {}
    foreach s $::laststubs {
        lassign $s net x ys
        if {[dict get $::channel $net] > $x0 - 0.4} {lappend busy [list [expr {$ys - 0.9}] [expr {$ys + 0.9}]]}
    }
    foreach j $::joins {
        lassign $j xt a b
        if {$xt > $x0 - 0.4} {lappend busy [list [expr {$a - 0.9}] [expr {$b + 0.9}]]}
    }
    for {set k 0} {$k < 200} {incr k} {
        set t [expr {$y + ($k % 2 ? -1 : 1) * ($k + 1) / 2 * 0.2}]
        if {$t < $lo || $t > $hi} continue
        set free 1
        foreach b $busy {
            if {$t > [lindex $b 0] && $t < [lindex $b 1]} {set free 0; break}
        }
        if {$free} {return $t}
    }
    error "no clear line for the plates at $y"
}

proc lower {net y} {
    set tr [dict get $::tracks $net]
    set last [lindex $tr end]
    if {$y < [lindex $last 1]} {lset last 1 $y}
    dict set ::tracks $net [lreplace $tr end end $last]
}

proc gap {rows top bot} {
    set xg [dict get $::channel $top]
    set xs [dict get $::channel $bot]
    set below {}
    foreach row $rows {
        set x $::colx
        set k 0
        set last [expr {$row eq [lindex $rows end]}]
        foreach p $row {
            lassign $p name w l
            box [q $x]um [q $::coly]um [q $x]um [q $::coly]um
            magic::gencell ${::kit}cap_mim_m3_1 $name w $w l $l ccov 10
            lassign [lmap v [cellname list property [instance list celldef $name] FIXED_BBOX] {expr {$v * 0.005}}] fl fb fr ft
            set xc [expr {$x - $fl}]
            set yc [expr {$::coly - $fb}]
            set xm [expr {$xc + ($fl + $fr) / 2.0}]
            set yt [expr {$yc + $ft + 0.8}]
            set xb [expr {$xc + $fr + 1.195}]
            # bottoms joined by metal 3 at the far edge, tops by metal 4
            if {[llength $below] > $k} {
                lassign [lindex $below $k] ym yp
                rect m3 [expr {$xc + $fr + 1.145}] [expr {$yp - 0.5}] [expr {$xc + $fr + 1.455}] [expr {$yc + $fb + 0.5}]
                rect m4 [expr {$xm - 0.2}] $ym [expr {$xm + 0.2}] $yc
            }
            lset below $k [list $yc [expr {$yc + $ft}]]
            if {$last} {
                rect m4 [expr {$xm - 0.2}] $yc [expr {$xm + 0.2}] [expr {$yt + 0.15}]
                if {![info exists ys]} {set ys [clear $yc $xs [expr {$yc + $fb + 1.0}] [expr {$yc + $ft - 1.0}]]}
                pad via2 $xb $ys 0.34 0.4
            }
            set x [expr {$xc + $fr + 1.455 + 1.4}]
            incr k
        }
        if {$last} {
            rect m4 $xg [expr {$yt - 0.15}] $xm [expr {$yt + 0.15}]
            pad via3 $xg $yt 0.34 0.4
            rect m2 $xs [expr {$ys - 0.15}] $xb [expr {$ys + 0.15}]
            pad via2 $xs $ys 0.34 0.4
            lower $top $yt
            lower $bot $ys
        }
        grow [expr {$x - 1.4}] [expr {$yt + 1.6}]
    }
}

# a capacitor whose bottom plate is a rail, over the devices of its column

proc over {name w l top bot} {
    set y $::coly
    set ::coly $::overy
    cap $name $w $l $top $bot
    set ::overy $::coly
    set ::coly $y
}

# matched units: order is a string of letters, one unit each, x a dummy;
# every device is split into equal units, each with nf fingers

proc units {order nf devices} {
    set count [dict create]
    foreach c [split $order ""] {dict incr count $c}
    set first [lindex [dict keys $devices] 0]
    foreach c [split $order ""] {
        if {$c eq "x"} {
            lassign [dict get $devices $first] type name w l d g s b
            set n [dict get $count $first]
            set name ${name}_dummy[incr ::dummies]
            set d $b; set g $b; set s $b
        } else {
            lassign [dict get $devices $c] type name w l d g s b
            set n [dict get $count $c]
            set name ${name}_[incr ::unit($name)]
        }
        mos $type $name [q [expr {double($w) / $n / $nf}]] $l $nf $d $g $s $b
    }
}

# inner nets that the cascode bench reads keep their names in the extracted core
set probed {vncf dnfb dnout gn gp dpout}
proc probe {net x y layer} {
    if {$::cell ne "coa" || $net ni $::probed} return
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $net c $layer
}

# band of metal-4 lines, and ports as metal-3 pins at the top edge

proc finish {ports {pins 0}} {
    close_column
    set lines {}
    dict for {net tr} $::tracks {
        if {[llength $tr] > 1} {lappend lines $net}
    }
    foreach net $ports {
        if {![dict exists $::tracks $net]} {
            dict set ::tracks $net [list [list $::nextx $::top $::top]]
            set ::nextx [expr {$::nextx + $::pitch}]
        }
    }
    set span [dict create]
    foreach net $lines {
        set xs [lmap t [dict get $::tracks $net] {lindex $t 0}]
        dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set lines [concat [lmap net $::first {expr {$net in $lines ? $net : [continue]}}] \
        [lsort -command {apply {{a b} {upvar span span
            expr {[lindex [dict get $span $a] 0] < [lindex [dict get $span $b] 0] ? -1 : 1}}}} \
            [lmap net $lines {expr {$net in $::first ? [continue] : $net}}]]]

    # lines share a row where they do not overlap
    set lines [shielded $lines]
    set ends {}
    set floor 0
    set group signal
    foreach net $lines {
        lassign [dict get $span $net] x0 x1
        set kind [expr {$net in $::rails ? "rail" : ($net in $::slow ? "bias" : "signal")}]
        if {$kind ne $group} {
            set group $kind
            set floor [llength $ends]
        }
        set row $floor
        while {$row < [llength $ends] && [lindex $ends $row] > $x0 - 2.0} {incr row}
        if {$row == [llength $ends]} {lappend ends $x1} else {lset ends $row $x1}
        dict set ::row $net $row
    }

    set y0 [expr {$::top + 0.4}]
    set ytop [expr {$y0 + ([llength $ends] + 1) * $::linepitch}]
    foreach net $lines {
        set y [expr {$y0 + ([dict get $::row $net] + 1) * $::linepitch}]
        lassign [dict get $span $net] x0 xp
        foreach t [dict get $::tracks $net] {
            lassign $t x ymin ymax layer
            if {$layer eq "m4"} {
                rect m4 [expr {$x - 0.15}] [expr {$ymin + 0.35}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                if {$pins && $net in $ports && $x == $xp} {pad via3 $x $y 0.34 0.4}
                continue
            }
            rect m3 [expr {$x - 0.17}] [expr {$ymin - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
            pad via3 $x $y 0.34 0.4
        }
        rect m4 [expr {$x0 - 0.8}] [expr {$y - 0.15}] [expr {$xp + 0.2}] [expr {$y + 0.15}]
        if {$net ni $ports} {
            probe $net [expr {$x0 + 0.2}] $y metal4
            continue
        }
        if {$pins} {
            rect m3 [expr {$xp - 0.17}] [expr {$y - 0.2}] [expr {$xp + 0.17}] $ytop
            dict set ::pins($::cell) $net $xp
        }
        box [q [expr {$xp - 0.2}]]um [q [expr {$y - 0.2}]]um [q [expr {$xp + 0.2}]]um [q [expr {$y + 0.2}]]um
        label $net c metal4
        port make
    }

    # a port on one track is labelled on it, or is that track carried up
    dict for {net tr} $::tracks {
        if {$net in $lines} continue
        lassign [lindex $tr 0] x ymin ymax
        if {$net in $ports} {
            set ymax [expr {$pins ? $ytop - 0.2 : max($ymax, $ymin + 1.0)}]
            dict set ::pins($::cell) $net $x
        }
        rect m3 [expr {$x - 0.17}] [expr {$ymin - 0.2}] [expr {$x + 0.17}] [expr {$ymax + 0.2}]
        if {$net ni $ports} {probe $net $x $ymax metal3}
        if {$net in $ports} {
            box [q [expr {$x - 0.2}]]um [q [expr {$ymax - 0.2}]]um [q [expr {$x + 0.2}]]um [q [expr {$ymax + 0.2}]]um
            label $net c metal3
            port make
        }
    }
    set ::ytop($::cell) $ytop
    select top cell
    set ::bbox($::cell) [lmap v [box values] {expr {$v * 0.005}}]
    select clear
}

# a drawn block as one column of its parent, its pins joined from the band

proc block {cell name nets} {
    lassign $::bbox($cell) bl bb
    box [q $::colx]um [q $::coly]um [q $::colx]um [q $::coly]um
    getcell $cell
    identify $name
    set dx [expr {$::colx - $bl}]
    set dy [expr {$::coly - $bb}]
    foreach {port net} $nets {
        set x [expr {[dict get $::pins($cell) $port] + $dx}]
        dict lappend ::tracks $net [list $x [expr {$::ytop($cell) + $dy}] 0]
    }
    lassign $::bbox($cell) bl bb br bt
    grow [expr {$br + $dx}] [expr {$bt + $dy + 1.2}]
}

# aux_p

begin aux_p
column n
units xabbax 1 {a {nfet_01v8 xlm 2 2 mir mir vss vss} b {nfet_01v8 xlo 2 2 out mir vss vss}}
units xabbax 1 {a {nfet_01v8 xsp 4 4 sp vbn vss vss} b {nfet_01v8 xsn 4 4 sn vbn vss vss}}
units xabbax 1 {a {nfet_01v8_lvt xfp 4 0.5 vdd inp sp vss} b {nfet_01v8_lvt xfn 4 0.5 vdd inn sn vss}}
column p
mos pfet_01v8 xtail 4 4 4 tailc vbp vdd vdd
mos pfet_01v8_lvt xtailc 4 0.5 4 tail vbpc tailc vdd
units xabbax 1 {a {pfet_01v8_lvt xpp 8 1 mir sp tail vdd} b {pfet_01v8_lvt xpn 8 1 out sn tail vdd}}
cap xcc 10 10 out vss
set first {inp inn}
finish {inp inn out vbn vbp vbpc vdd vss} 1

# aux_n

begin aux_n
column p
units xabbax 1 {a {pfet_01v8_lvt xlm 4 2 mir mir vdd vdd} b {pfet_01v8_lvt xlo 4 2 out mir vdd vdd}}
units xabbax 1 {a {pfet_01v8 xsp 8 4 sp vbp vdd vdd} b {pfet_01v8 xsn 8 4 sn vbp vdd vdd}}
units xabbax 1 {a {pfet_01v8_lvt xfp 4 0.5 vss inp sp vdd} b {pfet_01v8_lvt xfn 4 0.5 vss inn sn vdd}}
column n
mos nfet_01v8 xtail 4 4 1 tailc vbn vss vss
mos nfet_01v8_lvt xtailc 4 0.5 1 tail vbnc tailc vss
units xabbax 1 {a {nfet_01v8_lvt xnp 8 1 mir sp tail vss} b {nfet_01v8_lvt xnn 8 1 out sn tail vss}}
cap xcc 18 18 out vss
set first {inp inn}
finish {inp inn out vbn vbnc vbp vbpc vdd vss} 1

# booster, drawn twice: the columns on out, at its port side, lifted to the band

proc booster {} {
    column n
    units aabaa 1 {a {nfet_01v8 xtail 16 4 tailc vbn vss vss} b {nfet_01v8 xrtail 4 4 rtailc vbn vss vss}}
    units aabaa 1 {a {nfet_01v8_lvt xtailc 16 0.5 tail vbnc tailc vss} b {nfet_01v8_lvt xrtailc 4 0.5 rtail vbnc rtailc vss}}
    mos nfet_01v8 xstail 1 8 1 stail vbn vss vss
    mos nfet_01v8 xrbus 2 4 1 rbusc vbn vss vss
    mos nfet_01v8_lvt xrbusc 2 0.5 1 rbus vbnc rbusc vss
    mos nfet_01v8 xm1r 1 0.3 1 vdd rout rbus vss
    column n
    units xabbax 1 {a {nfet_03v3_nvt xsa 4 0.9 sd rbus stail vss} b {nfet_03v3_nvt xsb 4 0.9 level ref stail vss}}
    units xabx 1 {a {nfet_03v3_nvt xrin 5 0.5 rout rbus rtail vss} b {nfet_03v3_nvt xrref 5 0.5 rside ref rtail vss}}
    column p
    units xabx 1 {a {pfet_01v8 xsd 4 2 sd sd vdd vdd} b {pfet_01v8 xsm 4 2 level sd vdd vdd}}
    mos pfet_01v8 xrpside 1 3 1 rside vbp vdd vdd
    mos pfet_01v8 xrpout 1 1 1 rout vbp vdd vdd
    units aaaa 1 {a {pfet_01v8 xpside 4 3 side vbp vdd vdd}}
    column n
    chain 0p69 42 {vdd sider side} vss
    cap xcs 10 10 level vss
    mos nfet_01v8 xrsink 1 1 1 rout level vss vss
    column n
    chain 0p69 56 {vdd rout1 rout2 rout3 rout} vss
    column n
    chain 0p69 84 {vdd rside1 rside2 rside3 rside} vss
    # on out, nearest m1
    column n {out} {out}
    chain 0p69 28 {vdd outr out} vss
    units aaaa 1 {a {nfet_01v8 xsink 4 1 vss level out vss}}
    column p {out} {out}
    units aaaa 1 {a {pfet_01v8 xpout 4 1 vdd vbp out vdd}}
    column n {out - vss tail ref side in} {out}
    units xbbaaaabbx 1 {a {nfet_03v3_nvt xin 20 0.5 tail in out vss} b {nfet_03v3_nvt xref 20 0.5 tail ref side vss}}
}

begin booster_sizes
booster
close_column
set tallest [tcl::mathfunc::max {*}$heights]
set lifts [lrepeat [expr {[llength $heights] - 3}] 0]
foreach h [lrange $heights end-2 end] {lappend lifts [expr {$tallest - $h}]}
begin booster
booster
unset lifts
set first {out vss side}
finish {in ref out vbn vbnc vbp vdd vss} 1

# bus clamp

begin bus_clamp
column n
units xabax 1 {a {nfet_01v8 xclamp 8 0.5 vdd gate bus vss} b {nfet_01v8 xreplica 4 0.5 vdd gate follow vss}}
units aa 1 {a {nfet_01v8 xsink 4 4 follow vbn vss vss}}
mos nfet_01v8 xnbias 2 4 1 pbias vbn vss vss
mos nfet_01v8 xtail 2 4 1 tailc vbn vss vss
mos nfet_01v8_lvt xtailc 2 0.5 1 tail vbnc tailc vss
chain 0p35 53.5 {shifted margin follow} vss
column n
units xabbax 1 {a {nfet_03v3_nvt xpaira 4 0.9 gate shifted tail vss} b {nfet_03v3_nvt xpairb 4 0.9 mirror vbus tail vss}}
column p
units xabx 1 {a {pfet_01v8 xpbias 8 4 pbias pbias vdd vdd} b {pfet_01v8 xpmargin 8 4 shifted pbias vdd vdd}}
units xabbax 1 {a {pfet_01v8 xload 8 4 mirror mirror vdd vdd} b {pfet_01v8 xloadout 8 4 gate mirror vdd vdd}}
cap xcgate 22.2 22.2 gate vss
finish {bus vbus vbn vbnc vdd vss} 1

# coa, in the order that the current flows: input, node a, driver, mirrors, then the bias;
# drawn twice, the first pass sizing each column so that the second lifts it to the top of the row

proc coa {} {
    column n
    block booster xbst {in in_sense ref vbus out bst_out vbn vbn vbnc vbnc vbp vbpk vdd vdd vss vss}
    column n
    block bus_clamp xclamp {bus in_sense vbus vbus vbn vbn vbnc vbnc vdd vdd vss vss}

    # input and node a
    column n
    mos nfet_01v8 xcld 4.5 0.5 1 clr clr cl1 vss
    mos nfet_01v8 xcmt 8 4 4 cmt vbnk vss vss
    mos nfet_01v8_lvt xsinkc 9 0.5 6 in_sense vbnc sinkc vss
    units xabx 1 {a {nfet_01v8 xcma 4 0.5 cmd a cmt vss} b {nfet_01v8 xcmr 4 0.5 cmx clr cmt vss}}
    mos nfet_01v8 xm1 6 0.3 1 a m1_gate in_sense vss
    cap xcc 12.5 12.5 az vss
    res 0p69 xrz 16 a az vss
    column p
    mos pfet_01v8_lvt xclsc 8 0.5 2 clr vbpc clsc vdd
    units xabx 1 {a {pfet_01v8 xclp1 3 2 clpm cl1 vdd vdd} b {pfet_01v8 xclp2 3 2 cl1 cl1 clpm vdd}}
    units xabx 1 {a {pfet_01v8 xcmd 2 1 cmd cmd vdd vdd} b {pfet_01v8 xcmo 2 1 cmx cmd vdd vdd}}
    mos pfet_01v8 xacl 4 0.5 1 a cmx vdd vdd
    mos pfet_01v8_lvt xtopc 12 1 8 a vtc topc vdd
    mos pfet_01v8_lvt xtcd 12 1 1 vtc vtc vtcs vdd

    # class ab driver, the output mirrors, the gap and its replica
    column n
    units aaba 2 {a {nfet_01v8_lvt xfoln 24 0.5 vdd a sn vss} b {nfet_01v8_lvt xrfn 8 0.5 vdd ra rsn vss}}
    units aaba 4 {a {nfet_01v8 xfolp 108 0.5 vdd a gp vss} b {nfet_01v8 xrfp 36 0.5 vdd ra rgp vss}}
    column n {rgp rsn - sn gp} {} inward
    units aaba 4 {a {nfet_01v8 xfolns 48 4 vss vbnk sn vss} b {nfet_01v8 xrfns 16 4 vss vbnk rsn vss}}
    set ::guarded {gp rgp}
    units aaba 2 {a {nfet_01v8 xfolps 96 4 vss vbnk gp vss} b {nfet_01v8 xrfps 32 4 vss vbnk rgp vss}}
    set ::guarded {}
    column p
    mos pfet_01v8_lvt xpfbc 10 0.5 2 in_force vpcf dpfb vdd
    mos pfet_01v8_lvt xpoutc 10 0.5 2 out casp_gate dpout vdd
    units xacdbx 1 {a {pfet_01v8 xpfb1 12 2 pfbm gp vdd vdd} b {pfet_01v8 xpfb2 12 2 pfbm gp dpfb vdd} c {pfet_01v8 xpout1 12 2 poutm gp vdd vdd} d {pfet_01v8 xpout2 12 2 poutm gp dpout vdd}}
    column n
    block aux_p xauxp {inp dpfb inn dpout out auxp_out vbn vbnk vbp vbp vbpc vbpc vdd vdd vss vss}
    column n {rgn r9 rsn sn gn}
    chain 0p69 26 {rgn r1 r2 r3 r4 r5 r6 r7 r8 r9} vss
    chain 0p69 26 {r9 s1 s2 s3 s4 s5 s6 s7 s8 rsn} vss
    # the gap resistor nearest the band: gn and sn short
    chain 0p69 26 {gn g1 g2 g3 g4 g5 sn} vss
    # gap bypass, each 35 um capacitor two squares of 24.75 um, on the chains' gn and sn
    column n
    gap {{{xcg1_1 24.75 24.75} {xcg3_1 24.75 24.75}} {{xcg1_2 24.75 24.75} {xcg3_2 24.75 24.75}}
        {{xcg2_1 24.75 24.75} {xcg4_1 24.75 24.75}} {{xcg2_2 24.75 24.75} {xcg4_2 24.75 24.75}}} gn sn

    column n
    units xabx 1 {a {nfet_01v8 xblfb 5.4 12 dnfb nref vss vss} b {nfet_01v8 xblout 5.4 12 dnout nref vss vss}}
    mos nfet_01v8_lvt xnfbc 10 0.5 2 in_force vncf dnfb vss
    mos nfet_01v8_lvt xnoutc 10 0.5 2 out casn_gate dnout vss
    units xacdbx 1 {a {nfet_01v8 xnfb1 4 2 nfbm gn vss vss} b {nfet_01v8 xnfb2 4 2 nfbm gn dnfb vss} c {nfet_01v8 xnout1 4 2 noutm gn vss vss} d {nfet_01v8 xnout2 4 2 noutm gn dnout vss}}
    column n
    block aux_n xauxn {inp dnfb inn dnout out auxn_out vbn vbn vbnc vbnc vbp vbpk vbpc vbpc vdd vdd vss vss}

    column p
    units xabx 1 {a {pfet_01v8 xip1 6 2 ipm rgp vdd vdd} b {pfet_01v8 xip2 6 2 ctl rgp ipm vdd}}
    units xabx 1 {a {pfet_01v8 xrp1 6 2 rpm rgp vdd vdd} b {pfet_01v8 xrp2 6 2 ra rgp rpm vdd}}
    # the gap current pfets on gn nearest the band
    units aaba 1 {a {pfet_01v8 xcor 6 2 gn ctl vdd vdd} b {pfet_01v8 xrcor 2 2 rgn ctl vdd vdd}}
    column n
    mos nfet_01v8_lvt xrnc 10 0.5 1 ra vncf rnd vss
    units xabx 1 {a {nfet_01v8 xrn1 2 2 rnm rgn vss vss} b {nfet_01v8 xrn2 2 2 rnd rgn rnm vss}}
    mos nfet_01v8_lvt xinc 9.6 0.5 1 ctl vbnc ctlc vss
    cap xrac 10 10 ra vss
    mos nfet_01v8_lvt xnrefc 9 0.5 6 nref vbnc nrefc vss
    mos nfet_01v8_lvt xnpc 9 0.5 6 pref vbnc nptc vss
    mos nfet_01v8 xstk 1.2 12 1 st nref vss vss
    mos nfet_01v8 xsti 1 1 1 st2 st vss vss
    mos nfet_01v8 xstc 1 1 1 pref st2 vss vss
    mos nfet_01v8 xknd 4 4 1 vbnk vbnk vss vss
    mos nfet_01v8 xkps 2 4 1 vbpks vbn vss vss
    mos nfet_01v8_lvt xkpsc 2 0.5 1 vbpk vbnc vbpks vss
    mos nfet_01v8 xvpcfk 2 4 1 vpcfk vbn vss vss
    mos nfet_01v8_lvt xvpcfkc 2 0.5 1 vpcf vbnc vpcfk vss
    mos nfet_01v8 xvncf 1 4 1 vncf vncf vss vss

    # node a source's cascode line
    column n
    mos nfet_01v8 xtcn 5.4 12 1 vtc nref vss vss
    chain 0p35 26 {vdd tcr1 tcr2 tcr3 tcr4 tcr5 tcr6 tcr7 vtcs} vss
    cap xctc 20 20 vtc vss

    # bias: the local reference and the quiet copies
    column n
    over xcpref1 35 35 pref vdd
    over xcpref2 35 35 pref vdd
    units xabcdedcbax 4 {a {nfet_01v8 xnref 54 12 nrefc nref vss vss} b {nfet_01v8 xsink 54 12 sinkc nref vss vss} c {nfet_01v8 xnp 54 12 nptc nref vss vss} d {nfet_01v8 xclk 36 12 cl1 nref vss vss} e {nfet_01v8 xin 9.6 12 ctlc nref vss vss}}
    column p
    over xic 20 20 ctl vdd
    over xknc 10 10 vbnk vss
    over xkpc 10 10 vbpk vdd
    over xcpref3 35 35 pref vdd
    units xabcbax 5 {a {pfet_01v8 xpref 144 12 prefc pref vdd vdd} b {pfet_01v8 xtop 144 12 topc pref vdd vdd} c {pfet_01v8 xcls 24 12 clsc pref vdd vdd}}
    column p
    over xcpref4 35 35 pref vdd
    mos pfet_01v8_lvt xprefc 9 0.5 16 pref vbpc prefc vdd
    mos pfet_01v8 xrefs 12 4 4 refsc vbp vdd vdd
    mos pfet_01v8_lvt xrefsc 12 0.5 4 nref vbpc refsc vdd
    mos pfet_01v8 xsts 12 12 1 st pref vdd vdd
    mos pfet_01v8 xstu 1 4 1 st2 vbp vdd vdd
    mos pfet_01v8 xkns 8 4 1 vbnks vbp vdd vdd
    mos pfet_01v8_lvt xknsc 8 0.5 1 vbnk vbpc vbnks vdd
    mos pfet_01v8 xkpd 8 4 1 vbpk vbpk vdd vdd
    mos pfet_01v8 xvpcf 8 4 1 vpcf vpcf vdd vdd
    mos pfet_01v8 xvncfs 8 4 1 vncfs vbp vdd vdd
    mos pfet_01v8_lvt xvncfsc 8 0.5 1 vncf vbpc vncfs vdd
    set ::first {a az gp sn gn in_sense m1_gate bst_out dpfb dpout dnfb dnout in_force out casp_gate casn_gate auxp_out auxn_out}
}

begin coa_sizes
coa
close_column
set tallest [tcl::mathfunc::max {*}$heights]
set lifts [lmap h $heights {expr {$tallest - $h}}]
begin coa
coa
finish {in_sense in_force out bst_out m1_gate auxp_out casp_gate auxn_out casn_gate vbn vbnc vbp vbpc vbus vdd vss}

# one write a session: a second write loses the grown resistor implant
load coa
gds write build/layout/coa.gds
quit -noprompt
