# Pixel core layout
#
# Draws pixel_core (circuits/pixel_core.spice and its four children) in Magic from the kit's
# device draw procedures, placed in rows and wired by coordinates: every device terminal runs
# on metal1 into the channel under or over its row, each net has a metal2 track in each channel
# it touches (nets whose spans do not overlap share one), and a net on more than one track rises
# on metal3 beside its terminals. Capacitor rows reach their channel on metal3.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pixel_core.tcl
#
# Writes build/layout/pixel_core.gds (device cells as .mag beside it). Run from the project root.

# Device sizes
# One line a device: name, kit model, w (um, in all), l (um), nf, then drain gate source body,
# named as in pixel_core with the children's inner nets. nf must stay 1.
set devices {
    M_RESET          pfet_g5v0d10v5 0.42 0.5 1 NODE RSTB VRST VRST
    M_INPUT_P        nfet_01v8     2    0.5  1  drain_p NODE source VSS
    M_INPUT_N        nfet_01v8     2    0.5  1  drain_n VTHR source VSS
    M_REPLICA        nfet_01v8     2    0.5  1  drain_r VTHR source VSS
    M_CASCODE_P      nfet_01v8_lvt 1    0.5  1  out_p VRST drain_p VSS
    M_CASCODE_N      nfet_01v8_lvt 1    0.5  1  out_n VRST drain_n VSS
    M_CASCODE_R      nfet_01v8_lvt 1    0.5  1  timer VRST drain_r VSS
    M_PRECHARGE_R    pfet_01v8     0.42 0.25 1  timer restore_b VDD VDD
    M_TAIL           nfet_01v8     0.42 0.5  1  tail integrate source VSS
    M_CLAMP_SOURCE   pfet_01v8     1    0.25 1  source integrate clamp_idle VTHR
    M_CLAMP_DRAIN_P  pfet_01v8     1    0.25 1  drain_p integrate clamp_reset VTHR
    M_CLAMP_DRAIN_N  pfet_01v8     1    0.25 1  drain_n integrate clamp_reset VTHR
    M_CLAMP_RESET    pfet_01v8     1    0.25 1  clamp_reset integrate clamp_idle VTHR
    M_CLAMP_PD       pfet_01v8     1    0.25 1  clamp_idle PD VTHR VTHR
    M_PRECHARGE_P    pfet_01v8     0.42 0.25 1  out_p restore_b VDD VDD
    M_PRECHARGE_N    pfet_01v8     0.42 0.25 1  out_n restore_b VDD VDD
    M_DETECT_ENABLE  pfet_01v8     1    0.25 1  detect_supply CMPB VDD VDD
    M_DETECT_P       pfet_01v8     1    0.15 1  detect out_p detect_supply VDD
    M_DETECT_N       pfet_01v8     1    0.15 1  detect out_n detect_supply VDD
    M_DETECT_R       pfet_01v8     1    0.15 1  detect timer detect_supply VDD
    M_DETECT_RESET   nfet_01v8     0.42 0.15 1  detect CMPB VSS VSS
    M_CLOCK_NAND_P1  pfet_01v8     0.42 0.25 1  latch_clock_b CMP VDD VDD
    M_CLOCK_NAND_P2  pfet_01v8     0.42 0.25 1  latch_clock_b detect VDD VDD
    M_CLOCK_NAND_N1  nfet_01v8     0.42 0.15 1  latch_clock_b detect clock_stack VSS
    M_CLOCK_NAND_N2  nfet_01v8     0.42 0.15 1  clock_stack CMP VSS VSS
    M_CLOCK_INV_P    pfet_01v8     0.84 0.25 1  latch_clock latch_clock_b VDD VDD
    M_CLOCK_INV_N    nfet_01v8     0.42 0.15 1  latch_clock latch_clock_b VSS VSS
    M_ENABLE_NOR_P1  pfet_01v8     0.42 0.25 1  enable_stack CMPB VDD VDD
    M_ENABLE_NOR_P2  pfet_01v8     0.42 0.25 1  integrate detect enable_stack VDD
    M_ENABLE_NOR_N1  nfet_01v8     0.42 0.15 1  integrate CMPB VSS VSS
    M_ENABLE_NOR_N2  nfet_01v8     0.42 0.15 1  integrate detect VSS VSS
    M_LATCH_TAIL     nfet_01v8     1    0.15 1  latch_tail latch_clock VSS VSS
    M_LATCH_INPUT_P  nfet_01v8_lvt 1    0.5  1  stack_p out_p latch_tail VSS
    M_LATCH_INPUT_N  nfet_01v8_lvt 1    0.5  1  stack_n out_n latch_tail VSS
    M_LATCH_NMOS_P   nfet_01v8     1.5  0.2  1  latch_p latch_n stack_p VSS
    M_LATCH_NMOS_N   nfet_01v8     1.5  0.2  1  latch_n latch_p stack_n VSS
    M_LATCH_PMOS_P   pfet_01v8     0.42 0.25 1  latch_p latch_n VDD VDD
    M_LATCH_PMOS_N   pfet_01v8     0.42 0.25 1  latch_n latch_p VDD VDD
    M_LATCH_RESET_P  pfet_01v8     0.42 0.25 1  latch_p latch_clock VDD VDD
    M_LATCH_RESET_N  pfet_01v8     0.42 0.25 1  latch_n latch_clock VDD VDD
    M_LATCH_RESET_SP pfet_01v8     0.42 0.25 1  stack_p latch_clock VDD VDD
    M_LATCH_RESET_SN pfet_01v8     0.42 0.25 1  stack_n latch_clock VDD VDD
    M_LOW_P_P        pfet_01v8     0.42 1    1  low_p latch_p VDD VDD
    M_LOW_P_N        nfet_01v8     0.42 0.15 1  low_p latch_p VSS VSS
    M_LOW_N_P        pfet_01v8     0.42 1    1  low_n latch_n VDD VDD
    M_LOW_N_N        nfet_01v8     0.42 0.15 1  low_n latch_n VSS VSS
    M_SET_P1         pfet_01v8     0.42 0.25 1  set_b low_p VDD VDD
    M_SET_P2         pfet_01v8     0.42 0.25 1  set_b latch_n VDD VDD
    M_SET_N1         nfet_01v8     0.42 0.15 1  set_b low_p set_stack VSS
    M_SET_N2         nfet_01v8     0.42 0.15 1  set_stack latch_n VSS VSS
    M_RESET_P1       pfet_01v8     0.42 0.25 1  reset_b low_n VDD VDD
    M_RESET_P2       pfet_01v8     0.42 0.25 1  reset_b latch_p VDD VDD
    M_RESET_N1       nfet_01v8     0.42 0.15 1  reset_b low_n reset_stack VSS
    M_RESET_N2       nfet_01v8     0.42 0.15 1  reset_stack latch_p VSS VSS
    M_FIRE_P         pfet_01v8     0.84 0.25 1  FIRE set_b VDD VDD
    M_FIRE_N         nfet_01v8     0.42 0.15 1  FIRE set_b VSS VSS
    M_FIRE_SENSE_P   pfet_01v8     0.42 0.25 1  fire_b FIRE VDD VDD
    M_FIRE_SENSE_N   nfet_01v8     0.42 0.15 1  fire_b FIRE VSS VSS
    M_RESTORE_P1     pfet_01v8     0.42 0.25 1  restore_b CMPB VDD VDD
    M_RESTORE_P2     pfet_01v8     0.42 0.25 1  restore_b fire_b VDD VDD
    M_RESTORE_N1     nfet_01v8     0.42 0.15 1  restore_b CMPB restore_stack VSS
    M_RESTORE_N2     nfet_01v8     0.42 0.15 1  restore_stack fire_b VSS VSS
    M_SR_Q_P1        pfet_01v8     0.42 0.25 1  hold set_b VDD VDD
    M_SR_Q_P2        pfet_01v8     0.42 0.25 1  hold hold_b VDD VDD
    M_SR_Q_N1        nfet_01v8     0.42 0.15 1  hold set_b hold_stack VSS
    M_SR_Q_N2        nfet_01v8     0.42 0.15 1  hold_stack hold_b VSS VSS
    M_SR_QB_P1       pfet_01v8     0.42 0.25 1  hold_b reset_b VDD VDD
    M_SR_QB_P2       pfet_01v8     0.42 0.25 1  hold_b hold VDD VDD
    M_SR_QB_N1       nfet_01v8     0.42 0.15 1  hold_b reset_b hold_b_stack VSS
    M_SR_QB_N2       nfet_01v8     0.42 0.15 1  hold_b_stack hold VSS VSS
    M_DEC_P          pfet_01v8     0.84 0.25 1  DEC hold_b VDD VDD
    M_DEC_N          nfet_01v8     0.42 0.15 1  DEC hold_b VSS VSS
    M_READY_P1       pfet_01v8     0.42 0.25 1  READY set_b VDD VDD
    M_READY_P2       pfet_01v8     0.42 0.25 1  READY reset_b VDD VDD
    M_READY_N1       nfet_01v8     0.42 0.15 1  READY set_b ready_stack VSS
    M_READY_N2       nfet_01v8     0.42 0.15 1  ready_stack reset_b VSS VSS
    M_DRIVE_1        nfet_01v8     0.42 0.15 1  ENLB ENL VSS VSS
    M_DRIVE_2        pfet_01v8     0.42 0.35 1  ENLB ENL VDD VDD
    M_DRIVE_3        nfet_01v8     0.42 0.15 1  RSTB PD VSS VSS
    M_DRIVE_4        nfet_01v8     0.84 0.15 1  RSTB FIRE VSS VSS
    M_DRIVE_5        nfet_01v8     0.84 0.15 1  RSTB CMP FORCE VSS
    M_DRIVE_6        nfet_01v8     0.84 0.15 1  FORCE ENLB VSS VSS
    M_DRIVE_7        pfet_01v8     0.42 6    1  RSTB FIRE PULLA VDD
    M_DRIVE_8        pfet_01v8     0.84 0.35 1  PULLA PD PULLB VDD
    M_DRIVE_9        pfet_01v8     0.84 0.35 1  PULLB CMP VDD VDD
    M_DRIVE_10       pfet_01v8     0.84 0.35 1  PULLB ENLB VDD VDD
    M_FOLLOW         nfet_01v8_lvt 0.42 0.5  1  VDD NODE COL VSS
    M_COMPENSATE     pfet_01v8     0.75 0.15 1  READR NODE READR VRST
    M_READ_INV_N     nfet_01v8     0.42 0.15 1  READB READ VSS VSS
    M_READ_INV_P     pfet_01v8     0.42 0.35 1  READB READ VDD VDD
    M_READR_N        nfet_01v8     0.42 0.15 1  READR READB VSS VSS
    M_READR_P        pfet_01v8     0.42 0.35 1  READR READB VRST VRST
}

# MIM capacitors: name, w, l (um), top plate, bottom plate
set capacitors {
    C_NODE       3   3   NODE  VSS
    C_COMPENSATE 1.1 1.1 NODE  tap
    C_TIMER      1   1   timer VSS
    C_OUT_P      1.8 1.8 out_p VSS
    C_OUT_N      1.8 1.8 out_n VSS
}

# Tail resistors (res_high_po): name, w, l (um), ends; drawn as straight segments in series
set resistors {
    R_TAIL_UPPER 0.35 98  tail tap
    R_TAIL_LOWER 0.35 182 tap  VSS
}
set segment_target 10.0

# Matched devices drawn as equal parallel units, which LVS merges back into the schematic's one device
set units {M_INPUT_P 2 M_INPUT_N 2 M_REPLICA 2 M_CASCODE_P 2 M_CASCODE_N 2 M_CASCODE_R 2}

# Floorplan, top row first
# dev NAME[.UNIT] [down] (gate toward the channel below), dummy LIKE, ptap, ntap NET,
# well NET ... endwell (n-well group), gap UM, cap NAME [close] (top plate out to the left, 1.9 um
# clear of metal3 needed there), res
set rows {
    {gap 10.6 cap C_NODE cap C_COMPENSATE}
    {gap 10.6 ptap up dummy M_INPUT_P dev M_INPUT_P.1 dev M_INPUT_N.1 dev M_REPLICA.1 dev M_REPLICA.2
     dev M_INPUT_N.2 dev M_INPUT_P.2 dummy M_INPUT_P dev M_FOLLOW gap 1.6
     well VRST dev M_COMPENSATE ntap up endwell gap 2.6 well VRST dev M_RESET down ntap up endwell}
    {well VTHR ntap up dev M_CLAMP_DRAIN_N down dev M_CLAMP_RESET down dev M_CLAMP_PD down
     dev M_CLAMP_DRAIN_P down dev M_CLAMP_SOURCE down endwell gap 0.6 dev M_TAIL down
     ptap down dummy M_CASCODE_P dev M_CASCODE_P.1 dev M_CASCODE_N.1 dev M_CASCODE_R.1
     dev M_CASCODE_R.2 dev M_CASCODE_N.2 dev M_CASCODE_P.2 dummy M_CASCODE_P gap 1.8
     cap C_TIMER close cap C_OUT_P close cap C_OUT_N close}
    {well VDD ntap down dev M_DETECT_ENABLE dev M_ENABLE_NOR_P1 down dev M_ENABLE_NOR_P2 down ntap down endwell
     gap 0.6 dev M_DETECT_RESET dev M_ENABLE_NOR_N1 down dev M_ENABLE_NOR_N2 down ptap down gap 0.6
     well VDD ntap down dev M_DETECT_P dev M_PRECHARGE_P down dev M_PRECHARGE_R down dev M_DETECT_R
     dev M_PRECHARGE_N down dev M_DETECT_N ntap down endwell gap 0.6 ptap down dev M_LATCH_INPUT_P
     dev M_LATCH_INPUT_N ptap down}
    {gap 12.8 well VDD ntap down dev M_CLOCK_NAND_P1 down dev M_CLOCK_NAND_P2 down dev M_CLOCK_INV_P
     ntap down endwell gap 0.6 dev M_CLOCK_NAND_N1 down dev M_CLOCK_NAND_N2 down dev M_CLOCK_INV_N
     ptap up dev M_LATCH_NMOS_P down dev M_LATCH_TAIL down dev M_LATCH_NMOS_N down ptap up gap 0.6
     well VDD ntap down dev M_LATCH_RESET_SP down dev M_LATCH_RESET_SN down ntap down endwell}
    {gap 21.2 ptap up dev M_LOW_P_N gap 0.6 well VDD ntap down dev M_LOW_P_P dev M_LATCH_RESET_P
     dev M_LATCH_PMOS_P dev M_LATCH_PMOS_N dev M_LATCH_RESET_N dev M_LOW_N_P ntap down endwell gap 0.6
     dev M_LOW_N_N ptap up}
    {gap 19.2 ptap up dev M_SET_N1 dev M_SET_N2 gap 0.6 well VDD ntap down dev M_SET_P1 dev M_SET_P2
     dev M_RESET_P2 dev M_RESET_P1 ntap down endwell gap 0.6 dev M_RESET_N2 dev M_RESET_N1 ptap up}
    {gap 14.6 ptap up dev M_FIRE_N dev M_SR_Q_N1 dev M_SR_Q_N2 dev M_SR_QB_N2 down dev M_SR_QB_N1 dev M_DEC_N
     dev M_READY_N1 dev M_READY_N2 ptap up gap 0.6
     well VDD ntap down dev M_FIRE_P dev M_SR_Q_P1 dev M_SR_Q_P2 dev M_SR_QB_P2 down dev M_SR_QB_P1
     dev M_DEC_P dev M_READY_P1 dev M_READY_P2 ntap down endwell}
    {gap 10.0 ptap up dev M_FIRE_SENSE_N dev M_DRIVE_4 dev M_DRIVE_3 dev M_DRIVE_5 dev M_DRIVE_6 dev M_DRIVE_1
     dev M_READ_INV_N dev M_READR_N ptap up gap 0.6
     well VDD ntap down dev M_FIRE_SENSE_P dev M_DRIVE_7 dev M_DRIVE_8 dev M_DRIVE_9 dev M_DRIVE_10
     dev M_DRIVE_2 dev M_READ_INV_P ntap down endwell gap 1.6 well VRST dev M_READR_P ntap up endwell}
    {gap 14.6 ptap up dev M_RESTORE_N1 dev M_RESTORE_N2 ptap up gap 0.6
     well VDD ntap down dev M_RESTORE_P1 dev M_RESTORE_P2 ntap down endwell}
    {gap 14.6 ptap up gap 1.0 res ptap up}
}

# Track order in the node channel, top first: NODE between VSS and VRST, no logic line crosses it.
set node_channel_order {tap VSS NODE VRST VTHR}

# Nets whose risers are placed first, nearest their terminals
set riser_first {out_p out_n timer VRST tap tail source drain_p drain_n drain_r latch_p latch_n RSTB FIRE}

# Nets whose risers are sought from a given x (um): VRST's right of the reset switch, so that its track
# in the node channel stays off NODE
set riser_at {VRST 30.4}

# Ports and probed inner nets labelled in the top cell
set ports {NODE VRST VTHR CMP CMPB ENL PD READ COL DEC READY VDD VSS}
set probes {RSTB}

# Rules (um)
set grid 0.005
set device_gap 0.34
set row_gap 0.5
set track_pitch 0.48
set track_width 0.26
set stub_width 0.23
set riser_pitch 0.8
set riser_width 0.38
set cap_spacing 2.0

set root [pwd]
set out $root/build/layout
file mkdir $out
cd $out
# cells left by an earlier run would be loaded under the new drawing
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }
snap internal

# Coordinates
proc i {x} { return [expr {int(round($x / $::grid))}] }
proc u {n} { return [expr {$n * $::grid}] }
proc paintbox {layer x1 y1 x2 y2} {
    box [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}
proc via1 {x y} { paintbox via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    paintbox metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    paintbox metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}] }
proc via2 {x y} { paintbox via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    paintbox metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    paintbox metal3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}] }
proc via3 {x y} { paintbox via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    paintbox metal3 [expr {$x-0.21}] [expr {$y-0.19}] [expr {$x+0.21}] [expr {$y+0.19}]
    paintbox metal4 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}] }

# Rectangles of one layer group in a saved cell, in um
proc cellrects {cell pattern} {
    set f [open $cell.mag]; set layer ""; set rects {}
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[string match $pattern $layer] && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list [u $a] [u $b] [u $c] [u $d]]
        }
    }
    close $f
    return $rects
}
proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects { lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] }
    return [list $x1 $y1 $x2 $y2]
}
proc cellbox {cell} {
    load $cell; select top cell
    set b [box values]; select clear
    return [list [u [lindex $b 0]] [u [lindex $b 1]] [u [lindex $b 2]] [u [lindex $b 3]]]
}
proc tag {x} { return [string map {. p} [format %g $x]] }

# Device cells
# Each cell records its box and the rectangles its terminals are found from.
array set cellinfo {}
proc mos_cell {model w l down} {
    set name [string map {sky130_fd_pr__ ""} $model]_w[tag $w]_l[tag $l][expr {$down ? "_down" : ""}]
    if {[info exists ::cellinfo($name)]} { return $name }
    load $name -force
    box 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf 1 guard 0 topc [expr {!$down}] botc $down]]
    sky130::sky130_fd_pr__${model}_draw $p
    save $name
    set sd [lsort -real -index 0 [cellrects $name *diffc]]
    set g [bounds [cellrects $name polycont]]
    set ::cellinfo($name) [list [cellbox $name] $sd $g]
    return $name
}
proc cap_cell {w l} {
    set name cap_mim_m3_1_w[tag $w]_l[tag $l]
    if {[info exists ::cellinfo($name)]} { return $name }
    load $name -force
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    save $name
    set ::cellinfo($name) [list [cellbox $name] [bounds [cellrects $name metal3]] \
        [bounds [cellrects $name mimcapcontact]] [bounds [cellrects $name mimcap]]]
    return $name
}
proc res_cell {w l n} {
    set name res_high_po_w[tag $w]_l[tag $l]_x$n
    if {[info exists ::cellinfo($name)]} { return $name }
    load $name -force
    box 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w $w l $l nx $n guard 0]]
    save $name
    set ::cellinfo($name) [list [cellbox $name] [lsort -real -index 0 [cellrects $name viali]]]
    return $name
}

# Device table
array set dev {}
foreach {name model w l nf d g s b} $devices {
    if {$nf != 1} { error "$name: only nf 1 is drawn" }
    set dev($name) [list $model $w $l $d $g $s $b]
}

# Terminals: {row side net x y layer owner}, y at the edge of the terminal's metal
proc term {row side net x y {layer metal1} {owner ""}} { lappend ::terminals [list $row $side $net $x $y $layer $owner] }

# Row items and their cells
set wells {}
load pixel_core -force
foreach row $rows {
    set items {}
    set well ""
    set k 0
    while {$k < [llength $row]} {
        set kind [lindex $row $k]; incr k
        switch $kind {
            dev - dummy {
                set ref [lindex $row $k]; incr k
                set down 0
                if {[lindex $row $k] eq "down"} { set down 1; incr k }
                set base [lindex [split $ref .] 0]
                lassign $dev($base) model w l d g s b
                set n [expr {[dict exists $units $base] ? [dict get $units $base] : 1}]
                set wu [expr {double($w) / $n}]
                if {$wu < 0.42} { error "$base: units of $wu um have no model; draw it as fewer units" }
                if {$kind eq "dummy"} { set d VSS; set g VSS; set s VSS; set b VSS }
                if {$b ne [expr {$well eq "" ? "VSS" : $well}]} { error "$base: body $b, drawn in the well of [expr {$well eq "" ? "VSS" : $well}]" }
                set cell [mos_cell $model $wu $l $down]
                lappend items [list mos $cell $down $d $g $s $ref]
            }
            ptap - ntap {
                set net VSS
                if {$kind eq "ntap"} { set net [lindex $wells end] }
                set side [lindex $row $k]; incr k
                lappend items [list tap $kind $net $side]
            }
            well { set well [lindex $row $k]; lappend wells $well; incr k; set well_item [llength $items]
                   lappend items [list well $well] }
            endwell {
                # a well with a thick-oxide device is thick-oxide throughout, its taps too
                set thick 0
                foreach it [lrange $items $well_item end] {
                    if {[lindex $it 0] eq "mos" && [string match *g5v0d10v5* [lindex $it 1]]} { set thick 1 }
                }
                if {$thick} {
                    for {set j $well_item} {$j < [llength $items]} {incr j} {
                        set it [lindex $items $j]
                        if {[lindex $it 0] eq "tap"} { lset items $j 1 mvntap }
                    }
                }
                set well ""; lappend items [list endwell]
            }
            gap { lappend items [list gap [lindex $row $k]]; incr k }
            cap {
                set ref [lindex $row $k]; incr k
                set c [lsearch -exact $capacitors $ref]
                lassign [lrange $capacitors [expr {$c+1}] [expr {$c+4}]] w l top bottom
                set close 0
                if {[lindex $row $k] eq "close"} { set close 1; incr k }
                lappend items [list cap [cap_cell $w $l] $top $bottom $ref $close]
            }
            res { lappend items [list res] }
        }
    }
    lappend row_items $items
}

# Resistor segments
set res_parts {}
foreach {name w l a b} $resistors {
    if {$w != 0.35} { error "$name: only the 0.35 um res_high_po is drawn" }
    set n [expr {max(1, int(round($l / $segment_target)))}]
    lappend res_parts [list [res_cell $w [expr {double($l) / $n}] $n] $a $b $n]
}

# Channel of a terminal: the one under its row, or above it
proc channel_of {row side} { return c[expr {$side eq "down" ? $row : $row - 1}] }

# Tracks from index k for spans {net x1 x2}: nets whose spans do not overlap share a track
proc pack_tracks {key spans k} {
    set ends {}
    foreach sp [lsort -real -index 1 $spans] {
        lassign $sp net x1 x2
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $x1 - 0.3} { incr t }
        if {$t == [llength $ends]} { lappend ends $x2 } else { lset ends $t $x2 }
        set ::track_index($key,$net) [expr {$k + $t}]
    }
    return [expr {$k + [llength $ends]}]
}

# Placement, twice: a dry pass finds each channel's nets, the second draws
proc place {cell x y} { if {$::dry} return; box [i $x] [i $y] [i $x] [i $y]; getcell $cell child 0 0 }
rename paintbox paintbox_always
proc paintbox {args} { if {$::dry} return; paintbox_always {*}$args }
load pixel_core
foreach pass {dry draw} {
    set dry [expr {$pass eq "dry"}]
    set terminals {}
    set well_rects {}
    set cap_boxes {}
    set row_number 0
    foreach items $row_items {
        set height 0.0
        foreach it $items {
            switch [lindex $it 0] {
                mos - cap { lassign [lindex $cellinfo([lindex $it 1]) 0] x1 y1 x2 y2
                            set height [expr {max($height, $y2 - $y1)}] }
                res { foreach p $res_parts { lassign [lindex $cellinfo([lindex $p 0]) 0] x1 y1 x2 y2
                            set height [expr {max($height, $y2 - $y1)}] } }
                tap { set height [expr {max($height, 1.0)}] }
            }
        }
        set row_height($row_number) $height
        set row_below($row_number) $row_gap
        set y0 [expr {$dry ? 0.0 : $row_y0($row_number)}]
        set x 0.0
        foreach it $items {
            switch [lindex $it 0] {
                mos {
                    lassign $it - cell down d g s ref
                    lassign $cellinfo($cell) cb sd gb
                    lassign $cb x1 y1 x2 y2
                    set ox [expr {$x - $x1}]; set oy [expr {$y0 - $y1}]
                    place $cell $ox $oy
                    set sdside [expr {$down ? "up" : "down"}]
                    set gside [expr {$down ? "down" : "up"}]
                    foreach r [list [lindex $sd 0] [lindex $sd end]] net [list $s $d] {
                        lassign $r a b c e
                        set yy [expr {$down ? $oy + $e + 0.06 : $oy + $b - 0.06}]
                        term $row_number $sdside $net [expr {$ox + ($a + $c) / 2}] $yy metal1 $ref
                    }
                    lassign $gb a b c e
                    set yy [expr {$down ? $oy + $b - 0.03 : $oy + $e + 0.03}]
                    term $row_number $gside $g [expr {$ox + ($a + $c) / 2}] $yy metal1 $ref
                    set x [expr {$x + $x2 - $x1 + $device_gap}]
                }
                tap {
                    lassign $it - kind net side
                    set xc [expr {$x + 0.3}]; set yc [expr {$y0 + $height / 2}]
                    set diff [dict get {ptap psd ntap nsd mvntap mvnsd} $kind]
                    paintbox [dict get {ptap psc ntap nsc mvntap mvnsc} $kind] [expr {$xc-0.085}] [expr {$yc-0.3}] [expr {$xc+0.085}] [expr {$yc+0.3}]
                    paintbox locali [expr {$xc-0.085}] [expr {$yc-0.38}] [expr {$xc+0.085}] [expr {$yc+0.38}]
                    paintbox $diff [expr {$xc-0.085}] [expr {$yc-0.42}] [expr {$xc+0.085}] [expr {$yc+0.42}]
                    paintbox mcon [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
                    paintbox metal1 [expr {$xc-0.115}] [expr {$yc-0.3}] [expr {$xc+0.115}] [expr {$yc+0.3}]
                    term $row_number $side $net $xc [expr {$side eq "up" ? $yc + 0.3 : $yc - 0.3}]
                    set x [expr {$x + 0.6 + $device_gap}]
                }
                well { set well_start $x }
                endwell {
                    lappend well_rects [list [expr {$well_start - 0.2}] [expr {$y0 - 0.2}] [expr {$x - $device_gap + 0.2}] [expr {$y0 + $height + 0.2}]]
                }
                gap { set x [expr {$x + [lindex $it 1]}] }
                cap {
                    lassign $it - cell top bottom ref close
                    lassign $cellinfo($cell) cb m3 cc mc
                    lassign $cb x1 y1 x2 y2
                    set ox [expr {$x - $x1}]; set oy [expr {$y0 - $y1}]
                    place $cell $ox $oy
                    lappend cap_boxes [list $row_number $x [expr {$x + $x2 - $x1}]]
                    set cx [expr {$ox + ([lindex $cc 0] + [lindex $cc 2]) / 2}]
                    set cy [expr {$oy + ([lindex $cc 1] + [lindex $cc 3]) / 2}]
                    if {$close} {
                        # top plate: metal4 left past the bottom plate, then metal3 down beside it, so the
                        # row keeps its own channel close below
                        set tx [expr {$ox + [lindex $m3 0] - 1.4}]
                        paintbox metal4 $tx [expr {$cy-0.2}] $cx [expr {$cy+0.2}]
                        via3 $tx $cy
                        term $row_number down $top $tx [expr {$cy - 0.1}] metal3 $ref
                    } else {
                        # under a capacitor row the top plate's via3 needs room
                        set row_below($row_number) 2.0
                        # top plate: metal4 down past the bottom plate, then metal3
                        set ty [expr {$oy + [lindex $m3 1] - 1.4}]
                        paintbox metal4 [expr {$cx-0.2}] $cy [expr {$cx+0.2}] $ty
                        via3 $cx $ty
                        term $row_number down $top $cx [expr {$ty - 0.1}] metal3 $ref
                    }
                    # bottom plate: metal3 straight down
                    set bx [expr {$ox + ([lindex $mc 2] + [lindex $m3 2]) / 2}]
                    term $row_number down $bottom $bx [expr {$oy + [lindex $m3 1]}] metal3 $ref
                    # room for two risers between capacitors, 1.34 um from each (capm.11); a close one
                    # leaves room only for the next one's top-plate via
                    set x [expr {$x + $x2 - $x1 + ($close ? $cap_spacing : 5.0)}]
                }
                res {
                    # segments as one snake: ends joined alternately at the bottom and the top
                    set heads {}
                    foreach p $res_parts {
                        lassign $p cell - - n
                        lassign $cellinfo($cell) cb vias
                        lassign $cb x1 y1 x2 y2
                        set ox [expr {$x - $x1}]; set oy [expr {$y0 - $y1}]
                        place $cell $ox $oy
                        set segs {}
                        foreach v $vias { lassign $v a1 b1 c1 e1
                            set key [format %.3f [expr {($a1 + $c1) / 2}]]
                            dict lappend segs $key [list [expr {$ox + $a1 - 0.03}] [expr {$oy + $b1 - 0.06}] [expr {$ox + $c1 + 0.03}] [expr {$oy + $e1 + 0.06}]] }
                        foreach key [lsort -real [dict keys $segs]] {
                            set hs [lsort -real -index 1 [dict get $segs $key]]
                            lappend heads [list [lindex $hs 0] [lindex $hs end]]
                        }
                        set x [expr {$x + $x2 - $x1 + 0.6}]
                    }
                    set starts {}
                    set k 0
                    foreach p $res_parts { dict set starts $k [lindex $p 1]; incr k [lindex $p 3] }
                    set last [expr {[llength $heads] - 1}]
                    for {set k 0} {$k < $last} {incr k} {
                        set side [expr {$k % 2}]
                        lassign [lindex $heads $k $side] a1 b1 c1 e1
                        lassign [lindex $heads [expr {$k+1}] $side] a2 b2 c2 e2
                        if {$side == 0} { paintbox metal1 $a1 $b1 $c2 [expr {$b1 + 0.3}]
                        } else { paintbox metal1 $a1 [expr {$e1 - 0.3}] $c2 $e1 }
                        # the joint between two resistors is a terminal
                        if {[dict exists $starts [expr {$k + 1}]]} {
                            set net [dict get $starts [expr {$k + 1}]]
                            set xm [expr {($c1 + $a2) / 2}]
                            if {$side == 0} { term $row_number down $net $xm [expr {$b1 + 0.1}]
                            } else { term $row_number up $net $xm [expr {$e1 - 0.1}] }
                        }
                    }
                    lassign [lindex $heads 0 1] a1 b1 c1 e1
                    term $row_number up [lindex $res_parts 0 1] [expr {($a1+$c1)/2}] $e1
                    set side [expr {$last % 2}]
                    lassign [lindex $heads $last $side] a1 b1 c1 e1
                    term $row_number [expr {$side ? "up" : "down"}] [lindex $res_parts end 2] [expr {($a1+$c1)/2}] [expr {$side ? $e1 : $b1}]
                }
            }
        }
        set row_width($row_number) $x
        if {!$dry} { puts [format "pixel_core: row %d at y %.2f um, %.2f um wide, %.2f um high" $row_number $y0 $x $height] }
        incr row_number
    }
    if {!$dry} break

    # Channels, top first: channel k lies under row k and takes its downward terminals (stubs from
    # above) and the upward terminals of row k+1 (stubs from below).
    set channels {}
    for {set r 0} {$r < $row_number} {incr r} { lappend channels c$r }
    # Stubs of each net in each channel, and the side they come from
    array unset stubx
    array unset from
    foreach t $terminals {
        lassign $t r side net x
        set key [channel_of $r $side]
        lappend stubx($key,$net) $x
        lappend from($key,$net) $side
    }

    # Nets reached from both sides of a channel: a net lies above any net whose upward stub meets
    # one of its downward stubs. Where that cannot hold, the net takes a track for each side,
    # joined by its riser.
    array unset split
    array unset both_order
    foreach key $channels {
        set names {}
        foreach kn [lsort [array names stubx $key,*]] {
            if {[llength [lsort -unique $from($kn)]] == 2} { lappend names [lindex [split $kn ,] 1] }
        }
        # capacitor stubs come down on metal3 and meet nothing
        set edges {}
        foreach d $terminals { lassign $d ra sa na xa - la
            if {$sa ne "down" || $la ne "metal1" || [channel_of $ra $sa] ne $key || [lsearch -exact $names $na] < 0} continue
            foreach u $terminals { lassign $u rb sb nb xb
                if {$sb ne "up" || [channel_of $rb $sb] ne $key || $na eq $nb} continue
                if {[lsearch -exact $names $nb] >= 0 && abs($xa - $xb) < 0.5} { lappend edges [list $na $nb] } } }
        set left $names
        set order {}
        while {[llength $left]} {
            set pick ""
            foreach n $left {
                set free 1
                foreach e $edges { if {[lindex $e 1] eq $n && [lsearch -exact $left [lindex $e 0]] >= 0} { set free 0; break } }
                if {$free} { set pick $n; break }
            }
            if {$pick eq ""} { set split($key,[lindex $left 0]) 1 } else { lappend order $pick }
            set left [lsearch -all -inline -not -exact $left [expr {$pick eq "" ? [lindex $left 0] : $pick}]]
        }
        set both_order($key) $order
    }

    # Track parts: a net, or net:a and net:b where it is split
    array unset part
    foreach t $terminals {
        lassign $t r side net x
        set key [channel_of $r $side]
        set name $net
        if {[info exists split($key,$net)]} { set name $net:[expr {$side eq "down" ? "a" : "b"}] }
        lappend part($key,$name) $x
    }
    array unset net_keys
    foreach kn [lsort [array names part]] {
        lassign [split $kn ,] key name
        lappend net_keys([lindex [split $name :] 0]) $kn
    }

    # Risers: a net on more than one track rises on metal3 near the middle of its terminals,
    # clear of other risers, of the capacitors and their stubs, and of NODE's track.
    # A keep-out {x1 x2 a b} bars risers from the first channel at or above a to the last at or below b.
    set keep_out {}
    foreach t $terminals {
        lassign $t r side net x yt layer
        if {$layer eq "metal3"} { lappend keep_out [list [expr {$x - 0.8}] [expr {$x + 0.8}] $r $r] }
    }
    foreach c $cap_boxes {
        lassign $c r x1 x2
        lappend keep_out [list [expr {$x1 - 1.4}] [expr {$x2 + 1.4}] [expr {$r - 1}] $r]
    }
    set node_xs $part(c0,NODE)
    lappend keep_out [list [expr {[tcl::mathfunc::min {*}$node_xs] - 1.6}] [expr {[tcl::mathfunc::max {*}$node_xs] + 1.6}] 0 0]
    array unset riser
    set placed {}
    set nets [lsort [array names net_keys]]
    foreach net [lreverse $riser_first] {
        if {[lsearch -exact $nets $net] >= 0} { set nets [linsert [lsearch -all -inline -not -exact $nets $net] 0 $net] }
    }
    foreach net $nets {
        set kns $net_keys($net)
        if {[llength $kns] < 2} continue
        set idx {}
        set xs {}
        foreach kn $kns { lappend idx [lsearch -exact $channels [lindex [split $kn ,] 0]]; lappend xs {*}$part($kn) }
        set lo [tcl::mathfunc::min {*}$idx]; set hi [tcl::mathfunc::max {*}$idx]
        set xs [lsort -real $xs]
        set want [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $riser_pitch)}]
        if {[dict exists $riser_at $net]} { set want [expr {round([dict get $riser_at $net] / $riser_pitch)}] }
        for {set k 0} {1} {incr k} {
            set slot [expr {($want + (($k % 2) ? ($k + 1) / 2 : -$k / 2)) * $riser_pitch}]
            if {$slot < 0} continue
            set free 1
            foreach p $placed { lassign $p px plo phi
                if {abs($px - $slot) < $riser_pitch - 0.01 && $plo <= $hi && $phi >= $lo} { set free 0; break } }
            foreach ko $keep_out { lassign $ko x1 x2 a b
                if {$free && $slot > $x1 && $slot < $x2 && $lo <= $a && $hi >= $b} { set free 0 } }
            if {$free} break
        }
        lappend placed [list $slot $lo $hi]
        set riser($net) $slot
        foreach kn $kns { lappend part($kn) $slot }
    }

    # Tracks, top first: parts reached only from above, nets reached from both sides in their
    # order, parts reached only from below. Parts whose spans do not overlap share a track.
    # The node channel keeps its own order.
    array unset track_index
    foreach key $channels {
        set above {}; set below {}
        foreach kn [lsort [array names part $key,*]] {
            set name [lindex [split $kn ,] 1]
            set net [lindex [split $name :] 0]
            set span [list $name [expr {[tcl::mathfunc::min {*}$part($kn)] - 0.2}] [expr {[tcl::mathfunc::max {*}$part($kn)] + 0.2}]]
            if {[string match *:a $name] || (![string match *:b $name] && [lsort -unique $from($key,$net)] eq "down")} {
                lappend above $span
            } elseif {[string match *:b $name] || [lsort -unique $from($key,$net)] eq "up"} {
                lappend below $span
            }
        }
        set k 0
        if {$key eq "c0"} {
            set order {}
            foreach n $node_channel_order { if {[info exists part(c0,$n)]} { lappend order $n } }
            foreach kn [lsort [array names part c0,*]] { set n [lindex [split $kn ,] 1]; if {[lsearch -exact $order $n] < 0} { lappend order $n } }
            foreach n $order { set track_index($key,$n) $k; incr k }
            set chan_tracks($key) $k
            continue
        }
        set k [pack_tracks $key $above $k]
        foreach n $both_order($key) { set track_index($key,$n) $k; incr k }
        set k [pack_tracks $key $below $k]
        set chan_tracks($key) $k
    }

    # Rows and channels from the top down
    set y 0.0
    set row_y0(0) [expr {$y - $row_height(0)}]
    set y [expr {$row_y0(0) - $row_below(0)}]
    for {set r 0} {$r < $row_number} {incr r} {
        set chan_y(c$r) $y
        set y [expr {$y - max(1, $chan_tracks(c$r)) * $track_pitch - 0.4 - $row_gap}]
        if {$r + 1 < $row_number} {
            set row_y0([expr {$r + 1}]) [expr {$y - $row_height([expr {$r + 1}])}]
            set y [expr {$row_y0([expr {$r + 1}]) - $row_below([expr {$r + 1}])}]
        }
    }
}

# Track heights
foreach key $channels { puts "pixel_core: channel $key, $chan_tracks($key) tracks" }
array set track_y {}
foreach kn [array names track_index] {
    set key [lindex [split $kn ,] 0]
    set track_y($kn) [expr {$chan_y($key) - 0.4 - $track_index($kn) * $track_pitch}]
}

# Stubs from the terminals to their tracks
foreach t $terminals {
    lassign $t r side net x yt layer owner
    set key [channel_of $r $side]
    set name $net
    if {[info exists split($key,$net)]} { set name $net:[expr {$side eq "down" ? "a" : "b"}] }
    set yk $track_y($key,$name)
    if {$layer eq "metal1"} {
        set dir [expr {$yk > $yt ? 1 : -1}]
        paintbox metal1 [expr {$x - $stub_width/2}] [expr {$yt - 0.1*$dir}] [expr {$x + $stub_width/2}] $yk
        # a stub that meets another pad of its track is joined to it below, without a via of its own
        set near 0
        if {[info exists pads($key,$name)]} { foreach p $pads($key,$name) { if {abs($p - $x) < 0.35} { set near 1 } } }
        if {!$near} { via1 $x $yk }
        lappend pads($key,$name) $x
    } else {
        paintbox metal3 [expr {$x - $riser_width/2}] [expr {$yt + 0.1}] [expr {$x + $riser_width/2}] $yk
        via2 $x $yk
    }
}

# Pads of one track closer than the metal1 spacing are joined
foreach kn [array names pads] {
    set xs [lsort -real $pads($kn)]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 0.6} { paintbox metal1 [expr {$x1 - 0.13}] [expr {$track_y($kn) - 0.16}] [expr {$x2 + 0.13}] [expr {$track_y($kn) + 0.16}] }
    }
}

# Tracks on metal2, risers on metal3
foreach kn [array names part] {
    set xs $part($kn)
    paintbox metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$track_y($kn) - $track_width/2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$track_y($kn) + $track_width/2}]
}
foreach net [array names riser] {
    set ys {}
    foreach kn $net_keys($net) { lappend ys $track_y($kn); via2 $riser($net) $track_y($kn) }
    paintbox metal3 [expr {$riser($net) - $riser_width/2}] [tcl::mathfunc::min {*}$ys] \
        [expr {$riser($net) + $riser_width/2}] [tcl::mathfunc::max {*}$ys]
}

# N-wells
foreach w $well_rects { paintbox nwell {*}$w }

# Port and probe labels on their topmost track
foreach net [concat $ports $probes] {
    set best ""
    foreach kn $net_keys($net) { if {$best eq "" || $track_y($kn) > $track_y($best)} { set best $kn } }
    set x0 [expr {[tcl::mathfunc::min {*}$part($best)] - 0.2}]
    set yk $track_y($best)
    box [i $x0] [i [expr {$yk - 0.1}]] [i [expr {$x0 + 0.2}]] [i [expr {$yk + 0.1}]]
    label $net c metal2
}

# Save and write
select top cell
puts "pixel_core: [format %.2f [u [expr {[lindex [box values] 2] - [lindex [box values] 0]}]]] um x [format %.2f [u [expr {[lindex [box values] 3] - [lindex [box values] 1]}]]] um"
save pixel_core
gds write pixel_core.gds
puts "pixel_core: wrote $out/pixel_core.gds"
quit -noprompt
