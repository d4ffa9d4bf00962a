# HALF-STAGE DEVICES
# One row per device of ring node ph_k: name, model, w, l, nf, layout row, d g s b.
# @out is ph_k, @in is ph_(k+3), @cross is ph_(k+4), @loc is the stage suffix.
# dp and dn are the latch detect inputs, @det the NAND4 output, @dtop and @dbot the chain.
# Band legs are drawn as fingers of one unit each.
set stage_devices {
    hp  pfet_01v8_lvt 55.2 0.5  4 top    sp_@loc  vcp    vdd      vdd
    lp  pfet_01v8_lvt 15.75 0.5 2 top    lsp_@loc vcp    vdd      vdd
    hb0 pfet_01v8_lvt 2.76 0.5  1 legs_p hd0_@loc vcp    vdd      vdd
    hb1 pfet_01v8_lvt 5.52 0.5  2 legs_p hd1_@loc vcp    vdd      vdd
    hb2 pfet_01v8_lvt 11.04 0.5 4 legs_p hd2_@loc vcp    vdd      vdd
    hb3 pfet_01v8_lvt 22.08 0.5 8 legs_p hd3_@loc vcp    vdd      vdd
    hs0 pfet_01v8     1.68 0.15 1 sw_p   sp_@loc  bg0    hd0_@loc vdd
    hs1 pfet_01v8     3.36 0.15 1 sw_p   sp_@loc  bg1    hd1_@loc vdd
    hs2 pfet_01v8     6.72 0.15 1 sw_p   sp_@loc  bg2    hd2_@loc vdd
    hs3 pfet_01v8     13.44 0.15 2 sw_p   sp_@loc bg3    hd3_@loc vdd
    ip  pfet_01v8     16   0.15 2 upper  @out     @in    sp_@loc  vdd
    cp  pfet_01v8     1.12 0.15 1 upper  @out     @cross lsp_@loc vdd
    stp pfet_01v8     12   0.15 1 upper  @out     @stpg  vdd      vdd
    in  nfet_01v8     8    0.15 1 lower  @out     @in    sn_@loc  vss
    cn  nfet_01v8     0.69 0.15 1 lower  @out     @cross lsn_@loc vss
    stn nfet_01v8     6    0.15 1 lower  @out     @stng  vss      vss
    dp  pfet_01v8     2    0.15 1 upper  @det     @out   vdd      vdd
    dn  nfet_01v8     1    0.15 1 lower  @dtop    @out   @dbot    vss
    bc0 nfet_01v8_lvt 0.7  1    1 lower  @out     bg0    @out     vss
    bc1 nfet_01v8_lvt 1.4  1    1 upper  @out     bg1    @out     vss
    bc2 nfet_01v8_lvt 2.8  1    1 upper  @out     bg2    @out     vss
    bc3 nfet_01v8_lvt 5.6  1    1 lower  @out     bg3    @out     vss
    hn  nfet_01v8     27.6 0.5  2 bottom sn_@loc  vcn    vss      vss
    ln  nfet_01v8     7.875 0.5 1 bottom lsn_@loc vcn    vss      vss
    nb0 nfet_01v8     1.38 0.5  1 legs_n nd0_@loc vcn    vss      vss
    nb1 nfet_01v8     2.76 0.5  2 legs_n nd1_@loc vcn    vss      vss
    nb2 nfet_01v8     5.52 0.5  4 legs_n nd2_@loc vcn    vss      vss
    nb3 nfet_01v8     11.04 0.5 8 legs_n nd3_@loc vcn    vss      vss
    ns0 nfet_01v8     0.84 0.15 1 sw_n   sn_@loc  bt0    nd0_@loc vss
    ns1 nfet_01v8     1.68 0.15 1 sw_n   sn_@loc  bt1    nd1_@loc vss
    ns2 nfet_01v8     3.36 0.15 1 sw_n   sn_@loc  bt2    nd2_@loc vss
    ns3 nfet_01v8     6.72 0.15 1 sw_n   sn_@loc  bt3    nd3_@loc vss
}

# BIAS DEVICES
# Mirror units (w=1 l=1, m units) are drawn as m fingers of the same total width.
set bias_devices {
    nref  nfet_01v8     8    1    8  bias_n vbn      vbn      vss vss
    nreff nfet_01v8     13   1    13 bias_n vbf      vbf      vss vss
    base  nfet_01v8     22   1    22 bias_n vcp      vbn      vss vss
    vcn   nfet_01v8     11.25 0.5 1  bias_n vcn      vcn      vss vss
    gn0   nfet_01v8     1    0.15 1  bias_n bg0      band0    vss vss
    gn1   nfet_01v8     1    0.15 1  bias_n bg1      band1    vss vss
    gn2   nfet_01v8     1    0.15 1  bias_n bg2      band2    vss vss
    gn3   nfet_01v8     1    0.15 1  bias_n bg3      band3    vss vss
    tn0   nfet_01v8     1    0.15 1  bias_n bt0      bg0      vss vss
    tn1   nfet_01v8     1    0.15 1  bias_n bt1      bg1      vss vss
    tn2   nfet_01v8     1    0.15 1  bias_n bt2      bg2      vss vss
    tn3   nfet_01v8     1    0.15 1  bias_n bt3      bg3      vss vss
    s0n1  nfet_01v8     3    0.15 1  bias_n stop0    enable   stop0_n vss
    s0n2  nfet_01v8     3    0.15 1  bias_n stop0_n  all_even_b vss  vss
    s4n1  nfet_01v8     3    0.15 1  bias_n stop4_b  enable   stop4_n vss
    s4n2  nfet_01v8     3    0.15 1  bias_n stop4_n  all_odd_b vss   vss
    s4n   nfet_01v8     2.52 0.15 1  bias_n stop4    stop4_b  vss vss
    fine0 nfet_01v8     1    1    1  dac_n  fd0      vbf      vss vss
    fsw0  nfet_01v8     0.42 0.15 1  dac_n  vcp      fine0    fd0 vss
    fine1 nfet_01v8     2    1    2  dac_n  fd1      vbf      vss vss
    fsw1  nfet_01v8     0.42 0.15 1  dac_n  vcp      fine1    fd1 vss
    fine2 nfet_01v8     4    1    4  dac_n  fd2      vbf      vss vss
    fsw2  nfet_01v8     0.42 0.15 1  dac_n  vcp      fine2    fd2 vss
    fine3 nfet_01v8     8    1    8  dac_n  fd3      vbf      vss vss
    fsw3  nfet_01v8     0.42 0.15 1  dac_n  vcp      fine3    fd3 vss
    fine4 nfet_01v8     16   1    16 dac_n  fd4      vbf      vss vss
    fsw4  nfet_01v8     0.84 0.15 1  dac_n  vcp      fine4    fd4 vss
    fine5 nfet_01v8     32   1    32 dac_n  fd5      vbf      vss vss
    fsw5  nfet_01v8     1.68 0.15 1  dac_n  vcp      fine5    fd5 vss
    up    nfet_01v8     1    1.5  1  dac_n  upd      vbf      vss vss
    upsw  nfet_01v8     0.42 0.15 1  dac_n  vcp      prop_up  upd vss
    dn    nfet_01v8     1    1.5  1  dac_n  dnd      vbf      vss vss
    dnsw  nfet_01v8     0.42 0.15 1  dac_n  vcp      prop_dnb dnd vss
    dnin  nfet_01v8     0.42 0.15 1  dac_n  prop_dnb prop_dn  vss vss
    ref   pfet_01v8_lvt 3.52 1    4  bias_p ibn      ibn      vdd vdd
    refm  pfet_01v8_lvt 8    1    8  bias_p vbn      ibn      vdd vdd
    reff  pfet_01v8_lvt 1    1    1  bias_p vbf      ibn      vdd vdd
    vcp   pfet_01v8_lvt 22.5 0.5  2  bias_p vcp      vcp      vdd vdd
    vcnm  pfet_01v8_lvt 22.5 0.5  2  bias_p vcn      vcp      vdd vdd
    dnip  pfet_01v8     0.84 0.15 1  bias_p prop_dnb prop_dn  vdd vdd
    gp0   pfet_01v8     2    0.15 1  bias_p bg0      band0    vdd vdd
    gp1   pfet_01v8     2    0.15 1  bias_p bg1      band1    vdd vdd
    gp2   pfet_01v8     2    0.15 1  bias_p bg2      band2    vdd vdd
    gp3   pfet_01v8     2    0.15 1  bias_p bg3      band3    vdd vdd
    tp0   pfet_01v8     2    0.15 1  bias_p bt0      bg0      vdd vdd
    tp1   pfet_01v8     2    0.15 1  bias_p bt1      bg1      vdd vdd
    tp2   pfet_01v8     2    0.15 1  bias_p bt2      bg2      vdd vdd
    tp3   pfet_01v8     2    0.15 1  bias_p bt3      bg3      vdd vdd
    s0p1  pfet_01v8     1    0.15 1  bias_p stop0    enable   vdd vdd
    s0p2  pfet_01v8     1    0.15 1  bias_p stop0    all_even_b vdd vdd
    s4p1  pfet_01v8     1    0.15 1  bias_p stop4_b  enable   vdd vdd
    s4p2  pfet_01v8     1    0.15 1  bias_p stop4_b  all_odd_b vdd vdd
    s4p   pfet_01v8     5.04 0.15 1  bias_p stop4    stop4_b  vdd vdd
}

# DECOUPLING CAPACITORS
# name, w, l, top plate, bottom plate
set mim_devices {
    ibn  20 20 ibn vdd
    vcp  20 20 vcp vdd
    vcn  20 20 vcn vss
}

# Rows from top to bottom, each with the bands its pins may use
set rows {
    legs_p  {t0}
    sw_p    {t0b}
    top     {t1}
    upper   {t1 ph}
    lower   {ph t2}
    bottom  {t2b}
    sw_n    {t6}
    legs_n  {t6b}
    dac_n   {t3}
    bias_n  {t7}
    bias_p  {t4}
    mim     {t5}
}
set layer_order {legs_p t0 t0b sw_p top t1 upper cu ph cl lower t2 t2b bottom sw_n t6 t6b legs_n t3 dac_n t7 bias_n t4 bias_p t5 mim}

set ports {band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 prop_up prop_dn enable ibn
    ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss}

# PITCHES
set track_pitch  1.2   ;# m4 tracks, 0.5 wide
set phase_pitch  3.0   ;# wider spacing on the phase links against coupling
set collector_pitch 0.8 ;# m2 lines that gather one phase across a row
set track_width  0.5   ;# supply tracks
set signal_width 0.3   ;# bias and control tracks, which carry no supply current
set phase_width  0.34  ;# narrow phase tracks, the bus carries no current
set lane_space   0.8   ;# m3 stubs of different nets
set row_margin   0.7
set band_margin  1.0
set slot_gap     0.3   ;# between guard rings; neighbouring pfet wells are bridged

# Magic saves new cells in the working folder, so work inside the output folder
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag dco.gds] { file delete $old }

# HELPERS
proc on_grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$y - $half}]]um \
        [on_grid [expr {$x + $half}]]um [on_grid [expr {$y + $half}]]um
    sky130::via${kind}_draw
}

# Via1 whose extra m1 runs along a contact column, for columns too close for the usual pad
proc column_via {x y} {
    box values [on_grid [expr {$x - 0.13}]]um [on_grid [expr {$y - 0.13}]]um \
        [on_grid [expr {$x + 0.13}]]um [on_grid [expr {$y + 0.13}]]um
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

proc is_phase {net} { return [regexp {^ph[0-7]$} $net] }

# Local nets of the eight stages share one track slot
proc slot_of {net} {
    regsub {_ph[0-7]$} $net {} slot
    return $slot
}

# DEVICE GEOMETRY
# Cells are centred on the gate. Gate contacts sit above and below every finger,
# drain columns are the even ones counted from the left.
proc geometry {model w l nf} {
    set finger [expr {double($w) / $nf}]
    set half_length [expr {$l / 2.0}]
    if {$nf > 1 && $half_length < 0.0925} { set half_length 0.0925 }
    set pitch [expr {2.0 * ($half_length + 0.145)}]
    set gate_contact [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set ring_y [expr {$finger / 2.0 + $gate_contact + 0.51}]
    set ring_x [expr {$nf * $pitch / 2.0 + 0.57}]
    return [dict create finger $finger pitch $pitch gate_y [expr {$finger / 2.0 + $gate_contact}] \
        ring_x $ring_x ring_y $ring_y]
}

# Pin lanes: left and right straps end just past the ring, the gate lane is one lane
# further right, and the ring tie is taken at the middle of the bottom side.
proc lanes {geo} {
    set ring_x [dict get $geo ring_x]
    set right [expr {max($ring_x + 0.1, $::lane_space)}]
    return [list [expr {-$right}] $right [expr {$right + $::lane_space}] 0.0]
}

set cell_cache [dict create]
proc device_cell {model w l nf} {
    global cell_cache
    set key "$model $w $l $nf"
    if {![dict exists $cell_cache $key]} {
        # The generator takes the width of one finger
        dict set cell_cache $key [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w [on_grid [expr {double($w) / $nf}]] l $l nf $nf m 1 guard 1 topc 1 botc 1 viagb 100 full_metal 1]
    }
    return [dict get $cell_cache $key]
}

proc cell_bbox {cell} {
    load scratch_bbox
    box values 0 0 0 0
    getcell $cell child 0 0
    set values [box values]
    load dco
    set bbox {}
    foreach v $values { lappend bbox [expr {$v * 0.005}] }
    return $bbox
}

# COLLECT DEVICES
# Each entry: name model w l nf row nets(d g s b) column
# Series order of the two NAND4 chains, from the output down to vss
set detect_output [dict create]
set detect_chain [dict create]
foreach {group stages} {even {0 4 2 6} odd {5 1 7 3}} {
    set above all_${group}_b
    foreach k $stages index {1 2 3 0} {
        set below [expr {$index ? "${group}_n$index" : "vss"}]
        dict set detect_output $k all_${group}_b
        dict set detect_chain $k [list @dtop $above @dbot $below]
        set above $below
    }
}

set parts {}
for {set k 0} {$k < 8} {incr k} {
    set map [list @out ph$k @in ph[expr {($k + 3) % 8}] @cross ph[expr {($k + 4) % 8}] \
        @loc ph$k @stpg [expr {$k == 4 ? "stop4" : "vdd"}] @stng [expr {$k == 0 ? "stop0" : "vss"}] \
        @det [dict get $detect_output $k] {*}[dict get $detect_chain $k]]
    foreach {name model w l nf row d g s b} $stage_devices {
        set nets {}
        foreach net [list $d $g $s $b] { lappend nets [string map $map $net] }
        # Short gates with several fingers are drawn as separate devices so every gate
        # contact lands on the same side.
        if {$nf > 1 && $l < 0.26} {
            for {set f 0} {$f < $nf} {incr f} {
                lappend parts [list ${name}${f}_ph$k $model [expr {double($w) / $nf}] $l 1 $row $nets $k]
            }
        } else {
            lappend parts [list ${name}_ph$k $model $w $l $nf $row $nets $k]
        }
    }
}
foreach {name model w l nf row d g s b} $bias_devices {
    lappend parts [list $name $model $w $l $nf $row [list $d $g $s $b] bias]
}

load dco

# PINS
# Pins are m2 or m1 points lifted to a vertical m3 stub. Offsets are from the cell centre.
# A single-finger phase drain is tapped near the end of its finger that faces the collectors
proc drain_drop {row w nf drain} {
    if {$nf != 1 || $row ni {upper lower} || ![is_phase $drain]} { return 0.0 }
    set drop [expr {max(0.0, $w / 2.0 - 0.3)}]
    return [on_grid [expr {$row eq "upper" ? -$drop : $drop}]]
}

# Phase gates in the upper row are taken from the bottom contacts, next to the collectors
proc gate_side {row nets} {
    return [expr {$row eq "upper" && [is_phase [lindex $nets 1]] ? -1 : 1}]
}

proc device_pins {model w l nf nets row} {
    lassign $nets d g s b
    set drop [drain_drop $row $w $nf $d]
    set geo [geometry $model $w $l $nf]
    lassign [lanes $geo] left right gate body
    set pins {}
    # A capacitor's source and drain are joined on the device and leave by the right pin
    if {$nf == 1} {
        if {$d ne $s} { lappend pins [list $d $left $drop m2 d] }
        lappend pins [list $s $right [expr {$d eq $s ? $drop : 0.0}] m2 s]
    } else {
        set offset [expr {[dict get $geo finger] >= 1.4 ? 0.35 : 0.25}]
        if {$d ne $s} { lappend pins [list $s $left [expr {-$offset}] m2 s] }
        lappend pins [list $d $right $offset m2 d]
    }
    lappend pins [list $g $gate [expr {[gate_side $row $nets] * [dict get $geo gate_y]}] m1 g]
    lappend pins [list $b $body [expr {-[dict get $geo ring_y]}] m1 b]
    return $pins
}

proc draw_device_wiring {x y model w l nf nets row} {
    set geo [geometry $model $w $l $nf]
    set joined [expr {[lindex $nets 0] eq [lindex $nets 2]}]
    set drop [drain_drop $row $w $nf [lindex $nets 0]]
    set gate_y [expr {[gate_side $row $nets] * [dict get $geo gate_y]}]
    set pitch [dict get $geo pitch]
    lassign [lanes $geo] left right gate body
    set first [expr {-$nf * $pitch / 2.0}]

    # Source and drain straps
    if {$nf == 1} {
        set yd [expr {$y + $drop}]
        set ys [expr {$joined ? $yd : $y}]
        column_via [expr {$x + $first}] $yd
        rect m2 [expr {$x + $left}] [expr {$yd - 0.18}] [expr {$x + $first}] [expr {$yd + 0.18}]
        column_via [expr {$x - $first}] $ys
        if {$joined} { rect m2 [expr {$x + $first}] [expr {$yd - 0.18}] [expr {$x - $first}] [expr {$yd + 0.18}] }
        rect m2 [expr {$x - $first}] [expr {$ys - 0.18}] [expr {$x + $right}] [expr {$ys + 0.18}]
    } else {
        set offset [expr {[dict get $geo finger] >= 1.4 ? 0.35 : 0.25}]
        for {set c 0} {$c <= $nf} {incr c} {
            set cx [expr {$x + $first + $c * $pitch}]
            via 1 $cx [expr {$y + ($c % 2 ? -$offset : $offset)}]
        }
        rect m2 [expr {$x + $first}] [expr {$y + $offset - 0.18}] [expr {$x + $right}] [expr {$y + $offset + 0.18}]
        rect m2 [expr {$x + $left}] [expr {$y - $offset - 0.18}] [expr {$x - $first}] [expr {$y - $offset + 0.18}]
        if {$joined} {
            rect m2 [expr {$x - $first - 0.18}] [expr {$y - $offset - 0.18}] [expr {$x - $first + 0.18}] [expr {$y + $offset + 0.18}]
        }
    }

    # Gate bar to the gate lane, over the top contacts unless the gate is taken from below
    set gx1 [expr {$x + $first + $pitch / 2.0 - 0.15}]
    rect m1 $gx1 [expr {$y + $gate_y - 0.115}] [expr {$x + $gate}] [expr {$y + $gate_y + 0.115}]
    via 1 [expr {$x + $gate}] [expr {$y + $gate_y}]

    # Other gate contacts joined, which also gives them the m1 area they need
    rect m1 [expr {$x + $first + $pitch / 2.0 - 0.3}] [expr {$y - $gate_y - 0.115}] \
        [expr {$x - $first - $pitch / 2.0 + 0.3}] [expr {$y - $gate_y + 0.115}]

    # Ring tie
    via 1 [expr {$x + $body}] [expr {$y - [dict get $geo ring_y]}]
}

# ROW HEIGHTS AND BAND SLOTS
set row_height [dict create]
set band_slots [dict create]
foreach {row bands} $rows { dict set row_height $row 0.0 }
dict set band_slots ph {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7}

# Collectors join the pins of one phase within a row and half-stage. The two bands list
# the roles in opposite order, so the three spines of every phase add up to the same length.
dict set band_slots cu {out in cross}
dict set band_slots cl {cross in out}

proc role_of {net column} {
    foreach role {out in cross} offset {0 3 4} {
        if {$net eq "ph[expr {($column + $offset) % 8}]"} { return $role }
    }
    error "$net is no phase of half-stage $column"
}

proc pin_band {row net} {
    set bands [dict get $::rows $row]
    if {[llength $bands] == 1} { return [lindex $bands 0] }
    if {[is_phase $net]} { return ph }
    return [lindex [lsearch -inline -all -not $bands ph] 0]
}

set part_cells {}
foreach part $parts {
    lassign $part name model w l nf row nets
    set cell [device_cell $model $w $l $nf]
    lappend part_cells $cell
    if {![info exists bbox_of($cell)]} { set bbox_of($cell) [cell_bbox $cell] }
    lassign $bbox_of($cell) x1 y1 x2 y2
    dict set row_height $row [expr {max([dict get $row_height $row], $y2 - $y1)}]
    foreach pin [device_pins $model $w $l $nf $nets $row] {
        set net [lindex $pin 0]
        set band [pin_band $row $net]
        if {$band ne "ph"} {
            set slots [expr {[dict exists $band_slots $band] ? [dict get $band_slots $band] : {}}]
            if {[slot_of $net] ni $slots} { dict lappend band_slots $band [slot_of $net] }
        }
    }
}

set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
set mim_bbox [cell_bbox $mim_cell]
set bbox_of($mim_cell) $mim_bbox
dict set row_height mim [expr {[lindex $mim_bbox 3] - [lindex $mim_bbox 1] + 2.0}]
foreach {name w l top bottom} $mim_devices {
    foreach net [list $top $bottom] {
        if {![dict exists $band_slots t5] || [slot_of $net] ni [dict get $band_slots t5]} {
            dict lappend band_slots t5 [slot_of $net]
        }
    }
}

# Vertical plan, top down
set y_cursor 0.0
foreach layer $layer_order {
    if {[dict exists $row_height $layer]} {
        set height [expr {[dict get $row_height $layer] + 2 * $row_margin}]
        set row_centre($layer) [expr {$y_cursor - $height / 2.0}]
    } else {
        set slots [dict get $band_slots $layer]
        set pitch $track_pitch
        if {$layer eq "ph"} { set pitch $phase_pitch }
        if {$layer in {cu cl}} { set pitch $collector_pitch }
        set height [expr {[llength $slots] * $pitch + 2 * $band_margin}]
        set band_top($layer) [expr {$y_cursor - $band_margin / 2.0}]
        set band_bottom($layer) [expr {$y_cursor - $height + $band_margin / 2.0}]
        set i 0
        foreach slot $slots {
            set track_y($layer,$slot) [expr {$y_cursor - $band_margin - ($i + 0.5) * $pitch}]
            incr i
        }
    }
    set y_cursor [expr {$y_cursor - $height}]
}

# STUBS
# Every stub is checked against those placed before it, so two nets never share a lane.
set stubs {}
proc stub_span {row net pin_y} {
    set band [pin_band $row $net]
    set ty $::track_y($band,[slot_of $net])
    return [list [expr {max($pin_y, $ty)}] [expr {min($pin_y, $ty)}] $band]
}

proc fits {candidates} {
    set others $::stubs
    foreach candidate $candidates {
        lassign $candidate net x hi lo
        foreach stub $others {
            lassign $stub other ox ohi olo
            # Stubs of one net may share a lane, but never sit closer than a lane apart
            if {$other eq $net && abs($ox - $x) < 0.005} continue
            if {abs($ox - $x) < $::lane_space - 0.01 && $lo < $ohi + 0.5 && $hi > $olo - 0.5} { return 0 }
        }
        lappend others $candidate
    }
    return 1
}

# A phase pin stops at its collector, and the spines join the collectors across the band
proc pin_stub {row column net pin_x pin_y} {
    if {![is_phase $net] || $row ni {upper lower}} {
        return [list {*}[stub_span $row $net $pin_y] plain]
    }
    set collector_y $::track_y([expr {$row eq "upper" ? "cu" : "cl"}],[role_of $net $column])
    return [list [expr {max($pin_y, $collector_y)}] [expr {min($pin_y, $collector_y)}] ph collected $collector_y]
}

# Devices of the phase rows sit against the collector side of their row, which keeps the
# phase stubs of the shorter devices short.
proc part_y {row cell} {
    set y $::row_centre($row)
    if {$row ni {upper lower}} { return $y }
    lassign $::bbox_of($cell) x1 y1 x2 y2
    set edge [expr {[dict get $::row_height $row] / 2.0}]
    if {$row eq "upper"} { return [on_grid [expr {$y - $edge - $y1}]] }
    return [on_grid [expr {$y + $edge - $y2}]]
}

proc part_stubs {part cell x} {
    lassign $part name model w l nf row nets column
    set y [part_y $row $cell]
    set result {}
    foreach pin [device_pins $model $w $l $nf $nets $row] {
        lassign $pin net px py
        lassign [pin_stub $row $column $net [expr {$x + $px}] [expr {$y + $py}]] hi lo
        lappend result [list $net [expr {$x + $px}] $hi $lo]
    }
    return $result
}

# PLACEMENT
# Rows that share a band are placed after the ones they must avoid.
set placed {}
# Two pfets side by side share one well, which a bridge of nwell joins, because separate
# wells would need 1.27 um between them.
set bridges {}
proc place_row_parts {row column_of} {
    global parts part_cells bbox_of stubs placed slot_gap bridges
    set cursor [dict create]
    set last [dict create]
    foreach part $parts cell $part_cells {
        lassign $part name model w l nf prow nets column
        if {$prow ne $row} continue
        set key [expr {$column eq "bias" ? "bias" : $column}]
        if {![dict exists $cursor $key]} { dict set cursor $key [{*}$column_of $column] }
        lassign $bbox_of($cell) x1 y1 x2 y2
        lassign [lanes [geometry $model $w $l $nf]] left right gate
        set reach_left [expr {min($x1, $left - 0.4)}]
        set reach_right [expr {max($x2, $gate + 0.4)}]
        set x [expr {[dict get $cursor $key] - $reach_left}]
        for {set tries 0} {![fits [part_stubs $part $cell $x]]} {incr tries} {
            set x [expr {$x + 0.2}]
            if {$tries > 400} { error "no free lanes for $name" }
        }
        set x [on_grid $x]
        foreach stub [part_stubs $part $cell $x] { lappend stubs $stub }
        lappend placed [list $part $cell $x]
        if {[dict exists $last $key] && [string match pfet* $model]} {
            lassign [dict get $last $key] last_model last_right last_bottom last_top
            if {[string match pfet* $last_model]} {
                set y [part_y $row $cell]
                lappend bridges [list $last_right [expr {$x + $x1}] \
                    [expr {max($last_bottom, $y + $y1)}] [expr {min($last_top, $y + $y2)}]]
            }
        }
        set y [part_y $row $cell]
        dict set last $key [list $model [expr {$x + $x2}] [expr {$y + $y1}] [expr {$y + $y2}]]
        dict set cursor $key [expr {$x + $reach_right + $slot_gap}]
        if {$key ne "bias" && [dict get $cursor $key] > [{*}$column_of $column] + $::column_pitch} {
            error "row $row overflows its column at $name"
        }
    }
}

# Column pitch from the widest row of one half-stage, with room for the lane search
proc part_width {part cell} {
    lassign $part name model w l nf
    lassign $::bbox_of($cell) x1 y1 x2 y2
    lassign [lanes [geometry $model $w $l $nf]] left right gate
    return [expr {max($x2, $gate + 0.4) - min($x1, $left - 0.4) + $::slot_gap}]
}
set widest 0.0
foreach {row bands} $rows {
    set width 0.0
    foreach part $parts cell $part_cells {
        if {[lindex $part 5] eq $row && [lindex $part 7] eq "0"} {
            set width [expr {$width + [part_width $part $cell]}]
        }
    }
    set widest [expr {max($widest, $width)}]
}
set column_pitch [expr {ceil($widest + 1.5)}]
puts "dco: column pitch $column_pitch um"

# Half-stage k drives ph_k, which loads stages k+4 and k+5. This order keeps each phase
# within five columns, where the plain order needs all eight.
set column_order {0 4 1 5 3 7 2 6}
proc stage_origin {column} { return [expr {[lsearch $::column_order $column] * $::column_pitch}] }
proc bias_origin {column} { return 0.0 }
foreach row {lower upper top sw_p legs_p bottom sw_n legs_n} { place_row_parts $row stage_origin }
set first_bias_part [llength $placed]
set first_bias_stub [llength $stubs]
set first_bias_bridge [llength $bridges]
foreach row {dac_n bias_n bias_p} { place_row_parts $row bias_origin }

# The bias rows are moved right until they end under the last column, next to the risers,
# which keeps their tracks short.
set bias_right -1e9
foreach item [lrange $placed $first_bias_part end] {
    lassign $item part cell x
    set bias_right [expr {max($bias_right, $x + [lindex $bbox_of($cell) 2])}]
}
set bias_shift [on_grid [expr {max(0.0, 8 * $column_pitch - $bias_right)}]]
for {set i $first_bias_part} {$i < [llength $placed]} {incr i} {
    lassign [lindex $placed $i] part cell x
    lset placed $i [list $part $cell [on_grid [expr {$x + $bias_shift}]]]
}
for {set i $first_bias_stub} {$i < [llength $stubs]} {incr i} {
    lassign [lindex $stubs $i] net x hi lo
    lset stubs $i [list $net [expr {$x + $bias_shift}] $hi $lo]
}
for {set i $first_bias_bridge} {$i < [llength $bridges]} {incr i} {
    lassign [lindex $bridges $i] from to bottom top
    lset bridges $i [list [expr {$from + $bias_shift}] [expr {$to + $bias_shift}] $bottom $top]
}

# MIM row: the top plate is lifted from m4 through via3, the bottom plate is m3
set mim_x [expr {8 * $column_pitch - 3 * ([lindex $mim_bbox 2] - [lindex $mim_bbox 0] + 4.0)}]
set mim_pins {}
lassign $mim_bbox mx1 my1 mx2 my2
foreach {name w l top bottom} $mim_devices {
    set cx [expr {$mim_x - $mx1}]
    set cy $row_centre(mim)
    lappend mim_pins [list $top [expr {$cx - 5.0}] [expr {$cy + $my2 + 2.0}] m3 top $cx]
    lappend mim_pins [list $bottom [expr {$cx + 5.0}] [expr {$cy + $my2 - 0.5}] m3 bottom $cx]
    lappend placed [list [list C$name mim $w $l 1 mim {} bias] $mim_cell $cx]
    set mim_x [expr {$cx + $mx2 + 4.0}]
}

# DRAW DEVICES
foreach bridge $bridges {
    lassign $bridge from to bottom top
    rect nwell [expr {$from - 0.1}] $bottom [expr {$to + 0.1}] $top
}
foreach item $placed {
    lassign $item part cell x
    lassign $part name model w l nf row nets
    set y [part_y $row $cell]
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
    if {$model ne "mim"} {
        draw_device_wiring $x $y $model $w $l $nf $nets $row
    }
}

# DRAW STUBS AND COLLECT TRACKS
set track_span [dict create]
proc add_track_point {band net x} {
    global track_span
    set key [list $band $net]
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] lo hi
        dict set track_span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

set collectors [dict create]
foreach item $placed {
    lassign $item part cell x
    lassign $part name model w l nf row nets column
    if {$model eq "mim"} continue
    set y [part_y $row $cell]
    foreach pin [device_pins $model $w $l $nf $nets $row] {
        lassign $pin net px py
        set pin_x [expr {$x + $px}]
        set pin_y [expr {$y + $py}]
        lassign [pin_stub $row $column $net $pin_x $pin_y] hi lo band kind collector_y
        via 2 $pin_x $pin_y
        rect m3 [expr {$pin_x - 0.15}] $lo [expr {$pin_x + 0.15}] $hi
        if {$kind eq "collected"} {
            via 2 $pin_x $collector_y
            dict lappend collectors [list $collector_y $net $column] $pin_x
            continue
        }
        add_track_point $band $net $pin_x
        via 3 $pin_x $track_y($band,[slot_of $net])
    }
}

# SPINES
# One m3 spine for each role of a half-stage joins its upper and lower collectors. It takes
# the free lane nearest the middle of their pins, which keeps the collectors short.
set spines [dict create]
for {set column 0} {$column < 8} {incr column} {
    foreach role {out in cross} offset {0 3 4} {
        set net ph[expr {($column + $offset) % 8}]
        set top_key [list $track_y(cu,$role) $net $column]
        set bottom_key [list $track_y(cl,$role) $net $column]
        set xs {}
        foreach key [list $top_key $bottom_key] {
            if {[dict exists $collectors $key]} { lappend xs {*}[dict get $collectors $key] }
        }
        if {$xs eq {}} continue
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set hi $track_y(cu,$role)
        set lo $track_y(cl,$role)
        for {set i 0} {1} {incr i} {
            set x [on_grid [expr {$middle + ($i % 2 ? 1 : -1) * (($i + 1) / 2) * 0.2}]]
            if {[fits [list [list $net $x $hi $lo]]]} break
            if {$i > 400} { error "no lane for the $role spine of column $column" }
        }
        lappend stubs [list $net $x $hi $lo]
        dict lappend collectors $top_key $x
        dict lappend collectors $bottom_key $x
        dict lappend spines $net $x
        rect m3 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
        via 2 $x $hi
        via 2 $x $lo
        via 3 $x $track_y(ph,$net)
    }
}

dict for {key xs} $collectors {
    set collector_y [lindex $key 0]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$collector_y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$collector_y + 0.15}]
}
foreach pin $mim_pins {
    lassign $pin net px py layer plate cx
    set ty $track_y(t5,[slot_of $net])
    if {$plate eq "top"} {
        rect m4 [expr {$px - 0.4}] [expr {$row_centre(mim) + $my2 - 2.0}] [expr {$px + 0.4}] [expr {$py + 0.2}]
        via 3 $px $py
    }
    rect m3 [expr {$px - 0.15}] $py [expr {$px + 0.15}] $ty
    via 3 $px $ty
    add_track_point t5 $net $px
}

# RISERS
# A global net with tracks in several bands is joined by one m3 riser right of everything.
set right_edge -1e9
dict for {key span} $track_span { set right_edge [expr {max($right_edge, [lindex $span 1])}] }
foreach item $placed {
    lassign $item part cell x
    lassign $bbox_of($cell) x1 y1 x2 y2
    set right_edge [expr {max($right_edge, $x + $x2)}]
}
set right_edge [expr {$right_edge + 2.0}]

set bands_of [dict create]
dict for {key span} $track_span {
    lassign $key band net
    dict lappend bands_of $net $band
}
# A local net of one half-stage is joined within its column instead, on the free lane
# nearest the middle of its tracks.
proc local_riser {net bands} {
    global track_span track_y stubs
    set ys {}
    set xs {}
    foreach band $bands {
        lappend ys $track_y($band,[slot_of $net])
        lappend xs {*}[dict get $track_span [list $band $net]]
    }
    set hi [tcl::mathfunc::max {*}$ys]
    set lo [tcl::mathfunc::min {*}$ys]
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    for {set i 0} {1} {incr i} {
        set x [on_grid [expr {$middle + ($i % 2 ? 1 : -1) * (($i + 1) / 2) * 0.2}]]
        if {[fits [list [list $net $x $hi $lo]]]} break
        if {$i > 400} { error "no lane for the riser of $net" }
    }
    lappend stubs [list $net $x $hi $lo]
    foreach band $bands y $ys {
        add_track_point $band $net $x
        via 3 $x $y
    }
    rect m3 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
}

set riser_x $right_edge
dict for {net bands} $bands_of {
    if {[llength $bands] < 2} continue
    if {[regexp {_ph[0-7]$} $net]} {
        local_riser $net $bands
        continue
    }
    set ys {}
    foreach band $bands {
        set ty $track_y($band,[slot_of $net])
        lappend ys $ty
        add_track_point $band $net $riser_x
        via 3 $riser_x $ty
    }
    rect m3 [expr {$riser_x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$riser_x + 0.15}] [tcl::mathfunc::max {*}$ys]
    set riser_x [expr {$riser_x + 1.2}]
}

# PHASE LINKS
# Each link covers its three spines and is then stretched to the longest, inward where it
# would pass the outer spines, so every phase carries the same length of wire.
set phases {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7}
set all_spines [concat {*}[dict values $spines]]
set outer_lo [tcl::mathfunc::min {*}$all_spines]
set outer_hi [tcl::mathfunc::max {*}$all_spines]
set link_length 0.0
foreach net $phases {
    set xs [dict get $spines $net]
    set link_length [expr {max($link_length, [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs])}]
}
set link_span [dict create]
foreach net $phases {
    set lo [tcl::mathfunc::min {*}[dict get $spines $net]]
    set hi [expr {min($lo + $link_length, $outer_hi)}]
    set lo [expr {$hi - $link_length}]
    dict set link_span $net [list $lo $hi]
    set ty $track_y(ph,$net)
    rect m4 [expr {$lo - 0.2}] [expr {$ty - $phase_width / 2.0}] [expr {$hi + 0.2}] [expr {$ty + $phase_width / 2.0}]
}
puts "dco: phase links [format %.1f $link_length] um"

# TRACKS
# A track with one pin would be a square of its own width, under m4's minimum area, so short
# tracks are stretched about their pins to 0.3 um² before the spacing check.
set slot_users [dict create]
dict for {key span} $track_span {
    lassign $key band net
    lassign $span lo hi
    set width [expr {$band eq "ph" && [is_phase $net] ? $phase_width : $net in {vdd vss} ? $track_width : $signal_width}]
    set short [expr {0.3 / $width - $width - ($hi - $lo)}]
    if {$short > 0} {
        set lo [on_grid [expr {$lo - $short / 2.0 - 0.005}]]
        set hi [on_grid [expr {$hi + $short / 2.0 + 0.005}]]
    }
    set ty $track_y($band,[slot_of $net])
    set slot_key "$band [slot_of $net]"
    if {[dict exists $slot_users $slot_key]} {
        foreach other [dict get $slot_users $slot_key] {
            lassign $other onet olo ohi
            if {$lo < $ohi + 1.0 && $hi > $olo - 1.0} { error "track $net overlaps $onet in $band" }
        }
    }
    dict lappend slot_users $slot_key [list $net $lo $hi]
    rect m4 [expr {$lo - $width / 2.0}] [expr {$ty - $width / 2.0}] [expr {$hi + $width / 2.0}] [expr {$ty + $width / 2.0}]
}

# PORTS
set index 1
foreach port $ports {
    set best {}
    if {[is_phase $port]} {
        set best [list ph [lindex [dict get $link_span $port] 1]]
    }
    dict for {key span} $track_span {
        if {$best eq {} && [lindex $key 1] eq $port} { set best [list [lindex $key 0] [lindex $span 1]] }
    }
    if {$best eq {}} { error "port $port has no track" }
    lassign $best band x
    set ty $track_y($band,[slot_of $port])
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$ty - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$ty + 0.1}]]um
    label $port c m4
    port make $index
    incr index
}

# WRITE
select top cell
cellname delete scratch_bbox
cellname delete (UNNAMED)
writeall force
gds write dco.gds
puts "dco: [llength $placed] devices"
quit -noprompt
