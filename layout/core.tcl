set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_magic [file join $env(PDK_ROOT) sky130A libs.tech magic]

# ---- GRID AND RULES (um)
set snap_grid 0.005
set col_pitch 0.7      ;# riser columns (met3 0.33 wide, 0.37 apart)
set bridge_pitch 1.8   ;# columns that end in a via4 pad
set bridge_gap 3.2     ;# metal5 bridges (1.6 wide, 1.6 apart)
set track_pitch 0.5    ;# channel tracks (met2 0.28 wide)
set power_width 1.0
set gap_n 0.8          ;# between NMOS device cells
set gap_p 1.4          ;# between PMOS device cells (n-well spacing 1.27)
set row_margin 1.0     ;# row edge to channel edge
set finger_max 5.0     ;# widest finger before a device is folded

proc snapv {v} { global snap_grid; return [expr {round($v / $snap_grid) * $snap_grid}] }
proc r {layer x1 y1 x2 y2} {
    set a [snapv [expr {min($x1,$x2)}]]; set b [snapv [expr {min($y1,$y2)}]]
    set c [snapv [expr {max($x1,$x2)}]]; set d [snapv [expr {max($y1,$y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

# ---- VIAS
# via1 with its extra enclosure along y (on a vertical strip) or along x (on a horizontal bar)
proc via1 {x y {dir h}} {
    if {$dir eq "v"} { set ex 0.13; set ey 0.16 } else { set ex 0.16; set ey 0.13 }
    r metal1 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    r metal2 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    r metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    r metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    r metal3 [expr {$x-0.2}] [expr {$y-0.31}] [expr {$x+0.2}] [expr {$y+0.31}]
    r metal4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    r via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# a bridge between two blocks runs on metal5, so that it can cross their metal4
proc via4 {x y} {
    r metal4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    r via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    r metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
}
proc riser {x y1 y2 {layer metal3}} {
    set lo [expr {min($y1,$y2) - 0.165}]; set hi [expr {max($y1,$y2) + 0.165}]
    if {$hi - $lo < 0.8} { set mid [expr {($lo+$hi)/2.0}]; set lo [expr {$mid-0.4}]; set hi [expr {$mid+0.4}] }
    r $layer [expr {$x-0.165}] $lo [expr {$x+0.165}] $hi
}

# ---- NETLIST
proc spice_lines {path} {
    set f [open $path]; set text [read $f]; close $f
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {[;$].*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc read_subckts {paths} {
    global sub portcase
    foreach path $paths {
        set cur ""
        foreach line [spice_lines $path] {
            set tok [regexp -all -inline {\S+} $line]
            set key [string tolower [lindex $tok 0]]
            if {$key eq ".subckt"} {
                set cur [string tolower [lindex $tok 1]]
                set ports {}
                foreach p [lrange $tok 2 end] {
                    lappend ports [string tolower $p]
                    set portcase($cur,[string tolower $p]) $p
                }
                dict set sub $cur ports $ports
                dict set sub $cur insts {}
            } elseif {$key eq ".ends"} {
                set cur ""
            } elseif {$cur ne "" && [string index $key 0] eq "x"} {
                set words {}; set params [dict create]
                foreach t [lrange $tok 1 end] {
                    if {[string first = $t] > 0} {
                        lassign [split $t =] k v
                        dict set params [string tolower $k] $v
                    } else {
                        lappend words [string tolower $t]
                    }
                }
                set insts [dict get $sub $cur insts]
                lappend insts [list $key [lrange $words 0 end-1] [lindex $words end] $params]
                dict set sub $cur insts $insts
            }
        }
    }
}

proc flatten {cell prefix netmap} {
    global sub devices
    foreach inst [dict get $sub $cell insts] {
        lassign $inst name nodes model params
        set mapped {}
        foreach n $nodes {
            if {[dict exists $netmap $n]} { lappend mapped [dict get $netmap $n] } else { lappend mapped "$prefix$n" }
        }
        if {[dict exists $sub $model]} {
            set inner [dict create]
            foreach p [dict get $sub $model ports] n $mapped { dict set inner $p $n }
            flatten $model "$prefix$name/" $inner
        } else {
            lappend devices [list "$prefix$name" $model $mapped $params]
        }
    }
}

proc kind_of {model} {
    switch -glob -- $model {
        *nfet*    { return n }
        *pfet*    { return p }
        *cap_mim* { return c }
        *res_*    { return r }
    }
    error "core.tcl: unknown device model \"$model\""
}

# ---- DEVICE CELLS
# One generated cell per distinct device; its geometry is read back from the saved .mag.
proc mag_rects {cell} {
    set f [open $cell.mag]; set text [read $f]; close $f
    set layer ""; set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    return $out
}

proc bbox_of {rects {skip {checkpaint properties}}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer list} $rects {
        if {$layer in $skip} continue
        foreach b $list {
            lassign $b a c d e
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$c)}]
            set x2 [expr {max($x2,$d)}]; set y2 [expr {max($y2,$e)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc make_cell {name proc_name params} {
    global made geom
    if {[info exists made($name)]} return
    cellname create $name
    load $name
    $proc_name $params
    save $name
    set made($name) 1
    set geom($name) [mag_rects $name]
}

proc mos_cell {model w l nf} {
    set name [format "%s_w%s_l%s_f%d" [string range $model 14 end] [string map {. p} $w] [string map {. p} $l] $nf]
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 1 full_metal 1 botc 0 topc 1 \
              viagb 100 viagt 100 viagl 0 viagr 0 viasrc 100 viadrn 100 viagate 100]]
    make_cell $name sky130::${model}_draw $params
    return $name
}

proc cap_cell {w l} {
    set name [format "mim_w%s_l%s" [string map {. p} $w] [string map {. p} $l]]
    make_cell $name sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    return $name
}

# A long poly resistor is drawn as series segments, each shortened so that the segments and
# their extra contacts add up to the schematic's resistance.
proc res_cell {w l} {
    set d [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    set rho [dict get $d rho]; set term [dict get $d term]
    set n [expr {max(1, int(ceil($l / 8.0)))}]
    set ls [snapv [expr {($l - 2.0 * ($n - 1) * $term * $w / $rho) / $n}]]
    set name [format "rhpo_w%s_l%s" [string map {. p} $w] [string map {. p} $ls]]
    make_cell $name sky130::sky130_fd_pr__res_high_po_0p35_draw \
        [dict merge $d [list w $w l $ls guard 0]]
    return [list $name $n]
}

proc place {cell x y {orient 0}} {
    load $::cur_cell
    box [snapv $x]um [snapv $y]um [snapv $x]um [snapv $y]um
    getcell $cell $orient child 0 0
}


# ---- SCHEMATIC
set sub [dict create]
read_subckts [list $root/ip/sampnet.spice $root/ip/ota.spice $root/ip/cmfb.spice $root/ip/core.spice]
set devices {}
set top_nets [dict create]
foreach p [dict get $sub core ports] { dict set top_nets $p $p }
flatten core "" $top_nets

# ---- UNITS
# Wide devices fold into fingers of at most finger_max; the m copies of a device become fingers,
# except in a common-centroid group, whose copies stay apart.
set interleave {{xota/xm1 xota/xm2}}

proc param {params key default} {
    if {[dict exists $params $key]} { return [dict get $params $key] }
    return $default
}

proc fingers {w} {
    global finger_max
    set nf [expr {int(ceil($w / $finger_max - 1e-9))}]
    if {$nf < 1} { set nf 1 }
    return [list [snapv [expr {double($w) / $nf}]] $nf]
}

set units {}
set in_group [dict create]
foreach g $interleave { foreach d $g { dict set in_group $d $g } }
foreach dev $devices {
    lassign $dev name model nodes params
    set kind [kind_of $model]
    set region [lindex [split $name /] 0]
    if {$kind in {n p}} {
        set w [param $params w 1]; set l [param $params l 0.15]
        set m [param $params m 1]; set nf0 [param $params nf 1]
        lassign [fingers [expr {double($w) / $nf0}]] wf k
        if {[dict exists $in_group $name]} {
            for {set i 0} {$i < $m} {incr i} {
                lappend units [list $name.$i $kind $region $model $nodes $wf $l [expr {$nf0 * $k}]]
            }
        } else {
            lappend units [list $name $kind $region $model $nodes $wf $l [expr {$m * $nf0 * $k}]]
        }
    } elseif {$kind eq "c"} {
        lappend units [list $name c $region $model $nodes [param $params w 2] [param $params l 2] 1]
    } else {
        lappend units [list $name r $region $model $nodes [param $params w 0.35] [param $params l 1] 1]
    }
}

proc ordered {list} {
    global interleave
    set out {}; set done [dict create]
    foreach u $list {
        set base [join [lrange [split [lindex $u 0] .] 0 end-1] .]
        set group ""
        foreach g $interleave { if {$base in $g} { set group $g } }
        if {$group eq ""} { lappend out $u; continue }
        if {[dict exists $done $group]} continue
        dict set done $group 1
        lassign $group a b
        set ua {}; set ub {}
        foreach v $list {
            set vb [join [lrange [split [lindex $v 0] .] 0 end-1] .]
            if {$vb eq $a} { lappend ua $v } elseif {$vb eq $b} { lappend ub $v }
        }
        # A B B A, then B A A B, and so on
        set ia 0; set ib 0
        for {set k 0} {$k < [llength $ua] + [llength $ub]} {incr k} {
            set p [expr {($k % 4 == 0 || $k % 4 == 3) ^ (($k / 4) % 2)}]
            if {$ib >= [llength $ub] || ($p && $ia < [llength $ua])} {
                lappend out [lindex $ua $ia]; incr ia
            } else {
                lappend out [lindex $ub $ib]; incr ib
            }
        }
    }
    return $out
}

# ---- SAMPLING NETWORK SIDES
# The plate-a part of each side (the capacitors' top-plate switches, their bootstraps and the
# OTA-input reset) is one cell, drawn once and placed twice, the second time mirrored, so that
# main and counterpart plates (C1 and C11, C33 and C3) see the same wiring. Its capacitors sit
# in one row, C1 C33 C33 C1, between dummies; mirrored, the row reads C11 C3 C3 C11.
set side_seed(m) {xsamp/a1 xsamp/a33}
set side_seed(p) {xsamp/a11 xsamp/a3}
set side_x(m) xm
set side_x(p) xp
set side_row(m) {xsamp/xc1a xsamp/xc33a xsamp/xc33b xsamp/xc1b}
set side_row(p) {xsamp/xc11a xsamp/xc3a xsamp/xc3b xsamp/xc11b}

# A side holds what its plates reach through inner nets, short of the other side's plates;
# what both sides reach (a bootstrap shared by a main switch and its counterpart) stays in the
# rest of the core.
proc side_reach {side other} {
    global units side_seed side_x side_row
    set nets [dict create]
    foreach n $side_seed($side) { dict set nets $n 1 }
    set members [dict create]
    set grown 1
    while {$grown} {
        set grown 0
        foreach u $units {
            lassign $u name kind region model nodes
            if {$region ne "xsamp" || [dict exists $members $name]} continue
            if {$kind eq "c" && ($name in $side_row($side) || $name in $side_row($other))} continue
            set foreign 0
            foreach n $nodes { if {$n in $side_seed($other) || $n eq $side_x($other)} { set foreign 1 } }
            if {$foreign} continue
            set hit [expr {$side_x($side) in $nodes && $kind ne "c"}]
            foreach n $nodes { if {[dict exists $nets $n]} { set hit 1 } }
            if {!$hit} continue
            dict set members $name 1; set grown 1
            foreach n $nodes {
                if {[string match xsamp/* $n] && ![regexp {^xsamp/b\d+$} $n]} { dict set nets $n 1 }
            }
        }
    }
    return $members
}

proc side_units {side} {
    global units side_row
    set other [expr {$side eq "m" ? "p" : "m"}]
    set mine [side_reach $side $other]
    set theirs [side_reach $other $side]
    return [lmap u $units {
        set n [lindex $u 0]
        if {([dict exists $mine $n] && ![dict exists $theirs $n]) || $n in $side_row($side)} {set u} else continue
    }]
}

# ---- GENERATED CELLS
foreach u $units {
    lassign $u name kind region model nodes a b c
    switch $kind {
        n - p { set cell($name) [mos_cell $model $a $b $c] }
        c     { set cell($name) [cap_cell $a $b] }
        r     { set cell($name) [res_cell $a $b] }
    }
}

# ---- DEVICE GEOMETRY (device-local um, from the generated cell)
proc mos_geom {cellname kind} {
    global geom
    set g $geom($cellname)
    set bb [bbox_of $g]
    set dc [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set tc [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    set cols {}; set sy1 1e9; set sy2 -1e9
    foreach b [dict get $g $dc] {
        lassign $b x1 y1 x2 y2
        set xc [snapv [expr {($x1+$x2)/2.0}]]
        if {$xc ni $cols} { lappend cols $xc }
        set sy1 [expr {min($sy1,$y1)}]; set sy2 [expr {max($sy2,$y2)}]
    }
    set gates {}
    foreach b [dict get $g polycont] {
        lassign $b x1 y1 x2 y2
        lappend gates [list [snapv [expr {($x1+$x2)/2.0}]] [snapv [expr {($y1+$y2)/2.0}]]]
    }
    set ring_lo 1e9; set ring_hi -1e9
    foreach b [dict get $g $tc] {
        lassign $b x1 y1 x2 y2
        if {$x2 - $x1 > $y2 - $y1} {
            set yc [expr {($y1+$y2)/2.0}]
            set ring_lo [expr {min($ring_lo,$yc)}]; set ring_hi [expr {max($ring_hi,$yc)}]
        }
    }
    return [dict create bbox $bb cols [lsort -real $cols] sy1 $sy1 sy2 $sy2 gates [lsort -index 0 -real $gates] \
        ring_lo [snapv $ring_lo] ring_hi [snapv $ring_hi]]
}

# ---- ROWS
# Each device gets a slot with four riser columns (S, B, G, D); NMOS hang above the lower
# channel, PMOS below the upper channel. conn(channel) collects {net x y} landings.

proc slot_width {bb} {
    lassign $bb x1 y1 x2 y2
    return [expr {max($x2 - $x1, 4 * $::col_pitch)}]
}

proc plan_mos {u x ybase} {
    global cell conn draw col_pitch
    lassign $u name kind region model nodes wf l nf
    set c $cell($name)
    set gm [mos_geom $c $kind]
    lassign [dict get $gm bbox] bx1 by1 bx2 by2
    set w [slot_width [dict get $gm bbox]]
    set ox [expr {$x + $w/2.0 - ($bx1+$bx2)/2.0}]
    if {$kind eq "n"} { set oy [expr {$ybase - $by1}] } else { set oy [expr {$ybase - $by2}] }
    set ox [snapv $ox]; set oy [snapv $oy]
    lappend draw [list place $c $ox $oy $name]
    lassign $nodes nd ng ns nb
    set cx [expr {$ox + ($bx1+$bx2)/2.0}]
    set cS [snapv [expr {$cx - 1.5*$col_pitch}]]; set cB [snapv [expr {$cx - 0.5*$col_pitch}]]
    set cG [snapv [expr {$cx + 0.5*$col_pitch}]]; set cD [snapv [expr {$cx + 1.5*$col_pitch}]]
    set cols {}
    foreach xc [dict get $gm cols] { lappend cols [expr {$ox + $xc}] }
    set sy1 [expr {$oy + [dict get $gm sy1]}]; set sy2 [expr {$oy + [dict get $gm sy2]}]
    set ch $kind

    # source and drain
    if {[llength $cols] == 2} {
        set ym [snapv [expr {($sy1+$sy2)/2.0}]]
        lassign $cols xs xd
        lappend draw [list via1 $xs $ym v] [list via1 $xd $ym v]
        lappend draw [list rect metal2 [expr {$cS-0.185}] [expr {$ym-0.16}] [expr {$xs+0.13}] [expr {$ym+0.16}]]
        lappend draw [list rect metal2 [expr {$xd-0.13}] [expr {$ym-0.16}] [expr {$cD+0.185}] [expr {$ym+0.16}]]
        lappend draw [list via2 $cS $ym] [list via2 $cD $ym]
        lappend conn($ch) [list $ns $cS $ym] [list $nd $cD $ym]
    } else {
        set yS [snapv [expr {$sy1 + 0.2}]]; set yD [snapv [expr {$sy2 - 0.2}]]
        set xsl {}; set xdl {}
        set k 0
        foreach xc $cols {
            if {$k % 2 == 0} { lappend xsl $xc; lappend draw [list via1 $xc $yS v] } else { lappend xdl $xc; lappend draw [list via1 $xc $yD v] }
            incr k
        }
        lappend xsl $cS; lappend xdl $cD
        lappend draw [list rect metal2 [expr {[tcl::mathfunc::min {*}$xsl]-0.185}] [expr {$yS-0.16}] [expr {[tcl::mathfunc::max {*}$xsl]+0.185}] [expr {$yS+0.16}]]
        lappend draw [list rect metal2 [expr {[tcl::mathfunc::min {*}$xdl]-0.185}] [expr {$yD-0.16}] [expr {[tcl::mathfunc::max {*}$xdl]+0.185}] [expr {$yD+0.16}]]
        lappend draw [list via2 $cS $yS] [list via2 $cD $yD]
        lappend conn($ch) [list $ns $cS $yS] [list $nd $cD $yD]
    }

    # gate: a bar across the finger contacts, a via at the finger nearest its column
    set gates [dict get $gm gates]
    set gy [expr {$oy + [lindex $gates 0 1]}]
    set gxs {}
    foreach gp $gates { lappend gxs [expr {$ox + [lindex $gp 0]}] }
    if {[llength $gxs] > 1} {
        lappend draw [list rect metal1 [lindex $gxs 0] [expr {$gy-0.115}] [lindex $gxs end] [expr {$gy+0.115}]]
    }
    set gx [lindex $gxs 0]
    foreach v $gxs { if {abs($v - $cG) < abs($gx - $cG)} { set gx $v } }
    lappend draw [list via1 $gx $gy h]
    lappend draw [list rect metal2 [expr {min($gx,$cG)-0.185}] [expr {$gy-0.14}] [expr {max($gx,$cG)+0.185}] [expr {$gy+0.14}]]
    lappend draw [list via2 $cG $gy]
    lappend conn($ch) [list $ng $cG $gy]

    # body: the guard ring on the side that faces the channel
    if {$kind eq "n"} { set ry [expr {$oy + [dict get $gm ring_lo]}] } else { set ry [expr {$oy + [dict get $gm ring_hi]}] }
    lappend draw [list via1 $cB $ry h] [list via2 $cB $ry]
    lappend conn($ch) [list $nb $cB $ry]
    return $w
}

# ---- RESISTORS
set res_pitch 2.0
proc res_width {u} {
    global cell res_pitch col_pitch
    lassign $cell([lindex $u 0]) c n
    return [expr {max($n * $res_pitch, 4 * $col_pitch)}]
}

proc plan_res {u x ybase} {
    global cell geom draw conn col_pitch res_pitch
    lassign $u name kind region model nodes w l
    lassign $cell($name) c n
    set g $geom($c)
    lassign [bbox_of $g] bx1 by1 bx2 by2
    set sw [res_width $u]
    set x1 [expr {$x + ($sw - ($n - 1) * $res_pitch) / 2.0}]
    set oy [snapv [expr {$ybase - $by1}]]
    set pads [lsort -real -index 1 [lmap b [dict get $g metal1] {
        lassign $b a b2 c2 d; list [expr {($a+$c2)/2.0}] [expr {($b2+$d)/2.0}]}]]
    set plo [lindex $pads 0 1]; set phi [lindex $pads end 1]
    for {set k 0} {$k < $n} {incr k} {
        set ox [snapv [expr {$x1 + $k * $res_pitch - ($bx1+$bx2)/2.0}]]
        lappend draw [list place $c $ox $oy $name]
        if {$k > 0} {
            set py [expr {$oy + (($k % 2) ? $phi : $plo)}]
            lappend draw [list rect metal1 [expr {$ox - $res_pitch - 0.125}] [expr {$py-0.15}] [expr {$ox + 0.125}] [expr {$py+0.15}]]
        }
    }
    set ends [list [list [expr {$x1 - ($bx1+$bx2)/2.0}] [expr {$oy + $plo}]] \
                   [list [expr {$x1 + ($n-1)*$res_pitch - ($bx1+$bx2)/2.0}] [expr {$oy + (($n % 2) ? $phi : $plo)}]]]
    set cx [expr {$x + $sw/2.0}]
    foreach e $ends net [lrange $nodes 0 1] side {-1.5 1.5} {
        lassign $e px py
        set py [snapv $py]
        set cc [snapv [expr {$cx + $side * $col_pitch}]]
        lappend draw [list via1 $px $py v]
        lappend draw [list rect metal2 [expr {min($px,$cc)-0.185}] [expr {$py-0.16}] [expr {max($px,$cc)+0.185}] [expr {$py+0.16}]]
        lappend draw [list via2 $cc $py]
        lappend conn(n) [list $net $cc $py]
    }
    return $sw
}

# ---- CAPACITORS
# Every plate leaves its unit on metal4 into a gap beside it: the top plate (c0) to the left, the
# bottom plate (c1, through the unit's own metal4 strip) to the right. A single capacitor takes
# both plates down to the upper channel. In the sampling row the top plates go down low in the
# unit and the bottom plates up high, so that no top-plate lane runs beside another capacitor's
# bottom-plate lane. Dummies have their plates tied together.
set cap_gap 2.0

proc cap_geom {c} {
    global geom
    set g $geom($c)
    return [list [bbox_of [dict create a [dict get $g metal3]]] [bbox_of [dict create a [dict get $g mimcap]]] \
                 [bbox_of [dict create a [dict get $g via3]]]]
}

proc lane {x y1 y2} { return [list rect metal4 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2] }

# one unit with both plates down, the top plate's lane on the left (mirrored: on the right); y
# from the block's channel-side edge
proc plan_cap_single {x0 u {flip 0}} {
    global cell unit_node cap_gap
    set c $cell($u)
    lassign [cap_geom $c] m3 capm v3
    lassign $m3 mx1 my1 mx2 my2; lassign $capm cx1 cy1 cx2 cy2; lassign $v3 vx1 vy1 vx2 vy2
    set oy [expr {1.0 - $my1}]
    set ys [expr {$oy + ($cy1 + $cy2) / 2.0}]
    set ux1 [expr {$x0 + $cap_gap}]; set ux2 [expr {$ux1 + $mx2 - $mx1}]
    set ll [expr {$x0 + $cap_gap / 2.0}]; set lr [expr {$ux2 + $cap_gap / 2.0}]
    lassign $unit_node($u) top bot
    if {$flip} {
        set ox [expr {$ux1 + $mx2}]
        set place [list placeh $c $ox $oy]
        set lt $lr; set lb $ll
        set top_in [expr {$ox - $cx1 - 0.5}]; set strip [list [expr {$ox - $vx2}] [expr {$ox - $vx1}]]
    } else {
        set ox [expr {$ux1 - $mx1}]
        set place [list place $c $ox $oy]
        set lt $ll; set lb $lr
        set top_in [expr {$ox + $cx1 + 0.5}]; set strip [list [expr {$ox + $vx1}] [expr {$ox + $vx2}]]
    }
    set draws [list $place \
        [list rect metal4 [expr {min($lt,$top_in)-0.2}] [expr {$ys-0.2}] [expr {max($lt,$top_in)+0.2}] [expr {$ys+0.2}]] \
        [lane $lt 0 [expr {$ys+0.2}]] \
        [list rect metal4 [expr {min($lb,[lindex $strip 0])-0.2}] [expr {$ys-0.2}] [expr {max($lb,[lindex $strip 1])+0.2}] [expr {$ys+0.2}]] \
        [lane $lb 0 [expr {$ys+0.2}]]]
    return [list [expr {$mx2 - $mx1 + 2 * $cap_gap}] [list [list $top $lt metal4 0] [list $bot $lb metal4 0]] $draws]
}

# a row of units between dummies, with a dummy row above and below; every other unit is
# mirrored, so that top plates face top plates and bottom plates face bottom plates across each
# gap. Top plates go down into the channel, bottom plates up to the block's top edge.
# Returns {width cols draws pins top}.
proc plan_cap_row {x0 row} {
    global cell unit_node cap_gap
    set c $cell([lindex $row 0])
    lassign [cap_geom $c] m3 capm v3
    lassign $m3 mx1 my1 mx2 my2; lassign $capm cx1 cy1 cx2 cy2; lassign $v3 vx1 vy1 vx2 vy2
    set uw [expr {$mx2 - $mx1}]; set uh [expr {$my2 - $my1}]
    set px [expr {$uw + $cap_gap}]; set py [expr {$uh + $cap_gap}]
    set n [llength $row]
    set draws {}; set cols {}; set pins {}; set ties {}
    set top_edge [expr {1.0 + 3 * $py}]
    for {set q 0} {$q < 3} {incr q} {
        for {set k 0} {$k < $n + 2} {incr k} {
            set ux1 [expr {$x0 + $cap_gap + $k * $px}]
            set uy1 [expr {1.0 + $q * $py}]
            set oy [expr {$uy1 - $my1}]
            set ys [expr {$oy + ($cy1 + $cy2) / 2.0}]
            if {$k % 2} {
                set ox [expr {$ux1 - $mx1}]
                lappend draws [list place $c $ox $oy]
                set top_in [expr {$ox + $cx1 + 0.5}]; set strip [list [expr {$ox + $vx1}] [expr {$ox + $vx2}]]
                set ga [expr {$ux1 - $cap_gap / 2.0}]; set gb [expr {$ux1 + $uw + 0.6}]
            } else {
                set ox [expr {$ux1 + $mx2}]
                lappend draws [list placeh $c $ox $oy]
                set top_in [expr {$ox - $cx1 - 0.5}]; set strip [list [expr {$ox - $vx2}] [expr {$ox - $vx1}]]
                set ga [expr {$ux1 + $uw + $cap_gap / 2.0}]; set gb [expr {$ux1 - 0.6}]
            }
            set u [expr {($q == 1 && $k >= 1 && $k <= $n) ? [lindex $row [expr {$k-1}]] : ""}]
            if {$u eq ""} {
                set xa [expr {min($top_in,[lindex $strip 0])}]; set xb [expr {max($top_in,[lindex $strip 1])}]
                lappend draws [list rect metal4 $xa [expr {$ys-0.5}] $xb [expr {$ys+0.5}]]
                set xv [snapv [expr {($xa + $xb) / 2.0}]]
                lappend draws [list via4 $xv [snapv $ys]]
                dict set ties $q,$k [list $xv [snapv $ys]]
                continue
            }
            lassign $unit_node($u) top bot
            set ya [expr {$oy + $cy1 + 1.5}]; set yb [expr {$oy + $cy2 - 1.5}]
            lappend draws [list rect metal4 [expr {min($ga,$top_in)-0.2}] [expr {$ya-0.2}] [expr {max($ga,$top_in)+0.2}] [expr {$ya+0.2}]]
            lappend draws [lane $ga 0 [expr {$ya+0.2}]]
            lappend draws [list rect metal4 [expr {min($gb,[lindex $strip 0])-0.2}] [expr {$yb-0.2}] [expr {max($gb,[lindex $strip 1])+0.2}] [expr {$yb+0.2}]]
            lappend draws [lane $gb [expr {$yb-0.2}] $top_edge]
            if {[lsearch -exact $cols [list $top $ga metal4 0]] < 0} { lappend cols [list $top $ga metal4 0] }
            lappend pins [list $bot $gb]
        }
    }
    # The dummies are tied to VSS through a metal5 ring over them, because floating plates leave
    # the operating point without a DC solution.
    lassign [dict get $ties 0,0] xl yb; lassign [dict get $ties 2,[expr {$n+1}]] xr yt
    foreach y [list $yb $yt] { lappend draws [list rect metal5 [expr {$xl-0.8}] [expr {$y-0.8}] [expr {$xr+0.8}] [expr {$y+0.8}]] }
    foreach x [list $xl $xr] { lappend draws [list rect metal5 [expr {$x-0.8}] [expr {$yb-0.8}] [expr {$x+0.8}] [expr {$yt+0.8}]] }
    return [list [expr {($n + 2) * $px + $cap_gap}] $cols $draws $pins $top_edge [list $xl $yb]]
}

# ---- BUILD
set cap_pairs {{xcmfb/xcs1 xcmfb/xcs2} {xcmfb/xcc1 xcmfb/xcc2}}
# A cell of device rows between two channels, drawn region by region from the left. opts:
#   row     the sampling row of this cell, above its upper channel
#   export  nets that leave the cell: metal4 pins from their tracks up to the cell's top edge,
#           in columns at the cell's left edge; or columns over the cell's height for a bridge,
#           at its left or right edge or before a region (before:REGION)
#   below   {region cellname width pins top}: two copies of that cell hung under the lower
#           channel at the region's start, the second one mirrored, pins rising into the channel
set supplies {vdd vss}
set feed_layer metal3

proc free_x {x w reserved} {
    set moved 1
    while {$moved} {
        set moved 0
        foreach c $reserved {
            if {$c > $x - 0.6 && $c < $x + $w + 0.6} { set x [expr {$c + 0.6}]; set moved 1 }
        }
    }
    return $x
}

# a block's pin in the cell above it: {net x}, mirrored with its net's image when the block is
proc block_pin {pin left width flip} {
    global mirror_net
    lassign $pin net xl
    if {!$flip} { return [list $net [snapv [expr {$left + $xl}]]] }
    if {[dict exists $mirror_net $net]} { set net [dict get $mirror_net $net] }
    return [list $net [snapv [expr {$left + $width - $xl}]]]
}

proc channel_of {kind} { return [expr {$kind in {n r} ? "n" : "p"}] }

proc build {cellname regions opts} {
    global draw conn cell geom col_pitch gap_n gap_p row_margin track_pitch power_width supplies \
           unit_node mirror_net bridge_pitch bridge_gap
    set draw {}; set conn(n) {}; set conn(p) {}
    set feeds {}; set cap_blocks {}; set exports {}; set rowpins {}; set belows {}; set bpins {}; set bridges {}
    set opt_row [expr {[dict exists $opts row] ? [dict get $opts row] : {}}]
    set opt_export [expr {[dict exists $opts export] ? [dict get $opts export] : {}}]
    set opt_below [expr {[dict exists $opts below] ? [dict get $opts below] : {}}]
    set opt_guard [expr {[dict exists $opts guard] ? [dict get $opts guard] : {}}]
    set sidepins {}; set rights {}

    # nets per channel; nets in both get a feed-through column in the region that uses them most
    set uses [dict create]; set weight [dict create]
    foreach reg $regions {
        lassign $reg rname runits
        foreach u $runits {
            lassign $u name kind region model nodes
            set ch [channel_of $kind]
            set last [expr {$kind in {c r} ? 1 : 3}]
            if {$kind eq "c" && $name in $opt_row} { set last 0 }
            foreach net [lrange $nodes 0 $last] { dict set uses $net $ch 1; dict incr weight $net,$rname }
        }
    }
    set brname ""
    if {[llength $opt_below]} {
        lassign $opt_below brname blocks
        foreach blk [concat {*}$blocks] {
            lassign $blk bc bwidth bp btop bside flip
            foreach p $bp {
                set net [lindex $p 0]
                if {$flip && [dict exists $mirror_net $net]} { set net [dict get $mirror_net $net] }
                dict set uses $net n 1
            }
        }
    }
    set ft_region [dict create]
    dict for {net chs} $uses {
        if {[dict size $chs] < 2} continue
        set best ""; set bw -1
        foreach reg $regions {
            set rname [lindex $reg 0]
            set w [expr {[dict exists $weight $net,$rname] ? [dict get $weight $net,$rname] : 0}]
            if {$w > $bw} { set bw $w; set best $rname }
        }
        dict lappend ft_region $best $net
    }

    # heights of the two rows
    set nmax 0.0; set pmax 0.0
    foreach reg $regions {
        foreach u [lindex $reg 1] {
            lassign $u name kind
            if {$kind in {n p}} {
                lassign [dict get [mos_geom $cell($name) $kind] bbox] a b c d
            } elseif {$kind eq "r"} {
                lassign [bbox_of $geom([lindex $cell($name) 0])] a b c d
            } else continue
            if {$kind eq "p"} { set pmax [expr {max($pmax, $d-$b)}] } else { set nmax [expr {max($nmax, $d-$b)}] }
        }
    }
    set ybase_n 0.0
    set ytop_p [expr {$ybase_n + $nmax + 3.0 + $pmax}]

    # exported nets: one column each at the left edge
    set x0 0.5
    set reserved_all {}
    set listed [lsort -index 1 $opt_export]
    if {[llength $opt_row]} {
        set listed [concat [lsearch -all -inline -not -index 0 $listed vss] [lsearch -all -inline -index 0 $listed vss]]
    }
    foreach e $listed {
        lassign $e net where
        if {$where eq "right"} { lappend rights $net; continue }
        if {[string match before:* $where]} continue
        set pitch [expr {$where eq "left" || ($net eq "vss" && [llength $opt_row]) ? $::bridge_pitch : $col_pitch}]
        set xc [snapv [expr {$x0 + $pitch / 2.0}]]
        lappend exports [list $net $xc [expr {[dict exists $uses $net n] ? "n" : "p"}] $where]
        lappend reserved_all $xc
        set x0 [expr {$x0 + $pitch}]
    }
    if {[llength $opt_export]} { set x0 [expr {$x0 + 1.0}] }

    foreach reg $regions {
        lassign $reg rname runits
        set reserved_n $reserved_all; set reserved_p $reserved_all
        set x [expr {$x0 + 0.5}]
        foreach e $opt_export {
            lassign $e net where
            if {$where ne "before:$rname"} continue
            set xc [snapv [expr {$x + $bridge_pitch / 2.0}]]
            lappend exports [list $net $xc [expr {[dict exists $uses $net n] ? "n" : "p"}] $where]
            lappend reserved_n $xc; lappend reserved_p $xc
            set x [expr {$x + $bridge_pitch}]
        }
        if {[dict exists $ft_region $rname]} {
            foreach net [dict get $ft_region $rname] {
                set xc [snapv [expr {$x + 0.35}]]
                lappend feeds [list $net $xc]
                lappend reserved_n $xc; lappend reserved_p $xc
                set x [expr {$x + $col_pitch}]
            }
        }
        set xr $x
        set xend $xr

        # capacitors above the upper channel: the sampling row, then single units
        set xc $xr
        set caps [lmap u $runits {if {[lindex $u 1] eq "c"} {lindex $u 0} else continue}]
        if {[llength $opt_row] && [lindex $opt_row 0] in $caps} {
            lassign [plan_cap_row $xc $opt_row] w cols draws pins top dummy_tie
            lappend cap_blocks [list $cols $draws $top]
            foreach c $cols { lappend reserved_p [lindex $c 1] }
            foreach p $pins { lappend rowpins [list {*}$p $top] }
            set xc [expr {$xc + $w}]
        }
        # mirror pairs of single capacitors: the first members in order, then the second ones mirrored
        # in reverse order, so that the pair's shared plate meets its mirror image in the middle
        set singles {}; set second {}
        foreach c $caps {
            if {$c in $opt_row} continue
            set partner ""
            foreach pr $::cap_pairs { if {[lindex $pr 0] eq $c} { set partner [lindex $pr 1] } }
            if {$partner ne ""} { lappend singles [list $c 0]; set second [linsert $second 0 [list $partner 1]]; continue }
            set paired 0
            foreach pr $::cap_pairs { if {[lindex $pr 1] eq $c} { set paired 1 } }
            if {!$paired} { lappend singles [list $c 0] }
        }
        foreach cs [concat $singles $second] {
            lassign $cs c flip
            lassign [plan_cap_single $xc $c $flip] w cols draws
            lappend cap_blocks [list $cols $draws 0]
            foreach cc $cols { lappend reserved_p [lindex $cc 1] }
            set xc [expr {$xc + $w}]
        }
        set xend [expr {max($xend, $xc)}]

        # blocks under the lower channel
        # each column of blocks is stacked downwards, its blocks centred; a lower block's pins
        # rise beside the blocks above it
        if {$brname eq $rname} {
            set left $xr
            foreach column $blocks {
                set cw 0.0
                foreach blk $column { set cw [expr {max($cw, [lindex $blk 1])}] }
                set dy 0.0; set above {}
                foreach blk $column {
                    lassign $blk bc bwidth bp btop bside flip bbottom
                    set bl [snapv [expr {$left + ($cw - $bwidth) / 2.0}]]
                    lappend belows [list $bc $bl $flip $bwidth $btop $dy]
                    foreach p $bp {
                        set pin [block_pin $p $bl $bwidth $flip]
                        foreach a $above {
                            if {[lindex $pin 1] > [lindex $a 0] - 1.0 && [lindex $pin 1] < [lindex $a 1] + 1.0} {
                                error "core.tcl: pin [lindex $pin 0] of $bc rises through the block above it"
                            }
                        }
                        lappend bpins [list {*}$pin $dy]
                        lappend reserved_n [lindex $pin 1]
                    }
                    foreach p $bside {
                        lappend bridges [list {*}[block_pin $p $bl $bwidth $flip] [expr {-$dy}] [expr {$bbottom - $btop - $dy}]]
                    }
                    lappend above [list $bl [expr {$bl + $bwidth}]]
                    set dy [expr {$dy + $btop - $bbottom + 3.0}]
                }
                set left [expr {$left + $cw + 3.0}]
            }
            set xend [expr {max($xend, $left)}]
        }

        # device rows
        set xn $xr; set xp $xr
        set seq [ordered $runits]
        foreach u [lmap u $seq {if {[lindex $u 1] in {n r}} {set u} else continue}] {
            set w [expr {[lindex $u 1] eq "r" ? [res_width $u] : [slot_width [dict get [mos_geom $cell([lindex $u 0]) n] bbox]]}]
            set xn [free_x $xn $w $reserved_n]
            if {[lindex $u 1] eq "r"} { set w [plan_res $u $xn $ybase_n] } else { set w [plan_mos $u $xn $ybase_n] }
            set xn [expr {$xn + $w + $gap_n}]
        }
        foreach u [lmap u $seq {if {[lindex $u 1] eq "p"} {set u} else continue}] {
            set w [slot_width [dict get [mos_geom $cell([lindex $u 0]) p] bbox]]
            set xp [free_x $xp $w $reserved_p]
            set w [plan_mos $u $xp $ytop_p]
            set xp [expr {$xp + $w + $gap_p}]
        }
        set x0 [expr {max($xn, $xp, $xend) + 2.0}]
    }
    foreach net [lreverse $rights] {
        set xc [snapv [expr {$x0 + $bridge_pitch / 2.0}]]
        lappend exports [list $net $xc [expr {[dict exists $uses $net n] ? "n" : "p"}] right]
        set x0 [expr {$x0 + $bridge_pitch}]
    }
    if {[llength $rights]} { set x0 [expr {$x0 + 1.0}] }
    set width $x0

    # tracks: nets whose spans do not overlap share a row; supplies get wide rows of their own
    foreach ch {n p} {
        set items {}
        foreach c $conn($ch) { lappend items [lrange $c 0 1] }
        foreach f $feeds { lappend items $f }
        foreach e $exports { if {[lindex $e 2] eq $ch} { lappend items [lrange $e 0 1] } }
        if {$ch eq "p"} { foreach b $cap_blocks { foreach c [lindex $b 0] { lappend items [lrange $c 0 1] } } }
        if {$ch eq "n"} { foreach b $bpins { lappend items $b } }
        set span [dict create]
        foreach it $items {
            lassign $it net x
            if {![dict exists $span $net]} { dict set span $net [list $x $x] }
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        }
        set nets [lsort -command [list apply {{span a b} {
            expr {[lindex [dict get $span $a] 0] < [lindex [dict get $span $b] 0] ? -1 : 1}}} $span] [dict keys $span]]
        array unset row_of
        set rows {}
        foreach net $nets {
            if {$net in $supplies || $net in $opt_guard} continue
            lassign [dict get $span $net] a b
            set placed -1
            for {set i 0} {$i < [llength $rows]} {incr i} {
                lassign [lindex $rows $i] end wide
                if {!$wide && $end < $a - 1.0} { set placed $i; break }
            }
            if {$placed < 0} {
                lappend rows [list $b 0]
                set placed [expr {[llength $rows] - 1}]
            } else {
                lset rows $placed 0 $b
            }
            set row_of($net) $placed
        }
        set shields($ch) {}
        foreach net $supplies {
            if {![dict exists $span $net]} continue
            lappend rows [list 0 1]
            set row_of($net) [expr {[llength $rows] - 1}]
        }
        foreach net $opt_guard {
            if {![dict exists $span $net]} continue
            lappend rows [list 0 0]
            set row_of($net) [expr {[llength $rows] - 1}]
            lappend rows [list 0 0]
            lappend shields($ch) [list $net [expr {[llength $rows] - 1}]]
        }
        set y [expr {$ch eq "n" ? $ybase_n - $row_margin : $ytop_p + $row_margin}]
        set sign [expr {$ch eq "n" ? -1 : 1}]
        set i 0
        foreach row $rows {
            set h [expr {[lindex $row 1] ? $power_width : 0.28}]
            set yc($i) [snapv [expr {$y + $sign * $h / 2.0}]]
            set hw($i) [expr {$h / 2.0}]
            set y [expr {$y + $sign * ($h + $track_pitch - 0.28)}]
            incr i
        }
        foreach net $nets {
            set ytrack($ch,$net) $yc($row_of($net))
            set thalf($ch,$net) $hw($row_of($net))
        }
        set shield_y($ch) {}
        foreach sh $shields($ch) { lappend shield_y($ch) [list [lindex $sh 0] $yc([lindex $sh 1])] }
        set sn [expr {[dict exists $span vss] ? "vss" : "vdd"}]
        if {[llength $shields($ch)] && [dict exists $span $sn]} {
            lassign [dict get $span $sn] a b
            dict set span $sn [list [expr {min($a, -0.5)}] [expr {max($b, $width + 1.0)}]]
        }
        set spans($ch) $span
        set edge($ch) $y
    }
    set y_cap [expr {$edge(p) + 1.5}]

    # draw
    cellname create $cellname
    load $cellname
    set ::cur_cell $cellname
    run_draws $draw 0
    set top $y_cap
    foreach b $cap_blocks {
        run_draws [lindex $b 1] $y_cap
        set top [expr {max($top, $y_cap + [lindex $b 2])}]
    }
    if {[info exists dummy_tie]} {
        lassign $dummy_tie xt yt
        set xs [lindex [lsearch -inline -index 0 $exports vss] 1]
        set yt [expr {$y_cap + $yt}]
        r metal5 [expr {$xs-0.8}] [expr {$yt-0.8}] [expr {$xt+0.8}] [expr {$yt+0.8}]
        via4 $xs $yt
    }
    load $cellname
    foreach ch {n p} {
        dict for {net ab} $spans($ch) {
            lassign $ab a b
            set y $ytrack($ch,$net)
            r metal2 [expr {$a-0.3}] [expr {$y-$thalf($ch,$net)}] [expr {$b+0.3}] [expr {$y+$thalf($ch,$net)}]
        }
        foreach c $conn($ch) {
            lassign $c net x y
            riser $x $y $ytrack($ch,$net)
            via2 $x $ytrack($ch,$net)
        }
    }
    foreach f $feeds {
        lassign $f net x
        riser $x $ytrack(n,$net) $ytrack(p,$net)
        via2 $x $ytrack(n,$net); via2 $x $ytrack(p,$net)
    }
    foreach b $cap_blocks {
        foreach c [lindex $b 0] {
            lassign $c net x layer yrel
            set yt $ytrack(p,$net)
            riser $x [expr {$y_cap + $yrel}] $yt $layer
            via3 $x $yt; via2 $x $yt
        }
    }
    foreach ch {n p} {
        foreach sh $shield_y($ch) {
            lassign $sh net ys
            set a -0.5; set b [expr {$width + 1.0}]
            set sn [expr {[info exists ytrack($ch,vss)] ? "vss" : "vdd"}]
            r metal2 [expr {$a-0.3}] [expr {$ys-0.14}] [expr {$b+0.3}] [expr {$ys+0.14}]
            foreach xj [list $a $b] {
                riser $xj $ys $ytrack($ch,$sn)
                via2 $xj $ys; via2 $xj $ytrack($ch,$sn)
            }
        }
    }
    set pins {}; set side_out {}
    set ybottom [expr {$edge(n) - 0.5}]
    foreach e $exports {
        lassign $e net x ch where
        set yt $ytrack($ch,$net)
        via3 $x $yt; via2 $x $yt
        if {$where eq "top"} {
            riser $x $yt $top metal4
            lappend pins [list $net $x]
        } else {
            riser $x $ybottom $top metal4
            lappend side_out [list $net $x]
        }
    }
    foreach p $rowpins {
        lassign $p net x yrel
        lappend pins [list $net $x]
    }
    set ybelow [expr {$edge(n) - 1.0}]
    foreach b $bpins {
        lassign $b net x dy
        set yt $ytrack(n,$net)
        riser $x [expr {$ybelow - $dy}] $yt metal4
        via3 $x $yt; via2 $x $yt
    }
    foreach b $belows {
        lassign $b bc left flip bw bt dy
        set oy [expr {$ybelow - $dy - $bt}]
        if {$flip} { place $bc [expr {$left + $bw}] $oy h } else { place $bc $left $oy }
    }

    # bridges: the two side columns of a net joined on metal5, as high as both columns reach, a
    # net and its mirror image at the same height
    set ends [dict create]
    foreach b $bridges { dict lappend ends [lindex $b 0] [lrange $b 1 3] }
    set order [lsort -real -index 1 [lmap net [dict keys $ends] {
        list $net [tcl::mathfunc::min {*}[lmap e [dict get $ends $net] {lindex $e 0}]]}]]
    set used {}; set bridge_at [dict create]
    foreach item $order {
        set net [lindex $item 0]
        set list [dict get $ends $net]
        if {[llength $list] != 2} { error "core.tcl: net $net has [llength $list] side columns to bridge" }
        lassign $list e1 e2
        set x1 [expr {min([lindex $e1 0], [lindex $e2 0])}]; set x2 [expr {max([lindex $e1 0], [lindex $e2 0])}]
        set ytop [expr {$ybelow + min([lindex $e1 1], [lindex $e2 1]) - 2.0}]
        set ylow [expr {$ybelow + max([lindex $e1 2], [lindex $e2 2]) + 1.5}]
        set image [expr {[dict exists $mirror_net $net] ? [dict get $mirror_net $net] : ""}]
        set y ""
        if {[dict exists $bridge_at $image]} { set y [lindex [dict get $bridge_at $image] 2] }
        set candidates [concat $y [lmap k [lsearch -all [lrepeat 200 0] 0] {expr {$ytop - $k * $bridge_gap}}]]
        set y ""
        foreach c $candidates {
            if {$c eq "" || $c > $ytop + 1e-6 || $c < $ylow} continue
            set free 1
            foreach u $used {
                lassign $u uy ux1 ux2
                if {abs($uy - $c) < $bridge_gap - 1e-6 && $ux1 < $x2 + $bridge_gap && $ux2 > $x1 - $bridge_gap} { set free 0 }
            }
            if {$free} { set y [snapv $c]; break }
        }
        if {$y eq ""} { error "core.tcl: no height for the bridge of $net" }
        lappend used [list $y $x1 $x2]
        via4 $x1 $y; via4 $x2 $y
        r metal5 [expr {$x1-0.8}] [expr {$y-0.8}] [expr {$x2+0.8}] [expr {$y+0.8}]
        dict set bridge_at $net [list $x1 $x2 $y]
    }
    save $cellname
    return [list $width $pins $top [array get ytrack] $spans(n) $spans(p) $side_out $bridge_at $ybottom]
}

proc run_draws {list dy} {
    foreach d $list {
        switch [lindex $d 0] {
            place  { lassign $d op c x y; place $c $x [expr {$y + $dy}] }
            placeh { lassign $d op c x y; place $c $x [expr {$y + $dy}] h }
            rect  { lassign $d op layer x1 y1 x2 y2; r $layer $x1 [expr {$y1+$dy}] $x2 [expr {$y2+$dy}] }
            via1  { lassign $d op x y dir; via1 $x [expr {$y+$dy}] $dir }
            via2  { lassign $d op x y; via2 $x [expr {$y+$dy}] }
            via4  { lassign $d op x y; via4 $x [expr {$y+$dy}] }
        }
    }
}

# The mirror image of each net of side m in side p: plates, the OTA input and whatever the
# devices of the two sides pair up, device by device, with the same size and matching nets.
proc mirror_map {la lb seeds} {
    set map [dict create]
    foreach {a b} $seeds { dict set map $a $b; dict set map $b $a }
    set inner {n {expr {[string match xsamp/* $n] || [dict exists $map $n]}}}
    set left $la
    set progress 1
    while {$progress && [llength $left]} {
        set progress 0
        set still {}
        foreach a $left {
            set cands {}
            foreach b $lb {
                if {[lrange $a 5 7] ne [lrange $b 5 7] || [lindex $a 3] ne [lindex $b 3]} continue
                set ok 1
                foreach na [lindex $a 4] nb [lindex $b 4] {
                    if {[dict exists $map $na]} { if {[dict get $map $na] ne $nb} { set ok 0 } ; continue }
                    if {[dict exists $map $nb]} { set ok 0; continue }
                    if {![string match xsamp/* $na] || ![string match xsamp/* $nb]} { if {$na ne $nb} { set ok 0 } }
                }
                if {$ok} { lappend cands $b }
            }
            set same [expr {[llength $cands] > 1}]
            foreach b $cands { if {[lindex $b 4] ne [lindex $cands 0 4]} { set same 0 } }
            if {[llength $cands] == 1 || $same} {
                set b [lindex $cands 0]
                set lb [lsearch -all -inline -not -exact $lb $b]
                foreach na [lindex $a 4] nb [lindex $b 4] {
                    if {$na ne $nb} { dict set map $na $nb; dict set map $nb $na }
                }
                set progress 1
            } else {
                lappend still $a
            }
        }
        set left $still
    }
    if {[llength $left]} { error "core.tcl: no mirror image for [lmap u $left {lindex $u 0}]" }
    return $map
}

# ---- CORE
set side(m) [side_units m]
set side(p) [side_units p]
proc signature {list} { lsort [lmap u $list {lrange $u 5 7}] }
if {[signature $side(m)] ne [signature $side(p)]} { error "core.tcl: the two sides of the sampling network differ" }
set mirror_net [mirror_map $side(m) $side(p) {xm xp xsamp/a1 xsamp/a11 xsamp/a33 xsamp/a3 xsamp/b1 xsamp/b11 xsamp/b33 xsamp/b3}]
set in_side [dict create]
foreach u [concat $side(m) $side(p)] { dict set in_side [lindex $u 0] 1 }
foreach u $units { if {[lindex $u 1] eq "c"} { set unit_node([lindex $u 0]) [lindex $u 4] } }

# The plate-a cell is drawn as side p and placed right of the middle column; its mirror image,
# side m, is placed left, so that both cells' switches face the bootstraps in the middle.
# nets of the plate-a cell that the rest of the core also uses; the OTA input and the bootstrapped
# gates leave it on its inner edge
set inside [dict create]; set outside [dict create]
foreach u $units {
    set where [expr {[lsearch -exact -index 0 $side(p) [lindex $u 0]] >= 0 ? "inside" : "outside"}]
    if {[dict exists $in_side [lindex $u 0]] && $where eq "outside"} continue
    foreach n [lindex $u 4] { dict set $where $n 1 }
}
set export {}
foreach n [lsort -decreasing [dict keys $inside]] {
    if {([dict exists $outside $n] || $n in [dict get $sub core ports]) && ![regexp {^xsamp/b\d+$} $n]} {
        lappend export [list $n [expr {[regexp {^(xp|xsamp/g\d+)$} $n] ? "left" : "top"}]]
    }
}
lassign [build side [list [list side $side(p)]] [dict create row $side_row(p) export $export]] \
    side_w side_pins side_top - - - side_side - side_bottom

# ---- BOOTSTRAPS
# Each bootstrap serves a main switch on one side and its counterpart on the other, so both sit in
# one cell between the two plate-a cells, above the OTA; the gates leave it on metal5 bridges.
set boot_regions {}
foreach k {1 3} {
    lappend boot_regions [list boot$k [lmap u $units {
        if {[lindex $u 2] eq "xsamp" && ![dict exists $in_side [lindex $u 0]] &&
            [lsearch -regexp [lindex $u 4] "^xsamp/((t|q|bt)$k|(g|m)$k$k?)\$"] >= 0} {set u} else continue}]]
}
set in_boot [dict create]
set boot_nets [dict create]
foreach reg $boot_regions { foreach u [lindex $reg 1] { dict set in_boot [lindex $u 0] 1; foreach n [lindex $u 4] { dict set boot_nets $n 1 } } }
set right_nets [dict create]
foreach u $side(p) { foreach n [lindex $u 4] { dict set right_nets $n 1 } }
set export {}
foreach n [lsort [dict keys $boot_nets]] {
    if {[regexp {^xsamp/(t|q|bt|m)\d+$} $n]} continue
    set where top
    if {[regexp {^xsamp/g\d+$} $n]} { set where [expr {[dict exists $right_nets $n] ? "right" : "left"}] }
    lappend export [list $n $where]
}
lassign [build boot $boot_regions [dict create export $export]] boot_w boot_pins boot_top - - - boot_side - boot_bottom

# The OTA's regions: each gain booster beside the cascode it drives and the node it senses, the
# M side left and the P side right of the input pair and tail, so that the boosters' nets stay a
# few microns long. The top sources and PMOS cascodes share the pair's region, in the PMOS row
# above it, which keeps the folding nodes short; each BP booster ends with its sense device and
# output next to that region. The tail, the bias and the replica are drawn apart, at the left.
set ota_groups {
    {}
    {xota/xm9 xota/xbns1 xota/xbns2 xota/xbna1 xota/xbnb1 xota/xbnt1 xota/xbnc1 xota/xbnc2 xota/xbnm1 xota/xbnm2 xota/xm7}
    {xota/xbpa1 xota/xbps1 xota/xbpt1 xota/xbpc1 xota/xbpm1 xota/xbps2 xota/xbpb1 xota/xbpc2 xota/xbpm2}
    {xota/xm5 xota/xm3 xota/xm1 xota/xm2 xota/xm4 xota/xm6}
    {xota/xbpm4 xota/xbpc4 xota/xbpb2 xota/xbps4 xota/xbpm3 xota/xbpc3 xota/xbpt2 xota/xbps3 xota/xbpa2}
    {xota/xm8 xota/xbnm4 xota/xbnm3 xota/xbnc4 xota/xbnc3 xota/xbnt2 xota/xbnb2 xota/xbna2 xota/xbns4 xota/xbns3 xota/xm10}
}
set ota_units [lmap u $units {if {[lindex $u 2] eq "xota"} {set u} else continue}]
set ota_regions {}
set grouped [concat {*}$ota_groups]
set k 0
foreach g $ota_groups {
    if {[llength $g]} {
        set list {}
        foreach name $g { foreach u $ota_units { if {[lindex [split [lindex $u 0] .] 0] eq $name} { lappend list $u } } }
    } else {
        set list [lmap u $ota_units {if {[join [lrange [split [lindex $u 0] .] 0 0] .] ni $grouped} {set u} else continue}]
    }
    lappend ota_regions [list ota$k $list]
    incr k
}
set export {}
foreach n {vdd vss resp resn vcmfb vbcm ib} { lappend export [list $n top] }
lappend export {xm before:ota3} {xp before:ota4}
lassign [build ota $ota_regions [dict create export $export guard {xm xp resp resn vcmfb vbcm}]] \
    ota_w ota_pins ota_top - - - ota_side - ota_bottom

set main_regions {}
foreach rname {xcmfb xsamp} {
    lappend main_regions [list $rname [lmap u $units {
        if {[lindex $u 2] eq $rname && ![dict exists $in_side [lindex $u 0]] && ![dict exists $in_boot [lindex $u 0]]} {set u} else continue}]]
}
set blocks [list [list [list side $side_w $side_pins $side_top $side_side 1 $side_bottom]] \
                 [list [list boot $boot_w $boot_pins $boot_top $boot_side 0 $boot_bottom] \
                       [list ota $ota_w $ota_pins $ota_top $ota_side 0 $ota_bottom]] \
                 [list [list side $side_w $side_pins $side_top $side_side 0 $side_bottom]]]
lassign [build core $main_regions [dict create below [list xsamp $blocks] \
    guard {resp resn vcmfb vbcm xcmfb/a1 xcmfb/a2 xcmfb/b1 xcmfb/b2}]] \
    core_w core_pins core_top ytracks span_n span_p - bridge_at

# ---- PORTS
load core
array set yt $ytracks
foreach p [dict get $sub core ports] {
    if {[dict exists $bridge_at $p]} {
        lassign [dict get $bridge_at $p] x - y
        box ${x}um ${y}um ${x}um ${y}um
        label $portcase(core,$p) FreeSans 0.1 0 0 0 c metal5
        port make
        continue
    }
    if {[dict exists $span_n $p]} { set ch n; set sp $span_n } elseif {[dict exists $span_p $p]} { set ch p; set sp $span_p } else {
        error "core.tcl: port $p has no track"
    }
    set x [snapv [expr {[lindex [dict get $sp $p] 0] - 0.1}]]
    box ${x}um $yt($ch,$p)um ${x}um $yt($ch,$p)um
    label $portcase(core,$p) FreeSans 0.1 0 0 0 c metal2
    port make
}
save core
gds write core.gds
quit -noprompt
