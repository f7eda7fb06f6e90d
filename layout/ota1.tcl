# ---------------------------------------------------------------------------
# ota1.tcl   Layout of ota1 with its switched-capacitor CMFB
# ---------------------------------------------------------------------------

units microns
drc off
snap internal

set out  build/layout
file mkdir $out
cd $out

# Stale subcells on disk would be loaded and drawn over, so start empty.
foreach old [glob -nocomplain *.mag ota1.gds] {file delete $old}

set trunk_x      {}
set track_pitch  0.6
set track_width  0.3
set stub_width   0.24

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procs read the box in internal units and refuse it in
# microns, so they run under internal units.
proc via {kind x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    units internal
    sg13g2::${kind}_draw
    units microns
}

# device subcell, placed with its diffusion bottom at base
set device_count 0
proc device {kind x base w l nf} {
    global device_count
    incr device_count
    set name ota1_[string range $kind 5 end]_$device_count
    set params [dict merge [sg13g2::${kind}_defaults] [dict create \
        w $w l $l nf $nf guard 0 topc 1 botc 0 gate_ring 0 conn_gates 1 \
        viagate 0 viasrc +60 viadrn +60 doports 0]]
    load $name -silent
    sg13g2::${kind}_draw $params
    save $name
    load ota1
    box values 0 0 0 0
    getcell $name child 0 0 parent $x [expr {$base + $w / 2.0 + 0.095}]
}

# channel: bottom track y and its nets, bottom to top
proc channel {name y nets} {
    global channels track_pitch
    set i 0
    foreach net $nets {
        dict lappend channels $name [list $net [expr {$y + $i * $track_pitch}]]
        incr i
    }
}

# track of net in a channel, searched from below or from above
proc track_y {name net from} {
    global channels
    set tracks [dict get $channels $name]
    if {$from eq "above"} {set tracks [lreverse $tracks]}
    foreach t $tracks {
        if {[lindex $t 0] eq $net} {return [lindex $t 1]}
    }
    error "no track $net in channel $name"
}

# Metal2 (or Metal4 from the capacitors) from y to the net's track
proc stub {x y name net {layer m2}} {
    global stub_width reach
    set from [expr {$y > [lindex [dict get $::channels $name] 0 1] ? "above" : "below"}]
    set ty [track_y $name $net $from]
    set h [expr {$stub_width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y, $ty)}] [expr {$x + $h}] [expr {max($y, $ty)}]
    if {$layer eq "m2"} {via via2 $x $ty} else {via via3 $x $ty}
    dict lappend reach "$name $net $ty" $x
}

# gate via 0.2 um above the poly contact bar, stub up
# The lift keeps its Metal2 0.21 um from the drain and source vias of the
# 0.13 um switches.
proc gate {x ycontact name net} {
    set y [expr {$ycontact + 0.2}]
    rect m1 [expr {$x - 0.15}] $ycontact [expr {$x + 0.15}] $y
    via via1 $x $y
    stub $x $y $name $net
}

# transistor: diffusion contacts to the channel below, gate to the one above
proc fet {kind x base w l nf gnet nets below above} {
    device $kind $x $base $w $l $nf
    set pitch [expr {$l + 0.38}]
    set j 0
    foreach net $nets {
        set cx [expr {$x + ($j - $nf / 2.0) * $pitch}]
        stub $cx [expr {$base + $w / 2.0}] $below $net
        incr j
    }
    gate [expr {$x + (0.5 - $nf / 2.0) * $pitch}] [expr {$base + $w + 0.22}] $above $gnet
}

# substrate or well tap, 1 um wide (NBL.a), with a strip under the row
# A strip below every row keeps each diffusion within 20 um of a tie (LU.a,
# LU.b).
proc tap {type x base below net {right {}}} {
    if {$type eq "n"} {set contact nsc; set diff nsd} {set contact psc; set diff psd}
    if {$right eq ""} {set right [expr {$x + 0.5}]}
    set sy [expr {$base - 1.3}]
    rect $diff [expr {$x - 0.5}] $sy [expr {$x + 0.5}] [expr {$base + 2.0}]
    rect $diff [expr {$x - 0.5}] $sy $right [expr {$sy + 0.5}]
    rect m1 [expr {$x - 0.43}] [expr {$sy + 0.02}] [expr {$x + 0.43}] [expr {$base + 1.98}]
    rect m1 [expr {$x - 0.43}] [expr {$sy + 0.02}] [expr {$right - 0.02}] [expr {$sy + 0.48}]
    rect $contact [expr {$x - 0.43}] [expr {$sy + 0.07}] [expr {$x + 0.43}] [expr {$base + 1.93}]
    rect $contact [expr {$x - 0.43}] [expr {$sy + 0.07}] [expr {$right - 0.07}] [expr {$sy + 0.43}]
    via via1 $x [expr {$base + 1.0}]
    stub $x [expr {$base + 1.0}] $below $net
}

# MIM capacitor, both plates down to the channel below
proc mim {x base top bottom below} {
    global device_count
    incr device_count
    set name ota1_cmim_$device_count
    load $name -silent
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 7.3 l 7.3 doports 0}]
    save $name
    load ota1
    box values 0 0 0 0
    set cy [expr {$base + 2.5 + 4.25}]
    getcell $name child 0 0 parent $x $cy

    via via4 [expr {$x - 2.0}] [expr {$cy - 3.8}]
    stub [expr {$x - 2.0}] [expr {$cy - 3.8}] $below $bottom m4

    # top plate tab on TopMetal1, out past the bottom plate to TopVia1
    set tx [expr {$x + 2.0}]
    rect m6 [expr {$tx - 0.82}] $base [expr {$tx + 0.82}] [expr {$cy - 2.0}]
    rect m5 [expr {$tx - 0.7}] [expr {$base + 0.1}] [expr {$tx + 0.7}] [expr {$base + 1.5}]
    rect via5 [expr {$tx - 0.45}] [expr {$base + 0.35}] [expr {$tx + 0.45}] [expr {$base + 1.25}]
    via via4 $tx [expr {$base + 0.8}]
    stub $tx [expr {$base + 0.8}] $below $top m4
}

# one half of the CMFB's transmission gates, refresh phase then sense phase
proc switches {kind x base refresh sense below above} {
    foreach {gnet a b} [list $refresh CSP VCM $refresh CSN VCM $refresh CSB VREF \
                             $sense CSP OUTP $sense CSN OUTN $sense CSB CMC] {
        fet $kind $x $base 0.5 0.13 1 $gnet [list $a $b] $below $above
        set x [expr {$x + 2.0}]
    }
}

# ---------------------------------------------------------------------------
# Floorplan, bottom to top
# ---------------------------------------------------------------------------
# Every source, drain and tap drops a Metal2 stub to a Metal3 track in the
# channel below its row and every gate rises to the channel above. In each
# channel the gate tracks lie under the others, so stubs from above and
# below never meet. Metal4 trunks at the left join the tracks of one net.
load ota1
set channels [dict create]
set reach [dict create]

set y 0.0
channel c0 [expr {$y + 1.0}] {VSS FP FN VREF GP GN}
set n1 [expr {$y + 1.0 + 5 * $track_pitch + 1.2}]
set y [expr {$n1 + 6.37}]
channel c1 [expr {$y + 1.0}] {CMC VREF FP FN  FP FN OUTP OUTN VSS CSP CSN CSB VCM VREF CMC}
set n2 [expr {$y + 1.0 + 14 * $track_pitch + 1.2}]
set y [expr {$n2 + 6.37}]
channel c2 [expr {$y + 1.0}] {GP GN P1 P2  VDD SP SN TAIL}
set p1 [expr {$y + 1.0 + 7 * $track_pitch + 1.6}]
set y [expr {$p1 + 10.77}]
channel c3 [expr {$y + 1.0}] {IBIAS  VDD RA VREF GP GN CSP CSN CSB VCM OUTP OUTN CMC}
set p2 [expr {$y + 1.0 + 12 * $track_pitch + 1.6}]
set y [expr {$p2 + 5.17}]
channel c4 [expr {$y + 1.0}] {IBIAS P1N P2N  TAIL FN FP VDD RA IBIAS SP SN OUTP OUTN}
set p3 [expr {$y + 1.0 + 12 * $track_pitch + 1.6}]
set y [expr {$p3 + 15.37}]
channel c5 [expr {$y + 1.0}] {INP INN IBIAS VDD  CMC CSB OUTP OUTN CSP CSN}
set cap [expr {$y + 1.0 + 9 * $track_pitch + 1.0}]

# ---------------------------------------------------------------------------
# Sinks, replica diode and boosters (substrate)
# ---------------------------------------------------------------------------
# XMSP and XMSN share one row of fingers, drains FP FN FN FP
tap p 0.5 $n1 c0 VSS 74.0
fet sg13_lv_nmos 27.2 $n1 6 6 8 CMC {VSS FP VSS FN VSS FN VSS FP VSS} c0 c1
fet sg13_lv_nmos 57.7 $n1 3.7 6 1 VREF {VREF VSS} c0 c1
fet sg13_lv_nmos 64.9 $n1 1 4 1 FP {GP VSS} c0 c1
fet sg13_lv_nmos 71.1 $n1 1 4 1 FN {GN VSS} c0 c1

# ---------------------------------------------------------------------------
# NMOS cascodes and CMFB switches
# ---------------------------------------------------------------------------
# cascodes interleaved XMCNP XMCNN XMCNN XMCNP
tap p 0.5 $n2 c1 VSS 24.0
fet sg13_lv_nmos 2.5  $n2 6 0.5 2 GP {FP OUTP FP} c1 c2
fet sg13_lv_nmos 5.1  $n2 6 0.5 2 GN {FN OUTN FN} c1 c2
fet sg13_lv_nmos 7.7  $n2 6 0.5 2 GN {FN OUTN FN} c1 c2
fet sg13_lv_nmos 10.3 $n2 6 0.5 2 GP {FP OUTP FP} c1 c2

switches sg13_lv_nmos 13.0 $n2 P1 P2 c1 c2

# ---------------------------------------------------------------------------
# PMOS sources and tail (VDD well)
# ---------------------------------------------------------------------------
# XMPP and XMPN share one row of fingers, drains SP SN SN SP
rect nwell -1.0 [expr {$p1 - 1.8}] 74.5 [expr {$p1 + 11.5}]
tap n 0.5 $p1 c2 VDD 74.0
fet sg13_lv_pmos 19.17 $p1 7.6 4 8 IBIAS {VDD SP VDD SN VDD SN VDD SP VDD} c2 c3
fet sg13_lv_pmos 56.01 $p1 10.4 4 8 IBIAS {VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD} c2 c3

# ---------------------------------------------------------------------------
# Bias diode, replica, booster loads and CMFB switches (VDD well)
# ---------------------------------------------------------------------------
rect nwell -1.0 [expr {$p2 - 1.8}] 54.5 [expr {$p2 + 5.9}]
tap n 0.5 $p2 c3 VDD 54.0
fet sg13_lv_pmos 10.41 $p2 4 4 4 IBIAS {VDD RA VDD RA VDD} c3 c4
fet sg13_lv_pmos 25.35 $p2 4.8 4 2 IBIAS {VDD VREF VDD} c3 c4
fet sg13_lv_pmos 33.72 $p2 3.2 4 1 IBIAS {VDD GP} c3 c4
fet sg13_lv_pmos 39.9  $p2 3.2 4 1 IBIAS {VDD GN} c3 c4

switches sg13_lv_pmos 43.0 $p2 P1N P2N c3 c4

# ---------------------------------------------------------------------------
# Input pair, common centroid, and the PMOS with their own wells
# ---------------------------------------------------------------------------
# XM1 (A) and XM2 (B) as ABBA ABBA ABBA between two dummies
rect nwell -1.0 [expr {$p3 - 1.8}] 38.4 [expr {$p3 + 16.0}]
tap n 0.5 $p3 c4 VDD 37.8
set order {D A B B A A B B A A B B A D}
for {set i 0} {$i < 14} {incr i} {
    set x [expr {2.5 + 2.6 * $i}]
    switch [lindex $order $i] {
        A {fet sg13_lv_pmos $x $p3 15 0.5 2 INP {TAIL FN TAIL} c4 c5}
        B {fet sg13_lv_pmos $x $p3 15 0.5 2 INN {TAIL FP TAIL} c4 c5}
        D {fet sg13_lv_pmos $x $p3 15 0.5 2 VDD {VDD VDD VDD} c4 c5}
    }
}

# XMRB in a well at RA, the cascodes in wells at SP and SN
rect nwell 40.4 [expr {$p3 - 1.8}] 47.3 [expr {$p3 + 9.4}]
fet sg13_lv_pmos 43.04 $p3 8 0.4 4 IBIAS {RA IBIAS RA IBIAS RA} c4 c5
tap n 46.25 $p3 c4 RA

rect nwell 49.3 [expr {$p3 - 1.8}] 59.3 [expr {$p3 + 8.9}]
fet sg13_lv_pmos 53.52 $p3 7.5 0.4 8 IBIAS {SP OUTP SP OUTP SP OUTP SP OUTP SP} c4 c5
tap n 58.29 $p3 c4 SP

rect nwell 61.3 [expr {$p3 - 1.8}] 71.3 [expr {$p3 + 8.9}]
fet sg13_lv_pmos 65.56 $p3 7.5 0.4 8 IBIAS {SN OUTN SN OUTN SN OUTN SN OUTN SN} c4 c5
tap n 70.33 $p3 c4 SN

# ---------------------------------------------------------------------------
# CMFB capacitors, side by side
# ---------------------------------------------------------------------------
mim 6.0  $cap CSP CSB c5
mim 18.0 $cap OUTP CMC c5
mim 30.0 $cap OUTN CMC c5
mim 42.0 $cap CSN CSB c5

# ---------------------------------------------------------------------------
# Trunks and tracks
# ---------------------------------------------------------------------------
set nets {}
dict for {key xs} $reach {lappend nets [lindex $key 1]}
set nets [lsort -unique $nets]

set half [expr {$track_width / 2.0}]
set tx -1.5
foreach net $nets {
    set ys {}
    dict for {key xs} $reach {
        if {[lindex $key 1] eq $net} {lappend ys [lindex $key 2]}
    }
    set ys [lsort -real -unique $ys]
    if {[llength $ys] > 1} {
        dict set trunk_x $net $tx
        rect m4 [expr {$tx - $half}] [expr {[lindex $ys 0] - $half}] [expr {$tx + $half}] [expr {[lindex $ys end] + $half}]
        foreach ty $ys {via via3 $tx $ty}
        set tx [expr {$tx - 0.8}]
    }
}

dict for {key xs} $reach {
    lassign $key name net ty
    if {[dict exists $trunk_x $net]} {lappend xs [dict get $trunk_x $net]}
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - $half}] [expr {$ty - $half}] [expr {[lindex $xs end] + $half}] [expr {$ty + $half}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
# on the trunk where a net has one, else on its only track
foreach port {INP INN OUTP OUTN VCM IBIAS P1 P1N P2 P2N VDD VSS} {
    if {[dict exists $trunk_x $port]} {
        set x [dict get $trunk_x $port]
        dict for {key xs} $reach {
            if {[lindex $key 1] eq $port} {set ty [lindex $key 2]; break}
        }
        box values [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        label $port c m4
    } else {
        dict for {key xs} $reach {
            if {[lindex $key 1] eq $port} {
                set x [lindex $xs 0]
                set ty [lindex $key 2]
                break
            }
        }
        box values [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        label $port c m3
    }
}

select top cell
puts "ota1 bounding box [box values]"
save ota1
gds write ota1.gds
quit -noprompt
