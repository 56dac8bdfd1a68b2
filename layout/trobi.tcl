# ------------------------------------------------------------------------------------------------
# trobi.tcl: core, start-up and bank drawn from kit generators
# ------------------------------------------------------------------------------------------------

# --- Helpers ------------------------------------------------------------------------------------
# Lengths in um. Nets run as horizontal met2 tracks, joined by met1 verticals.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Device cells, one per type and size
# Each is drawn centred on the origin by the kit's generator, with gate contacts top and bottom on
# li only, so that source and drain columns can leave on met1 through either side. The device cell
# is left as the edit cell, so a block must create its devices before it loads its own cell.
# select bbox answers in internal units, 5 nm with the kit's magicrc.
array set devices {}

proc device {type w l {nf 1}} {
    global devices
    set name [string map {. p} "[string range $type 14 end]_w${w}_l${l}_nf${nf}"]
    if {[info exists devices($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set pars [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf $nf topc 1 botc 1 viagate 0]]
    sky130::${type}_draw $pars
    box values -500um -500um 500um 500um
    select clear
    select area polycont
    set strip [lindex [select bbox] 3]
    select clear
    select area locali
    set ring [select bbox]
    select clear
    set devices($name) [dict create w $w l $l nf $nf \
        gate [expr {$strip * 0.005 - $w / 2.0 - 0.085}] pitch [expr {$l + 0.29}] \
        ring_x [expr {[lindex $ring 2] * 0.005 - 0.085}] ring_y [expr {[lindex $ring 3] * 0.005 - 0.085}]]
    return $name
}

# Half sizes of the edit cell's guard ring, to the middle of its li
proc ring_half {} {
    box values -500um -500um 500um 500um
    select clear
    select area locali
    set ring [select bbox]
    select clear
    return [list [expr {[lindex $ring 2] * 0.005 - 0.085}] [expr {[lindex $ring 3] * 0.005 - 0.085}]]
}

# Device cell placed at x y
proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

# x of source/drain column k, 0 at the left
proc column {name x k} {
    global devices
    set d $devices($name)
    return [expr {$x + ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

# y of the diffusion edge, side 1 top or -1 bottom
proc edge {name y side} {
    global devices
    return [expr {$y + $side * [dict get $devices($name) w] / 2.0}]
}

# Gate contacts, one mcon a finger, met1 to y_to
# A short gate takes its met1 pad wide and flat, to keep it clear of the column ends.
proc gate_to {name x y side y_to} {
    global devices
    set d $devices($name)
    set yg [expr {$y + $side * ([dict get $d w] / 2.0 + [dict get $d gate])}]
    lassign [expr {[dict get $d l] < 0.5 ? {0.145 0.115} : {0.115 0.145}}] pad_x pad_y
    for {set k 0} {$k < [dict get $d nf]} {incr k} {
        set xg [expr {[column $name $x $k] + [dict get $d pitch] / 2.0}]
        rect viali [expr {$xg - 0.085}] [expr {$yg - 0.085}] [expr {$xg + 0.085}] [expr {$yg + 0.085}]
        rect metal1 [expr {$xg - $pad_x}] [expr {$yg - $pad_y}] [expr {$xg + $pad_x}] [expr {$yg + $pad_y}]
        vwire metal1 $xg $yg $y_to
        via1 $xg $y_to
    }
}

# Column k on met1 to y_to, via there
proc column_to {name x y k side y_to {via 1}} {
    set xc [column $name $x $k]
    vwire metal1 $xc [expr {[edge $name $y $side] - $side * 0.1}] $y_to
    if {$via} {via1 $xc $y_to}
}

# Column k to its own guard ring on li
proc column_to_ring {name x y k} {
    global devices
    set d $devices($name)
    set xc [column $name $x $k]
    set out [expr {$k == 0 ? -1 : 1}]
    set half [expr {min(0.5, [dict get $d w] / 4.0)}]
    rect locali [expr {$xc - $out * 0.06}] [expr {$y - $half}] \
        [expr {$xc + $out * 0.6}] [expr {$y + $half}]
}

# Guard ring to a rail track, from its left corner on side 1 (top) or -1 (bottom)
proc ring_to {name x y side y_to} {
    global devices
    set d $devices($name)
    set xr [expr {$x - [dict get $d ring_x]}]
    set yr [expr {$y + $side * [dict get $d ring_y]}]
    rect viali [expr {$xr - 0.085}] [expr {$yr - 0.085}] [expr {$xr + 0.085}] [expr {$yr + 0.085}]
    rect metal1 [expr {$xr - 0.115}] [expr {$yr - 0.145}] [expr {$xr + 0.115}] [expr {$yr + 0.145}]
    vwire metal1 $xr $yr $y_to
    via1 $xr $y_to
    return $xr
}

# Guard ring to a rail track by its key
proc tie_ring {name x y side key} {
    track_at $key [ring_to $name $x $y $side [track_y $key]]
}

# Dummy gate and columns to the guard ring
proc tie_dummy {name x y} {
    global devices
    set d $devices($name)
    set y1 [expr {$y + [dict get $d w] / 2.0 + [dict get $d gate]}]
    rect locali [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] [expr {$y + [dict get $d w] / 2.0 + 0.8}]
    column_to_ring $name $x $y 0
    column_to_ring $name $x $y [dict get $d nf]
}

# Tracks, one met2 run per net and channel
# Each is painted last, over the span of its vias.
array set tracks {}

proc track {key net y {width 0.4}} {
    global tracks
    set tracks($key) [dict create net $net y $y width $width xs {}]
}

proc track_y {key} {
    global tracks
    return [dict get $tracks($key) y]
}

proc track_at {key x} {
    global tracks
    dict lappend tracks($key) xs $x
}

proc draw_tracks {} {
    global tracks
    foreach key [array names tracks] {
        set t $tracks($key)
        set xs [lsort -real [dict get $t xs]]
        if {[llength $xs] == 0} continue
        hwire metal2 [dict get $t y] [expr {[lindex $xs 0] - 0.6}] [expr {[lindex $xs end] + 0.6}] \
            [dict get $t width]
    }
    array unset tracks
}

# Spine, met1 joining the tracks named at x
proc spine {x keys} {
    set ys {}
    foreach key $keys {
        lappend ys [track_y $key]
        track_at $key $x
        via1 $x [track_y $key]
    }
    set ys [lsort -real $ys]
    vwire metal1 $x [lindex $ys 0] [lindex $ys end] 0.3
}

# Port label at a track's left end
# A port that reaches no device keeps a short met2 stub. With port 0 the label only names the net.
proc pin {key {port 1}} {
    global tracks
    if {[llength [dict get $tracks($key) xs]] == 0} {
        track_at $key 3.0
        track_at $key 5.0
    }
    set t $tracks($key)
    set x [lindex [lsort -real [dict get $t xs]] 0]
    set half [expr {[dict get $t width] / 2.0}]
    set y [dict get $t y]
    rect metal2 [expr {$x - 0.6}] [expr {$y - $half}] [expr {$x + 0.4}] [expr {$y + $half}]
    label [dict get $t net] c metal2
    if {$port} {port make}
}

# Every column of a device to its guard ring on li, for a dummy of several fingers
proc tie_columns {name x y} {
    global devices
    set d $devices($name)
    set half [expr {min(0.5, [dict get $d w] / 4.0)}]
    rect locali [expr {[column $name $x 0] - 0.085}] [expr {$y - $half}] \
        [expr {[column $name $x [dict get $d nf]] + 0.085}] [expr {$y + $half}]
}

# Mirror unit, PMOS main over its cascode
# MP1's unit, also drawn for MP2 and the bank's feed MPF so that all share one geometry. The main's
# drain column drops onto the cascode's first column (the inner node, key np); the cascode's odd
# columns are its drain. Keys name the tracks; np empty draws a dummy pair.
proc mirror_unit {pmain pcas x y_pmain y_pcas pg pc vdd np drain} {
    set xc [expr {$x + [column $pmain 0 1] - [column $pcas 0 0]}]
    set nf [dict get $::devices($pcas) nf]
    place $pmain $x $y_pmain
    place $pcas $xc $y_pcas
    tie_ring $pcas $xc $y_pcas 1 $vdd
    if {$np eq ""} {
        tie_dummy $pmain $x $y_pmain
        tie_dummy $pcas $xc $y_pcas
        tie_columns $pcas $xc $y_pcas
        tie_ring $pmain $x $y_pmain -1 $vdd
        return
    }
    gate_to $pmain $x $y_pmain 1 [track_y $pg]
    track_at $pg $x
    column_to_ring $pmain $x $y_pmain 0
    column_to $pmain $x $y_pmain 0 -1 [track_y $vdd]
    track_at $vdd [column $pmain $x 0]
    column_to $pmain $x $y_pmain 1 -1 [edge $pcas $y_pcas 1] 0
    via1 [column $pmain $x 1] [track_y $np]
    track_at $np [column $pmain $x 1]
    gate_to $pcas $xc $y_pcas -1 [track_y $pc]
    track_at $pc [column $pcas $xc 0]
    track_at $pc [column $pcas $xc $nf]
    for {set k 1} {$k <= $nf} {incr k} {
        set key [expr {$k % 2 ? $drain : $np}]
        column_to $pcas $xc $y_pcas $k 1 [track_y $key]
        track_at $key [column $pcas $xc $k]
    }
}

# --- trobi_bank ---------------------------------------------------------------------------------

proc draw_bank {} {
    # Sizes
    set nmain_w 13.5;  set nmain_l 13.5
    set ncas_w  8;     set ncas_l  2
    set pmain_w 30;    set pmain_l 12
    set pcas_w  20;    set pcas_l  1
    set feed_w  10;    set feed_l  2
    set feedc_w 11.25; set feedc_l 0.5;  set feedc_nf 2
    set feed_pitch 5
    set mnb_w   3.4;   set mnb_l   13.5
    set mpb_w   1;     set mpb_l   6
    set sw_w    0.42;  set sw_l    4
    set rnc_w   1;     set rnc_l   52
    set ksnk_w  8;     set ksnk_l  0.15
    set ksrc_w  16;    set ksrc_l  1;    set ksrc_nf  2
    set rf_w    0.35;  set rf_l    200
    set dnc_w   0.42;  set dnc_l   2
    set dpcb_w  1;     set dpcb_l  0.5
    set npitch  [expr {$nmain_l + $ncas_l + 1.5}]
    set ppitch  [expr {$pmain_l + $pcas_l + 2}]

    # Unit order, mirrored about the centre, a dummy at each end
    set nunits {DUMMY SNK1 SNK2 SNK3 SNK4 PGB PGB NG NG PGB PGB SNK4 SNK3 SNK2 SNK1 DUMMY}
    set punits {DUMMY SRC1 SRC2 PGB PGB PGB PGB SRC2 SRC1 DUMMY}

    # Cascode gate of each unit, and the clamps in the cascode rows' gaps (gap k follows unit k)
    set ngates {SNK1 NC1 SNK2 NC2 SNK3 NC3 SNK4 NC4 PGB NC NG NC}
    set pgates {SRC1 PCB1 SRC2 PCB2 PGB PCB}
    set nclamps {1 SNK1 3 SNK3 11 SNK4 13 SNK2}
    set pclamps {1 SRC1 7 SRC2}
    set ndowns  {5 NC1 6 NC2 8 NC3 9 NC4}

    set nmain [device sky130_fd_pr__nfet_01v8 $nmain_w $nmain_l]
    set ncas  [device sky130_fd_pr__nfet_01v8 $ncas_w $ncas_l]
    set pmain [device sky130_fd_pr__pfet_01v8_lvt $pmain_w $pmain_l]
    set pcas  [device sky130_fd_pr__pfet_01v8_lvt $pcas_w $pcas_l]
    set feed  [device sky130_fd_pr__pfet_01v8_lvt $feed_w $feed_l]
    set feedc [device sky130_fd_pr__pfet_01v8 $feedc_w $feedc_l $feedc_nf]
    set mnb   [device sky130_fd_pr__nfet_01v8 $mnb_w $mnb_l]
    set mpb   [device sky130_fd_pr__pfet_01v8_lvt $mpb_w $mpb_l]
    set sw    [device sky130_fd_pr__nfet_01v8 $sw_w $sw_l]
    set ksnk  [device sky130_fd_pr__nfet_01v8 $ksnk_w $ksnk_l]
    set ksrc  [device sky130_fd_pr__pfet_01v8_lvt $ksrc_w $ksrc_l $ksrc_nf]
    set dnc   [device sky130_fd_pr__nfet_01v8 $dnc_w $dnc_l]
    set dpcb  [device sky130_fd_pr__pfet_01v8 $dpcb_w $dpcb_l]
    set rnc   [string map {. p} "res_high_po_w${rnc_w}_l${rnc_l}"]
    load $rnc -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w $rnc_w l $rnc_l wmin $rnc_w wmax $rnc_w]]
    lassign [ring_half] rnc_ring_y rnc_ring_x
    set rf    [string map {. p} "res_high_po_w${rf_w}_l${rf_l}"]
    load $rf -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w $rf_w l $rf_l wmin $rf_w wmax $rf_w]]
    lassign [ring_half] rf_ring_y rf_ring_x
    load trobi_bank -silent

    # Row heights and tracks, bottom to top
    set y_nmain 0
    track G.NG NG [expr {$y_nmain - $nmain_w / 2 - 1.85}]
    track A.VSS  VSS  [expr {$y_nmain + $nmain_w / 2 + 2.75}] 2.0
    set y 11.2
    # VSS shields between the sink pins' tracks, which run the bank's length side by side
    foreach net {NG SNK1 SH1 SNK2 SH2 SNK3 SH3 SNK4 PGB PCB VDD} {
        track A.$net [expr {[string match SH* $net] ? "VSS" : $net}] $y
        set y [expr {$y + 0.8}]
    }
    set y_ncas [expr {$y + 0.4 + $ncas_w / 2 + 0.9}]
    set y [expr {$y_ncas + $ncas_w / 2 + 2.0}]
    foreach net {NC NC1 NC2 NC3 NC4 PCB PCB1 PCB2 PC PDI} {
        track G.$net $net $y
        set y [expr {$y + 0.8}]
    }
    set y_pcas [expr {$y + 0.6 + $pcas_w / 2 + 1.0}]
    set y [expr {$y_pcas + $pcas_w / 2 + 2.0}]
    foreach net {VSS PX11 PX12 PX21 PX22 PCB NC SH4 SRC1 SH5 SRC2 SH6 PGB PDB} {
        track B.$net [expr {[string match SH* $net] ? "VSS" : $net}] $y
        set y [expr {$y + 0.8}]
    }
    track B.VDD VDD [expr {$y + 0.6}] 2.0
    set y_pmain [expr {$y + 1.6 + $pmain_w / 2 + 1.0}]
    set y_feed  [expr {$y_pmain - $pmain_w / 2 + $feed_w / 2}]
    track T.PGB PGB [expr {$y_pmain + $pmain_w / 2 + 1.85}]
    track T.PG  PG  [expr {$y_feed + $feed_w / 2 + 1.85}]

    # NMOS rows, cascode over each main's drain column
    set x0 0
    set offset [expr {[column $nmain 0 1] - [column $ncas 0 0]}]
    set i 0
    foreach net $nunits {
        set x [expr {$x0 + $i * $npitch}]
        set xc [expr {$x + $offset}]
        place $nmain $x $y_nmain
        place $ncas $xc $y_ncas
        tie_ring $ncas $xc $y_ncas -1 A.VSS
        if {$net eq "DUMMY"} {
            tie_dummy $nmain $x $y_nmain
            tie_dummy $ncas $xc $y_ncas
            tie_ring $nmain $x $y_nmain 1 A.VSS
        } else {
            gate_to $nmain $x $y_nmain -1 [track_y G.NG]
            track_at G.NG $x
            column_to_ring $nmain $x $y_nmain 0
            column_to $nmain $x $y_nmain 0 1 [track_y A.VSS]
            track_at A.VSS [column $nmain $x 0]
            column_to $nmain $x $y_nmain 1 1 [edge $ncas $y_ncas -1] 0
            set gate G.[dict get $ngates $net]
            gate_to $ncas $xc $y_ncas 1 [track_y $gate]
            track_at $gate $xc
            column_to $ncas $xc $y_ncas 1 -1 [track_y A.$net]
            track_at A.$net [column $ncas $xc 1]
        }
        incr i
    }

    # Sink clamps, between cascodes
    # Gate up to NC, both columns down to the A tracks, as the short gate leaves no room beside it.
    foreach {gap net} $nclamps {
        set x [expr {$x0 + ($gap + 0.5) * $npitch + $offset}]
        place $ksnk $x $y_ncas
        tie_ring $ksnk $x $y_ncas -1 A.VSS
        gate_to $ksnk $x $y_ncas 1 [track_y G.NC]
        track_at G.NC $x
        column_to $ksnk $x $y_ncas 0 -1 [track_y A.VDD]
        track_at A.VDD [column $ksnk $x 0]
        column_to $ksnk $x $y_ncas 1 -1 [track_y A.$net]
        track_at A.$net [column $ksnk $x 1]
    }

    # NC power-down clamps, in the middle gaps
    # Gate and drain both go up to the G tracks, which the long gate leaves room for.
    foreach {gap net} $ndowns {
        set x [expr {$x0 + ($gap + 0.5) * $npitch + $offset}]
        place $dnc $x $y_ncas
        tie_ring $dnc $x $y_ncas -1 A.VSS
        column_to_ring $dnc $x $y_ncas 0
        gate_to $dnc $x $y_ncas 1 [track_y G.PDI]
        track_at G.PDI $x
        column_to $dnc $x $y_ncas 1 1 [track_y G.$net]
        track_at G.$net [column $dnc $x 1]
    }

    # MNB at the right end of the main row
    set x [expr {$x0 + $i * $npitch - $nmain_l / 2 + $mnb_l / 2}]
    place $mnb $x $y_nmain
    gate_to $mnb $x $y_nmain -1 [track_y G.NG]
    track_at G.NG $x
    column_to_ring $mnb $x $y_nmain 0
    column_to $mnb $x $y_nmain 0 1 [track_y A.VSS]
    track_at A.VSS [column $mnb $x 0]
    column_to $mnb $x $y_nmain 1 1 [track_y A.PCB]
    track_at A.PCB [column $mnb $x 1]
    set x_end [expr {$x + $mnb_l / 2 + 2}]

    # PMOS rows, centred over the NMOS units
    set xn_centre [expr {$x0 + ([llength $nunits] - 1) * $npitch / 2.0}]
    set xp0 [expr {$xn_centre - ([llength $punits] - 1) * $ppitch / 2.0}]
    set offset [expr {[column $pmain 0 1] - [column $pcas 0 0]}]
    set i 0
    set source 0
    foreach net $punits {
        set x [expr {$xp0 + $i * $ppitch}]
        set xc [expr {$x + $offset}]
        place $pmain $x $y_pmain
        place $pcas $xc $y_pcas
        tie_ring $pcas $xc $y_pcas 1 B.VDD
        if {$net eq "DUMMY"} {
            tie_dummy $pmain $x $y_pmain
            tie_dummy $pcas $xc $y_pcas
            tie_ring $pmain $x $y_pmain -1 B.VDD
        } else {
            gate_to $pmain $x $y_pmain 1 [track_y T.PGB]
            track_at T.PGB $x
            column_to_ring $pmain $x $y_pmain 0
            column_to $pmain $x $y_pmain 0 -1 [track_y B.VDD]
            track_at B.VDD [column $pmain $x 0]
            column_to $pmain $x $y_pmain 1 -1 [edge $pcas $y_pcas 1] 0
            set gate G.[dict get $pgates $net]
            gate_to $pcas $xc $y_pcas -1 [track_y $gate]
            track_at $gate $xc
            column_to $pcas $xc $y_pcas 1 1 [track_y B.$net]
            track_at B.$net [column $pcas $xc 1]
            # Source unit's PX to its power-down switch
            if {$net ne "PGB"} {
                set px [lindex {PX11 PX21 PX22 PX12} $source]
                via1 [column $pmain $x 1] [track_y B.$px]
                track_at B.$px [column $pmain $x 1]
                incr source
            }
        }
        incr i
    }
    set xp_end [expr {$xp0 + ([llength $punits] - 1) * $ppitch}]

    # Source clamps, between cascodes
    # Two fingers of half width fit the cascode row. The pin takes the middle column.
    foreach {gap net} $pclamps {
        set x [expr {$xp0 + ($gap + 0.5) * $ppitch + $offset}]
        place $ksrc $x $y_pcas
        tie_ring $ksrc $x $y_pcas 1 B.VDD
        gate_to $ksrc $x $y_pcas -1 [track_y G.PCB]
        track_at G.PCB [column $ksrc $x 0]
        track_at G.PCB [column $ksrc $x $ksrc_nf]
        for {set k 0} {$k <= $ksrc_nf} {incr k} {
            set key [expr {$k % 2 ? "B.$net" : "B.VSS"}]
            column_to $ksrc $x $y_pcas $k 1 [track_y $key]
            track_at $key [column $ksrc $x $k]
        }
    }

    # Feed MPF/MPFC, then MPB, right of the PMOS units
    # MP1's units between dummies, at the core's pitch. MPF's drain meets MPFC's sources on a met2
    # track at B.SRC2's height, where the source tracks have already ended.
    track F.NPF NPF [track_y B.SRC2]
    set x [expr {$xp_end + $pmain_l / 2 + 4}]
    foreach unit {DUMMY MPF MPF MPF MPF DUMMY} {
        set x [expr {$x + $feed_pitch}]
        if {$unit eq "DUMMY"} {
            mirror_unit $feed $feedc $x $y_feed $y_pcas T.PG G.PC B.VDD "" ""
        } else {
            mirror_unit $feed $feedc $x $y_feed $y_pcas T.PG G.PC B.VDD F.NPF B.NC
        }
    }
    set xc [expr {$x + [column $feed 0 1] - [column $feedc 0 0]}]
    set x [expr {[column $feedc $xc $feedc_nf] + $mpb_l / 2 + 4}]
    place $mpb $x $y_pcas
    gate_to $mpb $x $y_pcas -1 [track_y G.PCB]
    track_at G.PCB $x
    column_to_ring $mpb $x $y_pcas 0
    column_to $mpb $x $y_pcas 0 1 [track_y B.VDD]
    track_at B.VDD [column $mpb $x 0]
    column_to $mpb $x $y_pcas 1 1 [track_y B.PCB]
    track_at B.PCB [column $mpb $x 1]

    # PCB power-down clamps, right of MPB
    # The short gate leaves no room for a column beside its via, so the gate goes up to PDB, the
    # drain down to its filtered gate, and the source reaches VDD through the ring.
    set ring_mpb  [dict get $::devices($mpb) ring_x]
    set ring_dpcb [dict get $::devices($dpcb) ring_x]
    set x [expr {$x + $ring_mpb + 1.0 + $ring_dpcb}]
    foreach net {PCB1 PCB2} {
        place $dpcb $x $y_pcas
        tie_ring $dpcb $x $y_pcas 1 B.VDD
        column_to_ring $dpcb $x $y_pcas 0
        gate_to $dpcb $x $y_pcas 1 [track_y B.PDB]
        track_at B.PDB $x
        column_to $dpcb $x $y_pcas 1 -1 [track_y G.$net]
        track_at G.$net [column $dpcb $x 1]
        set x [expr {$x + 2 * $ring_dpcb + 1.0}]
    }
    set xp_last [expr {$x - $ring_dpcb}]

    # One n-well over every PMOS device
    rect nwell [expr {$xp0 - 8}] [expr {$y_pcas - $pcas_w / 2 - 1.2}] \
        [expr {$xp_last + 1}] [expr {max($y_pmain + $pmain_w / 2, $y_feed + $feed_w / 2) + 1.2}]

    # Source pull-downs, left of the n-well
    set sw_pitch [expr {2 * [dict get $::devices($sw) ring_x] + 1.0}]
    set x [expr {$xp0 - 9 - $sw_pitch / 2}]
    foreach px {PX11 PX12 PX21 PX22} {
        place $sw $x $y_pcas
        gate_to $sw $x $y_pcas -1 [track_y G.PDI]
        track_at G.PDI $x
        column_to_ring $sw $x $y_pcas 0
        column_to $sw $x $y_pcas 0 1 [track_y B.VSS]
        track_at B.VSS [column $sw $x 0]
        column_to $sw $x $y_pcas 1 1 [track_y B.$px]
        track_at B.$px [column $sw $x 1]
        set x [expr {$x - $sw_pitch}]
    }

    # RNC under the NG diode units, along the row, between two dummies
    # As R1's: the dummies' ends are tied on li to their rings, and the rings are joined on li at
    # both ends and tied to VSS. NG and NC leave the active segments on met2, over the dummies.
    set end [expr {$rnc_l / 2 + 1.0}]
    set ring [expr {$rnc_l / 2 + 2.7}]
    set ys {}
    for {set k 0} {$k < 4} {incr k} {
        set y [expr {[track_y G.NG] - 2.4 - $k * 3.4}]
        lappend ys $y
        box values 0 0 0 0
        getcell $rnc 90 child 0 0 parent [um $xn_centre] [um $y]
        if {$k == 0 || $k == 3} {
            foreach side {-1 1} {
                rect locali [expr {$xn_centre + $side * $end}] [expr {$y - 0.2}] \
                    [expr {$xn_centre + $side * $ring}] [expr {$y + 0.2}]
            }
        }
    }
    lassign $ys y_dummy y_upper y_lower y_bottom
    track R.NC  NC  [expr {$y_bottom - 2.4}]
    track R.VSS VSS [expr {$y_bottom - 3.2}]
    set x [expr {$xn_centre + $end}]
    via1 $x $y_upper
    vwire metal2 $x $y_upper [track_y G.NG] 0.4
    track_at G.NG $x
    vwire metal1 [expr {$xn_centre - $end}] $y_upper $y_lower 0.3
    via1 $x $y_lower
    vwire metal2 $x $y_lower [track_y R.NC] 0.4
    track_at R.NC $x
    foreach side {-1 1} {
        vwire locali [expr {$xn_centre + $side * $rnc_ring_x}] $y_bottom $y_dummy 0.17
    }
    set x [expr {$xn_centre - $rnc_ring_x}]
    set y [expr {$y_bottom - $rnc_ring_y}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    vwire metal1 $x $y [track_y R.VSS]
    via1 $x [track_y R.VSS]
    track_at R.VSS $x

    # Cascode gate filters, one row each under RNC
    # Each is one straight resistor as the kit draws it, the PCB pair outermost. Ends leave on met2,
    # west to NC or PCB and east to the filtered gate. The rings are joined on li at both ends and
    # tied to VSS at the bottom.
    set filters {PCB PCB1 NC NC1 NC NC2 NC NC3 NC NC4 PCB PCB2}
    set end [expr {$rf_l / 2 + 1.0}]
    set y [expr {[track_y R.VSS] - 2.2}]
    foreach {west east} $filters {
        set y_filter($east) $y
        box values 0 0 0 0
        getcell $rf 90 child 0 0 parent [um $xn_centre] [um $y]
        track W.$east $west $y
        track E.$east $east $y
        set x [expr {$xn_centre - $end}]
        via1 $x $y
        track_at W.$east $x
        set x [expr {$xn_centre + $end}]
        via1 $x $y
        track_at E.$east $x
        set y [expr {$y - 2.4}]
    }
    set y_top $y_filter(PCB1)
    set y_bottom $y_filter(PCB2)
    foreach side {-1 1} {
        vwire locali [expr {$xn_centre + $side * $rf_ring_x}] $y_bottom $y_top 0.17
    }
    track R2.VSS VSS [expr {$y_bottom - 2.0}]
    set x [expr {$xn_centre - $rf_ring_x}]
    set y [expr {$y_bottom - $rf_ring_y}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    vwire metal1 $x $y [track_y R2.VSS]
    via1 $x [track_y R2.VSS]
    track_at R2.VSS $x

    # Spines, east for the filtered gates, west for the rest
    set x [expr {$x_end + 0.8}]
    foreach net {NC1 NC2 NC3 NC4 PCB1 PCB2} {
        spine $x [list E.$net G.$net]
        set x [expr {$x + 1.2}]
    }
    set x [expr {$x0 - $nmain_l / 2 - 3}]
    foreach keys {{G.NG A.NG} {R.NC G.NC B.NC W.NC1 W.NC2 W.NC3 W.NC4} {A.PGB B.PGB T.PGB}
                  {A.PCB G.PCB B.PCB W.PCB1 W.PCB2} {R.VSS A.VSS B.VSS R2.VSS A.SH1 A.SH2 A.SH3 B.SH4 B.SH5 B.SH6}
                  {A.VDD B.VDD}} {
        spine $x $keys
        set x [expr {$x - 1.2}]
    }

    # Shields over the span of the tracks beside them
    global tracks
    foreach {shield below above} {A.SH1 A.SNK1 A.SNK2 A.SH2 A.SNK2 A.SNK3 A.SH3 A.SNK3 A.SNK4
                                  B.SH4 B.SRC1 B.SRC1 B.SH5 B.SRC1 B.SRC2 B.SH6 B.SRC2 B.SRC2} {
        set xs [concat [dict get $tracks($below) xs] [dict get $tracks($above) xs]]
        track_at $shield [tcl::mathfunc::min {*}$xs]
        track_at $shield [tcl::mathfunc::max {*}$xs]
    }

    # Pins
    foreach key {B.VDD A.VSS G.PDI B.PDB T.PG G.PC T.PGB G.PCB G.NG G.NC
                 A.SNK1 A.SNK2 A.SNK3 A.SNK4 B.SRC1 B.SRC2} {
        pin $key
    }
    foreach key {G.NC1 G.NC2 G.NC3 G.NC4 G.PCB1 G.PCB2} {
        pin $key 0
    }
    draw_tracks
    gds write trobi_bank.gds
}

# --- trobi_startup ------------------------------------------------------------------------------

proc draw_startup {} {
    # Devices, left to right in each row: name type w l gate drain source
    # The pull-up stack is drawn apart, turned to run its length up the row.
    set stack_w 0.42;  set stack_l 20;  set stack_n 12;  set stack_pitch 2.8
    set cd_w    4
    set pmos {
        MPP  sky130_fd_pr__pfet_01v8     1    0.5  PDB  D    VDD
        MIDP sky130_fd_pr__pfet_01v8     0.42 4    D    DN   VDD
        MSP1 sky130_fd_pr__pfet_01v8     2    0.5  DN   SUM  VDD
        MSP2 sky130_fd_pr__pfet_01v8     2    0.5  PDI  SU   SUM
        MKF  sky130_fd_pr__pfet_01v8     0.42 1    VSS  SUK  SU
    }
    set nmos {
        MS3  sky130_fd_pr__nfet_01v8_lvt 1    2    NY   D    VSS
        MIDN sky130_fd_pr__nfet_01v8     1    1    D    DN   VSS
        MSN1 sky130_fd_pr__nfet_01v8     1    0.5  DN   SU   VSS
        MSN2 sky130_fd_pr__nfet_01v8     1    0.5  PDI  SU   VSS
        MS1  sky130_fd_pr__nfet_01v8_lvt 2    0.5  SU   VDD  NX
        MS2  sky130_fd_pr__nfet_01v8     2    0.5  SU   PC   VSS
        MK1  sky130_fd_pr__nfet_01v8_lvt 4    0.5  SUK  VDD  NG
        MK3  sky130_fd_pr__nfet_01v8     0.42 2    SU   PCB  VSS
        MKD1 sky130_fd_pr__nfet_01v8_lvt 4    0.5  SUK  SUK  KM
        MKD2 sky130_fd_pr__nfet_01v8     6    2    KM   KM   VSS
        MKN  sky130_fd_pr__nfet_01v8     0.42 0.5  DN   SUK  VSS
    }

    set stack [device sky130_fd_pr__pfet_01v8 $stack_w $stack_l]
    set nw_max 0
    foreach row {pmos nmos} {
        foreach {label type w l gate drain source} [set $row] {
            set dev($label) [device $type $w $l]
            if {$row eq "nmos"} {set nw_max [expr {max($nw_max, $w)}]}
        }
    }
    set cd [string map {. p} "cap_mim_m3_1_w${cd_w}_l${cd_w}"]
    load $cd -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $cd_w l $cd_w]]
    load trobi_startup -silent

    # Vias to the MIM plates
    set via2 {{x y} {
        rect metal2 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }}
    set via3 {{x y} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }}

    # Row heights and tracks, NMOS row at 0, PMOS row at y_p
    set y_n 0
    set y [expr {-$nw_max / 2.0 - 2.0}]
    foreach net {SU PDI DN D NY PGB SUK KM} {
        track G.$net $net $y
        set y [expr {$y - 0.8}]
    }
    set y [expr {$nw_max / 2.0 + 2.6}]
    track A.VSS VSS $y 1.0
    set y [expr {$y + 1.0}]
    foreach net {D DN SU SUM NX PC NG PCB SUK KM} {
        track A.$net $net $y
        set y [expr {$y + 0.8}]
    }
    track A.VDD VDD [expr {$y + 0.2}] 1.0
    set y_p [expr {$y + 13.5}]
    track S.VSS VSS $y_p
    set y [expr {$y_p + 3.0}]
    foreach net {PDB D DN PDI VSS} {
        track T.$net $net $y
        set y [expr {$y + 0.8}]
    }

    # Pull-up stack, gates on VSS along the middle
    # The series joins alternate between the top and bottom ends, so that each is a short jumper.
    set half [expr {[dict get $::devices($stack) pitch] / 2.0}]
    for {set k 0} {$k < $stack_n} {incr k} {
        set x [expr {$k * $stack_pitch}]
        box values 0 0 0 0
        getcell $stack 90 child 0 0 parent [um $x] [um $y_p]
        set xg [expr {$x + $stack_w / 2.0 + [dict get $::devices($stack) gate]}]
        rect viali [expr {$xg - 0.085}] [expr {$y_p - 0.085}] [expr {$xg + 0.085}] [expr {$y_p + 0.085}]
        via1 $xg $y_p
        track_at S.VSS $xg
        if {$k < $stack_n - 1} {
            set side [expr {$k % 2 ? -1 : 1}]
            hwire metal1 [expr {$y_p + $side * $half}] $x [expr {$x + $stack_pitch}] 0.23
        }
    }
    set x_last [expr {($stack_n - 1) * $stack_pitch}]
    foreach {x key} [list 0 A.VDD $x_last A.D] {
        vwire metal1 $x [expr {$y_p - $half}] [track_y $key]
        via1 $x [track_y $key]
        track_at $key $x
    }

    # Stack rings joined on li across each gap, tied to VDD at both ends
    set ring_x [dict get $::devices($stack) ring_x]
    set ring_y [dict get $::devices($stack) ring_y]
    for {set k 0} {$k < $stack_n - 1} {incr k} {
        set x [expr {$k * $stack_pitch}]
        foreach side {-1 1} {
            set yr [expr {$y_p + $side * $ring_x}]
            rect locali [expr {$x + $ring_y}] [expr {$yr - 0.085}] \
                [expr {$x + $stack_pitch - $ring_y}] [expr {$yr + 0.085}]
        }
    }
    foreach x [list [expr {-$ring_y}] [expr {$x_last + $ring_y}]] {
        set yr [expr {$y_p - $ring_x}]
        rect viali [expr {$x - 0.085}] [expr {$yr - 0.085}] [expr {$x + 0.085}] [expr {$yr + 0.085}]
        rect metal1 [expr {$x - 0.115}] [expr {$yr - 0.145}] [expr {$x + 0.115}] [expr {$yr + 0.145}]
        vwire metal1 $x $yr [track_y A.VDD]
        via1 $x [track_y A.VDD]
        track_at A.VDD $x
    }

    # Device rows
    # Columns run to the A tracks between the rows, gates away from them. A ring whose device has
    # its source off the rail gets a tie of its own.
    set x_nmos_end 0
    foreach {row y0 side x rail} [list pmos $y_p -1 [expr {$x_last + $ring_y + 2.0}] VDD \
                                        nmos $y_n  1 3.0 VSS] {
        set gates [expr {$side > 0 ? "G" : "T"}]
        foreach {label type w l gate drain source} [set $row] {
            set name $dev($label)
            set half_cell [expr {[dict get $::devices($name) ring_x] + 0.4}]
            set x [expr {$x + $half_cell}]
            place $name $x $y0
            gate_to $name $x $y0 [expr {-$side}] [track_y $gates.$gate]
            track_at $gates.$gate $x
            if {$source eq $rail} {
                column_to_ring $name $x $y0 0
            } else {
                track_at A.$rail [ring_to $name $x $y0 $side [track_y A.$rail]]
            }
            column_to $name $x $y0 0 $side [track_y A.$source]
            track_at A.$source [column $name $x 0]
            column_to $name $x $y0 1 $side [track_y A.$drain]
            track_at A.$drain [column $name $x 1]
            set x [expr {$x + $half_cell}]
        }
        set x_end($row) $x
    }

    # One n-well over every PMOS device
    rect nwell [expr {-$ring_y - 1.0}] [expr {$y_p - $ring_x - 1.0}] \
        [expr {$x_end(pmos) + 0.8}] [expr {$y_p + $ring_x + 1.0}]

    # CD over the stack
    # Top plate (met4) on VDD, bottom plate (met3) tabbed down to D. The vias sit off the plate,
    # clear of the MIM layer.
    set x_cap [expr {$x_last / 2.0}]
    box values 0 0 0 0
    getcell $cd child 0 0 parent [um $x_cap] [um $y_p]
    set xb [expr {$x_cap - 1.2}]
    vwire metal3 $xb [track_y A.D] [expr {$y_p - $cd_w / 2.0}] 0.6
    apply $via2 $xb [track_y A.D]
    track_at A.D $xb
    set xt [expr {$x_cap + 0.8}]
    vwire metal4 $xt [track_y A.VDD] [expr {$y_p - $cd_w / 2.0 + 1.0}] 0.6
    apply $via3 $xt [track_y A.VDD]
    rect metal3 [expr {$xt - 0.25}] [expr {[track_y A.VDD] - 0.25}] \
        [expr {$xt + 1.05}] [expr {[track_y A.VDD] + 0.25}]
    apply $via2 [expr {$xt + 0.8}] [track_y A.VDD]
    track_at A.VDD [expr {$xt + 0.8}]

    # Spines, stack gates left and gate nets right
    spine [expr {-$ring_y - 1.6}] {S.VSS T.VSS A.VSS}
    set x [expr {max($x_end(pmos), $x_end(nmos)) + 1.0}]
    foreach keys {{T.PDI G.PDI} {T.D A.D G.D} {T.DN A.DN G.DN} {A.SU G.SU} {A.SUK G.SUK} {A.KM G.KM}} {
        spine $x $keys
        set x [expr {$x + 1.2}]
    }

    # Pins, then labels on the inner nets
    foreach key {A.VDD A.VSS G.PDI T.PDB A.PC A.NX G.NY A.SU A.NG G.PGB A.PCB} {
        pin $key
    }
    foreach key {A.D A.DN A.SUM A.SUK A.KM} {
        pin $key 0
    }
    draw_tracks
    gds write trobi_startup.gds
}

# --- trobi_core ---------------------------------------------------------------------------------

proc draw_core {} {
    # Via stacks
    set via2 {{x y} {
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }}
    set via3 {{x y} {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }}

    # Sizes
    set mp_w    40;    set mp_l    2;    set mp_units 4
    set mpc_w   90;    set mpc_l   0.5;  set mpc_nf   2
    set mn1_w   10;    set mn1_l   2
    set mn2_w   40;    set mn2_l   1;    set mn2_nf   4
    set mn3_w   10;    set mn3_l   2
    set mnf_w   4;     set mnf_l   2
    set r1_w    1;     set r1_l    42
    set cx_w    30;    set cx_l    30
    set ppitch  5
    set rpitch  3.4

    # Mirror order, ABBA ABBA between dummies (A = MP1, B = MP2)
    set punits {DUMMY A B B A A B B A DUMMY}
    set drain  {A PG B NX}
    set inner  {A NP1 B NP2}

    set pmain [device sky130_fd_pr__pfet_01v8_lvt [expr {$mp_w / $mp_units}] $mp_l]
    set pcas  [device sky130_fd_pr__pfet_01v8 [expr {$mpc_w / double($mp_units * $mpc_nf)}] $mpc_l $mpc_nf]
    set mn1   [device sky130_fd_pr__nfet_01v8_lvt $mn1_w $mn1_l]
    set mn2   [device sky130_fd_pr__nfet_01v8_lvt [expr {$mn2_w / $mn2_nf}] $mn2_l $mn2_nf]
    set mn3   [device sky130_fd_pr__nfet_01v8 $mn3_w $mn3_l]
    set mnf   [device sky130_fd_pr__nfet_01v8 $mnf_w $mnf_l]
    set r1    [string map {. p} "res_high_po_w${r1_w}_l${r1_l}"]
    load $r1 -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w $r1_w l $r1_l wmin $r1_w wmax $r1_w]]
    lassign [ring_half] r1_ring_y r1_ring_x
    set cx    "cap_mim_m3_1_w${cx_w}_l${cx_l}"
    load $cx -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $cx_w l $cx_l]]
    load trobi_core -silent

    # Column x of each block
    set x_r1  20
    set x_mn3 1
    set x_mn1 7
    set x_mnf 13
    set x_mn2 24
    set x_cx  24

    # MN2's deep n-well ring
    # The ring's contact line sits gw/2, gh/2 from MN2's centre.
    set well_w 11
    set well_h 16

    # Rows and tracks, bottom to top
    set y_r1 0
    set y_n  30
    track R.VSS VSS [expr {$y_r1 + $rpitch}]
    track R.NY  NY  [expr {$y_r1 + 4 * $rpitch}]
    track N.NXG NXG [expr {$y_n - 9.6}]
    track N.PG  PG  [expr {$y_n - 8.8}]
    track N.NY  NY  [expr {$y_n - 8.0}]
    track A.VSS VSS [expr {$y_n + 8.9}] 0.8
    set y [expr {$y_n + 9.9}]
    foreach net {NX PC PG NY} {
        track A.$net $net $y
        set y [expr {$y + 0.8}]
    }
    track A.VDD VDD [expr {$y + 0.1}] 0.8
    track G.PC  PC  [expr {$y + 1.2}]
    set dnwell_top [expr {$y_n + $well_h / 2.0 + 0.315}]
    # The cascode row's n-well starts above CX's plates, so that CX covers none of its units
    set y_cx [expr {$y_n + 3}]
    set cx_top [expr {$y_cx + $cx_l / 2.0 + 0.2}]
    set y_pcas [expr {max([track_y G.PC] + 1.85, $dnwell_top + 5.2 + 1.2, $cx_top + 1.7) + [edge $pcas 0 1]}]
    set y [expr {$y_pcas + [edge $pcas 0 1] + 2.0}]
    foreach net {PG NX NP1 NP2} {
        track B.$net $net $y
        set y [expr {$y + 0.8}]
    }
    track B.VDD VDD [expr {$y + 0.6}] 2.0
    set y_pmain [expr {$y + 1.6 + [edge $pmain 0 1] + 1.0}]
    track T.PG PG [expr {$y_pmain + [edge $pmain 0 1] + 1.85}]

    # PMOS rows, cascode under each main's drain column
    set offset [expr {[column $pmain 0 1] - [column $pcas 0 0]}]
    set i 0
    foreach unit $punits {
        if {$unit eq "DUMMY"} {
            set np ""
            set key ""
        } else {
            set np B.[dict get $inner $unit]
            set key B.[dict get $drain $unit]
        }
        mirror_unit $pmain $pcas [expr {$i * $ppitch}] $y_pmain $y_pcas T.PG G.PC B.VDD $np $key
        incr i
    }
    set x_pend [expr {($i - 1) * $ppitch}]
    rect nwell -3 [expr {$y_pcas - [edge $pcas 0 1] - 1.2}] \
        [expr {$x_pend + $offset + 3}] [expr {$y_pmain + [edge $pmain 0 1] + 1.2}]

    # NMOS row, MN3, MN1 and MNF
    foreach {dev x gate source drain ring} [list \
            $mn3 $x_mn3 N.NY A.VSS A.PC  1 \
            $mn1 $x_mn1 N.NY A.VSS A.NX  1 \
            $mnf $x_mnf N.PG A.PC  A.VDD 0] {
        place $dev $x $y_n
        gate_to $dev $x $y_n -1 [track_y $gate]
        track_at $gate $x
        if {$ring} {
            column_to_ring $dev $x $y_n 0
        } else {
            tie_ring $dev $x $y_n 1 A.VSS
        }
        column_to $dev $x $y_n 0 1 [track_y $source]
        track_at $source [column $dev $x 0]
        column_to $dev $x $y_n 1 1 [track_y $drain]
        track_at $drain [column $dev $x 1]
    }

    # MN2, p-well tap tied to its source NY
    place $mn2 $x_mn2 $y_n
    gate_to $mn2 $x_mn2 $y_n -1 [track_y N.NXG]
    track_at N.NXG [column $mn2 $x_mn2 0]
    track_at N.NXG [column $mn2 $x_mn2 $mn2_nf]
    column_to_ring $mn2 $x_mn2 $y_n 0
    column_to_ring $mn2 $x_mn2 $y_n $mn2_nf
    for {set k 0} {$k <= $mn2_nf} {incr k} {
        set key [expr {$k % 2 ? "A.PG" : "A.NY"}]
        column_to $mn2 $x_mn2 $y_n $k 1 [track_y $key]
        track_at $key [column $mn2 $x_mn2 $k]
    }

    # Deep n-well under MN2, ring tapped to VDD
    box values [um $x_mn2] [um $y_n] [um $x_mn2] [um $y_n]
    sky130::guard_ring $well_w $well_h [dict merge $sky130::ruleset [dict create \
        sub_type space guard_sub_type nwell guard_sub_surround 0.63 \
        plus_diff_type nsd plus_contact_type nsc]]
    rect dnwell [expr {$x_mn2 - $well_w / 2.0 - 0.315}] [expr {$y_n - $well_h / 2.0 - 0.315}] \
        [expr {$x_mn2 + $well_w / 2.0 + 0.315}] $dnwell_top
    set xt [expr {$x_mn2 + $well_w / 2.0 - 1.2}]
    set yt [expr {$y_n + $well_h / 2.0}]
    rect viali [expr {$xt - 0.085}] [expr {$yt - 0.085}] [expr {$xt + 0.085}] [expr {$yt + 0.085}]
    rect metal1 [expr {$xt - 0.145}] [expr {$yt - 0.115}] [expr {$xt + 0.145}] [expr {$yt + 0.115}]
    vwire metal1 $xt $yt [track_y A.VDD]
    via1 $xt [track_y A.VDD]
    track_at A.VDD $xt

    # R1, four segments between two dummies
    # The dummies' ends are tied on li to their own guard rings (VSS).
    set end [expr {$r1_l / 2 + 1.0}]
    set ring [expr {$r1_l / 2 + 2.7}]
    for {set k 0} {$k < 6} {incr k} {
        set y [expr {$y_r1 + $k * $rpitch}]
        box values 0 0 0 0
        getcell $r1 90 child 0 0 parent [um $x_r1] [um $y]
        if {$k == 0 || $k == 5} {
            foreach side {-1 1} {
                rect locali [expr {$x_r1 + $side * $end}] [expr {$y - 0.2}] \
                    [expr {$x_r1 + $side * $ring}] [expr {$y + 0.2}]
            }
        }
    }
    foreach {side k} {1 4 -1 3 1 2} {
        vwire metal1 [expr {$x_r1 + $side * $end}] [expr {$y_r1 + $k * $rpitch}] \
            [expr {$y_r1 + ($k - 1) * $rpitch}] 0.3
    }
    via1 [expr {$x_r1 - $end}] [track_y R.NY]
    track_at R.NY [expr {$x_r1 - $end}]
    via1 [expr {$x_r1 - $end}] [track_y R.VSS]
    track_at R.VSS [expr {$x_r1 - $end}]

    # R1's rings joined on li at both ends, tied to VSS on the left
    foreach side {-1 1} {
        vwire locali [expr {$x_r1 + $side * $r1_ring_x}] $y_r1 [expr {$y_r1 + 5 * $rpitch}] 0.17
    }
    set xr [expr {$x_r1 - $r1_ring_x}]
    set yr [track_y R.VSS]
    rect viali [expr {$xr - 0.085}] [expr {$yr - 0.085}] [expr {$xr + 0.085}] [expr {$yr + 0.085}]
    rect metal1 [expr {$xr - 0.145}] [expr {$yr - 0.115}] [expr {$xr + 0.145}] [expr {$yr + 0.115}]
    via1 $xr $yr
    track_at R.VSS $xr

    # CX over the NMOS row, below the cascode row
    # The bottom plate (met3) reaches VSS through a via2 at its right edge, clear of the MIM layer.
    # The top plate (met4) leaves to the left on NX.
    box values 0 0 0 0
    getcell $cx child 0 0 parent [um $x_cx] [um $y_cx]
    set xv [expr {$x_cx + $cx_w / 2.0}]
    apply $via2 $xv [track_y A.VSS]
    track_at A.VSS $xv
    set xn [expr {$x_cx - $cx_w / 2.0 - 2.5}]
    hwire metal4 [track_y A.NX] $xn [expr {$x_cx - $cx_w / 2.0}] 0.8
    apply $via3 $xn [track_y A.NX]
    apply $via2 $xn [track_y A.NX]
    hwire metal3 [track_y A.NX] [expr {$xn - 0.4}] [expr {$xn + 0.4}] 0.8
    track_at A.NX $xn

    # Spines at the left end
    set x -6
    foreach keys {{R.NY N.NY A.NY} {N.PG A.PG B.PG T.PG} {A.NX B.NX} {A.PC G.PC}
                  {A.VDD B.VDD} {R.VSS A.VSS}} {
        spine $x $keys
        set x [expr {$x - 1.2}]
    }
    track_at N.NXG [expr {$x + 1.2}]

    # Pins
    foreach key {B.VDD A.VSS T.PG G.PC A.NX N.NXG N.NY} {
        pin $key
    }
    draw_tracks
    gds write trobi_core.gds
}

# --- Blocks -------------------------------------------------------------------------------------

draw_bank
draw_startup
draw_core
quit -noprompt
