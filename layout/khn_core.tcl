# khn_core layout
#
# Floorplan, top to bottom: PMOS rows in one n-well, NMOS rows, then the capacitor array. Each
# device row is a supply rail with its ties, the devices (gate contacts at the bottom), and a
# channel of Metal3 tracks, one a net. A source or drain on the rail's net rises on Metal2 to
# the rail; every other terminal drops on Metal2 to its track. Nets that leave a channel run on
# Metal4 spines at the left. An n+ ring bounds the n-well, a p+ ring the device rows.
# C1 and C2 are each half cap_cmim, half MOS gate: the MOS units are the last NMOS row, the MIM
# units a row below the rings, C2 in the middle of each, C1 around it, a dummy at each end.
# TopMetal2 straps take C2's plates up to the X2 bus and C1's down to the X1 bus.

# ---- Devices ----
# Each OTA's ports on the core's nets; its other nets are its own. The core's own devices (the
# MOS half of C2) are on the core's nets.
set port_map {
    ota5 {VDD VDD VSS VSS INP X1 INN VREF O_INT X2 O_FB X1 O_BP BP IB IB5 PD PD PDB PDB}
    ota3 {VDD VDD VSS VSS INP X2 INN VREF O_FB X1 O_LP LP IB IB3 PD PD PDB PDB}
    core {VDD VDD VSS VSS X1 X1 X2 X2}
}
# Rows from the top: kind and devices, left to right, as {owner name w l nf drain gate source},
# w being one finger's width. A schematic device of ng = k is one device of nf = k. A row holds
# most of one mirror's gate net, so that its tracks stay short; devices on X1 and X2 sit at the
# left, near the spines. Each input pair is a cross-coupled quad over two rows: A B above B A,
# the columns aligned because both rows begin with the same devices, so the halves have equal
# centroids and moments in both axes; a tail half heads each row.
set rows {
    {pmos {
        {ota3 MPFBC 2 1 4 O_FB VCPB SPFB} {ota3 MPBC 2 1 4 DB VCPB SB}
        {ota3 MPFB 3 5 4 SPFB DB VDD} {ota3 MPB 3 5 4 SB DB VDD}
        {ota3 MX 12 4 1 NA VGX DB} {ota3 MSPDB 1 1 1 DB PDB VDD}
        {ota3 MXR1 1 5 1 SXR SXR VDD} {ota3 MXR2 1.5 4 1 VGX VGX SXR} {ota3 MSPVGX 1 1 1 VGX PDB VDD} {ota3 MCX 4 10 2 VDD VGX VDD}
        {ota3 MVPB1 0.5 12 1 VCPB VCPB VDD} {ota3 MSPVCPB 1 1 1 VCPB PDB VDD}}}
    {pmos {
        {ota3 MPA 0.5 2.5 10 SA DA VDD} {ota3 MPAC 1 1 4 DA VCPA SA} {ota3 MSPDA 1 1 1 DA PDB VDD}
        {ota3 MPFD 0.5 2.5 10 SFD DA VDD} {ota3 MPFDC 1 1 4 NA VCPA SFD}
        {ota3 MPLP 0.5 2.5 20 SLP DA VDD} {ota3 MPLPC 1 1 8 O_LP VCPA SLP}
        {ota3 MVPA1 0.5 8 1 VCPA VCPA VDD} {ota3 MSPVCPA 1 1 1 VCPA PDB VDD} {ota3 MVN1 0.5 8 1 VCN VCPA VDD}}}
    {pmos {
        {ota5 MPFBC 1 1 4 O_FB VCP SFB} {ota5 MPFB 0.5 2.5 15 SFB DB VDD}
        {ota5 MPB 0.5 2.5 10 SB DB VDD} {ota5 MPBC 1 1 4 DB VCP SB} {ota5 MSPDB 1 1 1 DB PDB VDD}
        {ota5 MPFDB 0.5 2.5 10 SFDB DB VDD} {ota5 MPFDBC 1 1 4 NB VCP SFDB}
        {ota5 MVN2 0.5 2.5 1 VCN DB VDD} {ota5 MVP1 0.5 7 1 VCP VCP VDD} {ota5 MSPVCP 1 1 1 VCP PDB VDD}}}
    {pmos {
        {ota5 MPINTC 3 3 4 O_INT VCP SINT} {ota5 MPINT 0.5 2.5 10 SINT DA VDD}
        {ota5 MPA 0.5 2.5 10 SA DA VDD} {ota5 MPAC 1 1 4 DA VCP SA} {ota5 MSPDA 1 1 1 DA PDB VDD}
        {ota5 MPFDA 0.5 2.5 10 SFDA DA VDD} {ota5 MPFDAC 1 1 4 NA VCP SFDA}
        {ota5 MPBP 0.5 2.5 16 SBP DA VDD} {ota5 MPBPC 1 1 4 O_BP VCP SBP} {ota5 MVN1 0.5 2.5 1 VCN DA VDD}}}
    {nmos {
        {ota3 MNFBC 2 1 2 O_FB VCN TNFB} {ota3 MNAC 2 1 2 NA VCN TA}
        {ota3 MNFB 2 16 4 TNFB NA VSS} {ota3 MNA 2 16 4 TA NA VSS} {ota3 MSWNA 1 1 1 NA PD VSS}}}
    {nmos {
        {ota5 MNFBC 1 1 5 O_FB VCN TFB} {ota5 MNFB 0.5 8 16 TFB NA VSS}
        {ota5 MNA 0.5 8 10 TNA NA VSS} {ota5 MNAC 1 1 3 NA VCN TNA} {ota5 MSWNA 1 1 1 NA PD VSS}}}
    {nmos {
        {ota5 MSWOINT 1 1 1 O_INT PD VSS} {ota5 MNINTC 3 3 1 O_INT VCN TINT} {ota5 MNINT 0.5 3 10 TINT NB VSS}
        {ota5 MNB 0.5 3 10 TNB NB VSS} {ota5 MNBC 1 1 1 NB VCN TNB} {ota5 MSWNB 1 1 1 NB PD VSS}
        {ota5 MNBP 0.5 3 4 O_BP NB VSS}}}
    {nmos {
        {ota3 MT 2 5 4 TAIL IB VSS} {ota3 M1A 1 5 1 DA INP TAIL} {ota3 M2A 1 5 1 DB INN TAIL}
        {ota5 MT 1.76 5 4 TAIL IB VSS} {ota5 M1A 0.88 5 1 DA INP TAIL} {ota5 M2A 0.88 5 1 DB INN TAIL}
        {ota3 MSWOFB 1 1 1 O_FB PD VSS}
        {ota5 MB 2 5 4 IB IB VSS} {ota5 MSWIB 1 1 1 IB PD VSS} {ota5 MVP 2 5 1 VCP IB VSS}
        {ota3 MB 2 5 4 IB IB VSS} {ota3 MSWIB 1 1 1 IB PD VSS} {ota3 MVPA 2 5 1 VCPA IB VSS}}}
    {nmos {
        {ota3 MT 2 5 4 TAIL IB VSS} {ota3 M2B 1 5 1 DB INN TAIL} {ota3 M1B 1 5 1 DA INP TAIL}
        {ota5 MT 1.76 5 4 TAIL IB VSS} {ota5 M2B 0.88 5 1 DB INN TAIL} {ota5 M1B 0.88 5 1 DA INP TAIL}
        {ota3 MVPB 2 5 1 VCPB IB VSS} {ota3 MXS 2 10 2 VGX IB VSS}
        {ota5 MVN 0.5 16 1 VCN VCN VSS} {ota5 MSWVCN 1 1 1 VCN PD VSS}
        {ota3 MVN2 4 1 1 VCN VCN VCX} {ota3 MVN3 2 16 1 VCX VCX VSS} {ota3 MSWVCN 1 1 1 VCN PD VSS}}}
    {nmos {
        {core MDUM1 6.7 14.4 2 VSS VSS VSS} {core XM2 6.7 14.4 2 VSS X2 VSS} {core MDUM2 6.7 14.4 2 VSS VSS VSS}
        {ota5 MCN 6.7 10 3 VSS VCN VSS} {ota3 MCN 6.7 10 3 VSS VCN VSS}}}
}
# MIM row, left to right: a = C1 unit (top plate X1, bottom plate C1B), b = C2 unit (top plate
# X2, bottom plate VSS), d = dummy (both plates on VSS). Units are 23.5 um squares; a dummy is
# 6 um wide, enough to give the end units the same neighbourhood as the others. C2 sits next to
# the west dummy, so that the bottom plates form two plates: VSS (dummy and C2) and C1B.
set cap_row dbaaaaaaaad
set cap_net {a X1 b X2 d VSS}
set cap_l 23.5
set cap_w {a 23.5 b 23.5 d 6}
set ports {VDD VSS X1 C1B LP BP VREF IB5 IB3 PD PDB}
set labels {X2}
set quiet {X1 X2 VREF IB5 IB3} ;# integrator nodes, VREF and the OTA bias inputs: own tracks at the channel's foot, a pitch apart

# ---- Rules and pitches (um) ----
# Device geometry follows the kit generator's own rule values.
foreach key {gate_to_diffcont gate_to_polycont gate_extension contact_size poly_surround diff_surround} {
    set $key [dict get $sg13g2::ruleset $key]
}
set grid 0.005
set dev_gap 0.6            ;# diffusion to diffusion between devices
set tie_gap 1.0            ;# rail to device top
set rail_h 1.2             ;# rail height (Metal1 and Metal2)
set track_w 0.3
set track_p 0.8
set chan_gap 0.6           ;# device bottom to first track, last track to next rail
set quiet_gap 2.0          ;# last track to next VDD rail or ring where that track is a quiet net
set spine_w 0.3
set supply_w 2.0           ;# VDD and VSS spines
set vref_gap 2.4           ;# VREF spine to its neighbours, edge to edge (BP and LP run beside it)
set spine_p 0.6
set cap_spine_p 4.0        ;# around the VSS, X1 and X2 spines: room for the TopMetal stacks
set ring_w 0.6             ;# ring Metal1 width; its diffusion is 0.4 (ThickGateOx stays 0.86 wide)
set well_over 0.7          ;# n-well beyond the n+ ring diffusion
set pring_gap 2.0          ;# n+ ring to p+ ring
set margin 1.5             ;# ring to rows and spines
set well_clear 3.0         ;# spines kept this far out of the n-well, so that no signal spine runs over VDD's well
# cap_cmim generator: top plate 0.2 inside the MIM, bottom plate 0.6 outside it.
set cap_top_in 0.2
set cap_bot_out 0.6
set cap_gap 0.6            ;# bottom plate to bottom plate (M5.f; top plates 2.2 apart, TM1.b 1.64)
set strap_w 2.0            ;# TopMetal2 straps and buses (TM2.a); one TopVia2 fits across
set tm1_space 1.64         ;# TM1.b
set bus_gap 2.5            ;# bottom plate edge to bus centre

proc g {v} { return [format %.3f [expr {round($v / $::grid) * $::grid}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}
proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc net {ota n} {
    set map [dict get $::port_map $ota]
    if {[dict exists $map $n]} { return [dict get $map $n] }
    return ${ota}_$n
}

# ---- Device geometry, in the generated cell's own coordinates ----
# Gate contacts at the bottom only (topc 0 botc 1), fingers joined by a Metal1 bar, no gate vias.
proc dev_geom {w l nf} {
    set w [expr {double($w)}]
    set dx [expr {$l + 2 * $::gate_to_diffcont}]
    set yc [expr {($::gate_to_polycont + $::contact_size / 2 + $::poly_surround - $::gate_extension) / 2}]
    set yg [expr {$yc - $w / 2 - $::gate_to_polycont}]
    set top [expr {$yc + $w / 2 + $::gate_extension}]
    set bottom [expr {$yg - $::contact_size / 2 - $::poly_surround}]
    set half [expr {$nf * $dx / 2 + $::contact_size / 2 + $::diff_surround}]
    return [list $dx $yc $yg $top $bottom $half]
}

# ---- Placement: rows from the top ----
set y [expr {-$margin}]
set terms {}               ;# {row net x kind y}: kind up (to the rail), down or gate (to a track)
set placed {}              ;# {ota name type w l nf x y}
set row_y {}               ;# {kind rail_net rail_y right_end}
set tracks {}
set ri 0
foreach row $rows {
    lassign $row kind devs
    set rail_net [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    set yr [expr {$y - $rail_h / 2}]
    set top [expr {$yr - $rail_h / 2 - $tie_gap}]
    set x 0.0
    set low $top
    foreach d $devs {
        lassign $d ota name w l nf dn gn sn
        lassign [dev_geom $w $l $nf] dx yc yg dtop dbot half
        set xc [g [expr {$x + $half}]]
        set yo [g [expr {$top - $dtop}]]
        lappend placed [list $ota $name sg13_hv_$kind $w $l $nf $xc $yo]
        for {set j 0} {$j <= $nf} {incr j} {
            set n [net $ota [expr {$j % 2 ? $sn : $dn}]]
            set xs [expr {$xc + ($j - $nf / 2.0) * $dx}]
            lappend terms [list $ri $n $xs [expr {$n eq $rail_net ? "up" : "down"}] [expr {$yo + $yc}]]
        }
        lappend terms [list $ri [net $ota $gn] [expr {$xc - ($nf - 1) / 2.0 * $dx}] gate [expr {$yo + $yg}]]
        set low [expr {min($low, $yo + $dbot)}]
        set x [expr {$x + 2 * $half + $dev_gap}]
    }
    # Channel: one track a net in the order of first use from the left, the quiet nets last
    set nets {}
    foreach t [lsort -real -index 2 $terms] {
        lassign $t r n xs k
        if {$r == $ri && $k ne "up" && $n ni $nets} { lappend nets $n }
    }
    set ty [expr {$low - $chan_gap - $track_w / 2}]
    foreach n [concat [lmap n $nets {if {$n in $quiet} continue; set n}] \
                   [lmap n $quiet {if {$n ni $nets} continue; set n}]] {
        if {$n in $quiet} { set ty [expr {$ty - $track_p}] }
        dict set tracks $ri $n $ty
        set ty [expr {$ty - $track_p}]
    }
    lappend row_y [list $kind $rail_net $yr $x]
    set y [expr {$ty + $track_p - $track_w / 2 - $chan_gap}]
    # in the n-well a quiet net at the channel's foot keeps its distance from the next VDD rail
    if {$kind eq "pmos" && [llength $nets] && [lindex [dict keys [dict get $tracks $ri]] end] in $quiet} {
        set y [expr {$y - $quiet_gap + $chan_gap}]
    }
    if {$kind eq "pmos" && [lindex $rows [expr {$ri + 1}] 0] ne "pmos"} {
        set nwell_bottom $y
        set y [expr {$y - 2 * $ring_w - $pring_gap - 2 * $margin}]
    }
    incr ri
}
set bottom_y $y
puts "khn_core: row widths [lmap r $row_y {format %.0f [lindex $r 3]}]"
set rows_right [tcl::mathfunc::max {*}[lmap r $row_y {lindex $r 3}]]

# ---- Spines: ports, nets that leave one channel, supplies ----
set uses {}
dict for {r tr} $tracks { dict for {n ty} $tr { dict lappend uses $n $r } }
set spine_nets {VSS X1 X2}
foreach n [concat $ports $labels [lsort [dict keys $uses]]] {
    if {$n in $spine_nets} continue
    if {$n in $ports || $n in $labels || [llength [dict get $uses $n]] > 1} { lappend spine_nets $n }
}
set sx [expr {-$margin - $well_clear}]
set prev ""
foreach n [lreverse $spine_nets] {
    set w [expr {$n in {VDD VSS} ? $supply_w : $spine_w}]
    set gap [expr {$prev eq "" ? 0 : ($n in {VSS X1 X2} || $prev in {VSS X1 X2} ? $cap_spine_p : $spine_p) - $spine_w}]
    if {$n eq "VREF" || $prev eq "VREF"} { set gap [expr {max($gap, $vref_gap)}] }
    dict set spine_x $n [expr {$sx - $gap - $w / 2}]
    set sx [expr {$sx - $gap - $w}]
    set prev $n
}
set spine_left $sx

# ---- Load and draw ----
box values 0 0 0 0
load khn_core
catch {cellname delete (UNNAMED)}
box values 0 0 0 0
puts "khn_core: [llength $placed] devices in [llength $rows] rows, [llength $spine_nets] spines"
puts "khn_core: spines from the rows outward [lreverse $spine_nets]"

# Devices from the kit's generators
foreach p $placed {
    lassign $p ota name type w l nf xc yo
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m 1 topc 0 botc 1 \
                  conn_gates 1 viagate 0 guard 0]
    select cell [getcell $cell child 0 0 parent ${xc}um ${yo}um]
    identify ${ota}_$name[expr {[incr count(${ota}_$name)] > 1 ? "_$count(${ota}_$name)" : ""}]
}

# Rails with their ties
set ring_in [expr {$spine_left - $margin}]
set ring_out [expr {$rows_right + $margin}]
foreach r $row_y {
    lassign $r kind rail_net yr
    set h [expr {$rail_h / 2}]
    rect m1 $ring_in [expr {$yr - $h}] $ring_out [expr {$yr + $h}]
    rect m2 $ring_in [expr {$yr - $h}] $ring_out [expr {$yr + $h}]
    rect via1 [expr {$ring_in + 0.5}] [expr {$yr - $h + 0.1}] [expr {$ring_out - 0.5}] [expr {$yr - $h + 0.3}]
    set sd [expr {$kind eq "pmos" ? "hvnsd" : "hvpsd"}]
    set sc [expr {$kind eq "pmos" ? "hvnsc" : "hvpsc"}]
    set tie_in [expr {$kind eq "pmos" ? -$margin : $ring_in}]
    rect $sd [expr {$tie_in + 1.0}] $yr [expr {$ring_out - 1.0}] [expr {$yr + 0.4}]
    rect $sc [expr {$tie_in + 1.07}] [expr {$yr + 0.12}] [expr {$ring_out - 1.07}] [expr {$yr + 0.28}]
}

# Risers, gate vias and tracks
set span {}
foreach t $terms {
    lassign $t r n xs k yt
    set yr [lindex $row_y $r 2]
    if {$k eq "up"} {
        rect m2 [expr {$xs - 0.1}] $yt [expr {$xs + 0.1}] $yr
        continue
    }
    set ty [dict get $tracks $r $n]
    if {$k eq "gate"} {
        rect m1 [expr {$xs - 0.15}] [expr {$yt - 0.105}] [expr {$xs + 0.15}] [expr {$yt + 0.105}]
        via via1 $xs $yt
        set yt [expr {$yt + 0.15}]
    }
    rect m2 [expr {$xs - 0.1}] $yt [expr {$xs + 0.1}] [expr {$ty - 0.15}]
    via via2 $xs $ty
    dict lappend span $r,$n $xs
}
dict for {r tr} $tracks {
    dict for {n ty} $tr {
        set xs [dict get $span $r,$n]
        if {[dict exists $spine_x $n]} { lappend xs [dict get $spine_x $n] }
        set h [expr {$track_w / 2}]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - $h}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $h}]
        if {[dict exists $spine_x $n]} {
            via via3 [dict get $spine_x $n] $ty
            dict lappend spine_y $n $ty
        }
    }
}

# Supply spines reach their rails
foreach r $row_y {
    lassign $r kind rail_net yr
    set xs [dict get $spine_x $rail_net]
    # 2 x 2 cuts of Via2 in the rail and of Via3 on a Metal3 pad just below it (the channel
    # of the row above starts just above the rail)
    set yp [expr {$yr - 1.1}]
    rect m3 [expr {$xs - 0.45}] [expr {$yp - 0.45}] [expr {$xs + 0.45}] [expr {$yr + 0.45}]
    foreach dx {-0.21 0.21} {
        foreach dy {-0.21 0.21} {
            via via2 [expr {$xs + $dx}] [expr {$yr + $dy}]
            via via3 [expr {$xs + $dx}] [expr {$yp + $dy}]
        }
    }
    dict lappend spine_y $rail_net $yp
}

# Rings: n+ around the n-well, p+ around the device rows
proc ring {sd sc x1 y1 x2 y2} {
    set m [expr {$::ring_w / 2}]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a - $m}] [expr {$b - $m}] [expr {$c + $m}] [expr {$d + $m}]
        rect $sd [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
        rect $sc [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    }
}
set nx1 [expr {-$margin - $ring_w / 2}]
set nx2 [expr {$ring_out + $ring_w / 2}]
set ny1 [expr {$nwell_bottom - $margin}]
set ny2 [expr {$ring_w / 2}]
ring hvnsd hvnsc $nx1 $ny1 $nx2 $ny2
rect nwell [expr {$nx1 - 0.2 - $well_over}] [expr {$ny1 - 0.2 - $well_over}] \
    [expr {$nx2 + 0.2 + $well_over}] [expr {$ny2 + 0.2 + $well_over}]
set px1 [expr {$ring_in - $ring_w / 2 - $pring_gap - $ring_w}]
set px2 [expr {$nx2 + $pring_gap + $ring_w}]
set py1 $bottom_y
set py2 [expr {$ny2 + $pring_gap + $ring_w}]
ring hvpsd hvpsc $px1 $py1 $px2 $py2
# NMOS rails meet the p+ ring on Metal1 (PMOS rails already meet the n+ ring)
foreach r $row_y {
    lassign $r kind rail_net yr
    if {$kind eq "nmos"} { rect m1 $px1 [expr {$yr - $rail_h / 2}] $px2 [expr {$yr + $rail_h / 2}] }
}

# ---- Capacitor row ----
# TopMetal stack at (x, y): TopVia2 on a TopMetal1 pad, TopVia1 (TopMetal1 around it by 0.42)
# to a Metal5 pad, and Via4 to a Metal4 spine
proc stack {x y {spine 1}} {
    set h [expr {$::strap_w / 2}]
    rect via6 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m6 [expr {$x - $h}] [expr {$y - 2.25}] [expr {$x + $h}] [expr {$y + $h}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 1.91}] [expr {$x + 0.31}] [expr {$y - 1.29}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 2.25}] [expr {$x + 0.5}] [expr {$y - 0.85}]
    if {$spine} { via via4 $x [expr {$y - 1.05}] }
    return [expr {$y - 1.05}]
}
set hl [expr {$cap_l / 2}]
set cy [expr {$py1 - $ring_w / 2 - 2 * $bus_gap - $hl - $cap_bot_out}]
set x 0.0
set ci 0
set prev_plate ""
foreach u [split $cap_row ""] {
    set w [dict get $cap_w $u]
    set hw [expr {$w / 2}]
    set cx [expr {$x + $hw + $cap_bot_out}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $cap_l]
    select cell [getcell $cell child 0 0 parent [g $cx]um [g $cy]um]
    identify C[incr ci]$u
    # bottom plates of the same net joined at their middle: VSS (west dummy and C2) and C1B
    set plate [expr {$u eq "a" ? "C1B" : "VSS"}]
    if {$ci > 1 && $plate eq $prev_plate} {
        rect m5 [expr {$x - $cap_gap - 0.1}] [expr {$cy - 2}] [expr {$x + 0.1}] [expr {$cy + 2}]
    }
    set prev_plate $plate
    set ht [expr {$hl - $cap_top_in}]
    set wt [expr {$hw - $cap_top_in}]
    set h [expr {$strap_w / 2}]
    if {$u eq "d"} {
        # dummy: its top plate, through a TopMetal2 strap outward, to a tap on its bottom plate
        set side [expr {$ci == 1 ? -1 : 1}]
        set xt [expr {$cx + $side * ($wt + $tm1_space + $h)}]
        rect via6 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
        rect m7 $cx [expr {$cy - $h}] [expr {$xt + $side * $h}] [expr {$cy + $h}]
        stack $xt $cy 0
        rect m5 $cx [expr {$cy - 2.25}] [expr {$xt + $side * 0.5}] [expr {$cy + 1.5}]
        if {$ci == 1} { set vss_tap [list $xt $cy] } else { set east_tap [list $xt $cy] }
    } else {
        if {$u eq "a"} { set c1b_x $cx }
        # C1 units strap down to the X1 bus, C2 units up to the X2 bus; two TopVia2 a plate
        set s [expr {$u eq "a" ? -1 : 1}]
        set yv [expr {$cy + $s * ($ht - 2 * $strap_w - 0.5)}]
        rect via6 [expr {$cx - $h}] [expr {$cy + $s * ($ht - 0.5)}] [expr {$cx + $h}] $yv
        set yb [expr {$cy + $s * ($hl + $cap_bot_out + $bus_gap)}]
        rect m7 [expr {$cx - $h}] $yv [expr {$cx + $h}] $yb
        dict lappend bus_x $u $cx
    }
    set x [expr {$x + $w + 2 * $cap_bot_out + $cap_gap}]
}
set cap_right $x
# buses, from the outermost strap to the spine
foreach u {a b} {
    set n [dict get $cap_net $u]
    set s [expr {$u eq "a" ? -1 : 1}]
    set yb [expr {$cy + $s * ($hl + $cap_bot_out + $bus_gap)}]
    set xs [dict get $spine_x $n]
    set h [expr {$strap_w / 2}]
    rect m7 [expr {$xs - $h}] [expr {$yb - $h}] [expr {[lindex [dict get $bus_x $u] end] + $h}] [expr {$yb + $h}]
    dict lappend spine_y $n [stack $xs $yb]
}
# bottom plates to the VSS spine, from the left dummy's tap
lassign $vss_tap xt yt
set xs [dict get $spine_x VSS]
rect m5 [expr {$xs - 0.5}] [expr {$yt - 1.5}] $xt [expr {$yt + 1.5}]
via via4 $xs $yt
dict lappend spine_y VSS $yt
# the east dummy's plates to the west dummy over a Metal5 strip above the row, clear of the
# X2 bus stack
set yv [expr {$cy + $hl + $cap_bot_out + $bus_gap + 2.5}]
lassign $east_tap xe ye
rect m5 $xt [expr {$yv - 0.5}] $xe [expr {$yv + 0.5}]
foreach xd [list $xt $xe] { rect m5 [expr {$xd - 0.5}] [expr {$ye + 1.5}] [expr {$xd + 0.5}] $yv }
# C1's bottom plate to the C1B spine over a Metal5 strip below the row, clear of the X1 bus stack
set yc [expr {$cy - $hl - $cap_bot_out - 2.0}]
set plate_net C1B
set xs [dict get $spine_x $plate_net]
rect m5 [expr {$xs - 0.5}] [expr {$yc - 0.5}] [expr {$c1b_x + 0.5}] [expr {$yc + 0.5}]
rect m5 [expr {$c1b_x - 0.5}] $yc [expr {$c1b_x + 0.5}] [expr {$cy - $hl}]
via via4 $xs $yc
dict lappend spine_y $plate_net $yc
set bottom_edge [expr {$cy - $hl - $cap_bot_out - $bus_gap - 2.25}]

# ---- Spines and port labels ----
set top_y [expr {$py2 + $ring_w / 2}]
foreach n $spine_nets {
    set xs [dict get $spine_x $n]
    # a port that nothing inside reaches is a stub at the top edge
    set ys [expr {[dict exists $spine_y $n] ? [dict get $spine_y $n] : [list [expr {$py2 - 2.0}]]}]
    set w [expr {$n in {VDD VSS} ? $supply_w : $spine_w}]
    set cap [expr {$n in {VDD VSS} ? 0.6 : 0.3}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $cap}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $cap}]
    if {$n in $ports} { set y2 $top_y }
    rect m4 [expr {$xs - $w / 2}] $y1 [expr {$xs + $w / 2}] $y2
    box values [g $xs]um [g [expr {$y2 - 0.2}]]um [g $xs]um [g [expr {$y2 - 0.2}]]um
    label $n c m4
    if {$n in $ports} {
        select area label
        port make [expr {[lsearch $ports $n] + 1}]
    }
}

# ---- Write ----
set left [expr {min($px1, [dict get $spine_x VSS] - 1.0) - $ring_w / 2}]
set right [expr {max($px2 + $ring_w / 2, $cap_right)}]
puts [format "khn_core: %.1f x %.1f um = %.0f um2" [expr {$right - $left}] [expr {$top_y - $bottom_edge}] \
          [expr {($right - $left) * ($top_y - $bottom_edge)}]]
file mkdir build/gds
gds write build/gds/khn_core.gds
puts "khn_core: wrote build/gds/khn_core.gds"
quit -noprompt
