# ==============================================================================
# log_integrator.tcl    layout of the log-domain integrator cell
# ==============================================================================

# ------------------------------------------------------------------------------
# Variant
# ------------------------------------------------------------------------------

# The unit counts come from the schematic's variant file. INTEGRATOR_VARIANT
# names a ladder variant, and without it the biquad's cell is drawn.
source xschem/log_integrator_variants.tcl
if {[info exists env(INTEGRATOR_VARIANT)]} {
    integrator_variant $env(INTEGRATOR_VARIANT)
} else {
    integrator_variant log_integrator
}
set cell_name $integrator_name

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# E- mirror sizes, read by its units, cascodes and dummies
set mirror_sizes {
    mirror_w   2
    mirror_l   4
    cascode_w  4
    cascode_l  1
}

# name     model           W          L          drain   gate        source  body
set devices {
    Minp   nfet_01v8       16         4          rail    lip         xp      xp
    Mfbp   nfet_01v8       16         4          rail    lfp         xp      xp
    Mfb2p  nfet_01v8       16         4          rail    lf2p        xp      xp
    Mfb3p  nfet_01v8       16         4          rail    lf3p        xp      xp
    Minjp  nfet_01v8       16         4          rail    inject      xp      xp
    Minj2p nfet_01v8       16         4          rail    inject      xp      xp
    Mxp    nfet_01v8       16         4          exp     lxn         xp      xp
    Mselfp nfet_01v8       16         4          exp     lxp         xp      xp
    Mlp    nfet_01v8       16         4          lxp     lxp         xp      xp
    Ml2p   nfet_01v8       16         4          lxp     lxp         xp      xp
    Ml3p   nfet_01v8       16         4          lxp     lxp         xp      xp
    Ml4p   nfet_01v8       16         4          lxp     lxp         xp      xp
    Dxp1   nfet_01v8       16         4          xp      xp          xp      xp
    Dxp2   nfet_01v8       16         4          xp      xp          xp      xp
    Mxcp   nfet_01v8       16         4          dxp     casc        exp     exp
    Mdep   nfet_01v8       4          1          xp      damp        txp     txp
    Minn   nfet_01v8       16         4          rail    lin         xn      xn
    Mfbn   nfet_01v8       16         4          rail    lfn         xn      xn
    Mfb2n  nfet_01v8       16         4          rail    lf2n        xn      xn
    Mfb3n  nfet_01v8       16         4          rail    lf3n        xn      xn
    Minjn  nfet_01v8       16         4          rail    inject      xn      xn
    Minj2n nfet_01v8       16         4          rail    inject      xn      xn
    Mxn    nfet_01v8       16         4          exn     lxp         xn      xn
    Mselfn nfet_01v8       16         4          exn     lxn         xn      xn
    Mln    nfet_01v8       16         4          lxn     lxn         xn      xn
    Ml2n   nfet_01v8       16         4          lxn     lxn         xn      xn
    Ml3n   nfet_01v8       16         4          lxn     lxn         xn      xn
    Ml4n   nfet_01v8       16         4          lxn     lxn         xn      xn
    Dxn1   nfet_01v8       16         4          xn      xn          xn      xn
    Dxn2   nfet_01v8       16         4          xn      xn          xn      xn
    Mxcn   nfet_01v8       16         4          dxn     casc        exn     exn
    Mden   nfet_01v8       4          1          xn      damp        txn     txn

    Mpd1p  pfet_01v8_lvt   2          20         pdxp    dxp         vdda    vdda
    Mpd2p  pfet_01v8_lvt   2          20         pdxp    dxp         vdda    vdda
    Mpm1p  pfet_01v8_lvt   2          20         qxp     dxp         vdda    vdda
    Mpm2p  pfet_01v8_lvt   2          20         qxp     dxp         vdda    vdda
    Mpdc1p pfet_01v8_lvt   2          20         dxp     pcas        pdxp    vdda
    Mpdc2p pfet_01v8_lvt   2          20         dxp     pcas        pdxp    vdda
    Mpc1p  pfet_01v8_lvt   2          20         nxp     pcas        qxp     vdda
    Mpc2p  pfet_01v8_lvt   2          20         nxp     pcas        qxp     vdda
    Mpd1n  pfet_01v8_lvt   2          20         pdxn    dxn         vdda    vdda
    Mpd2n  pfet_01v8_lvt   2          20         pdxn    dxn         vdda    vdda
    Mpm1n  pfet_01v8_lvt   2          20         qxn     dxn         vdda    vdda
    Mpm2n  pfet_01v8_lvt   2          20         qxn     dxn         vdda    vdda
    Mpdc1n pfet_01v8_lvt   2          20         dxn     pcas        pdxn    vdda
    Mpdc2n pfet_01v8_lvt   2          20         dxn     pcas        pdxn    vdda
    Mpc1n  pfet_01v8_lvt   2          20         nxn     pcas        qxn     vdda
    Mpc2n  pfet_01v8_lvt   2          20         nxn     pcas        qxn     vdda
    Dpl1   pfet_01v8_lvt   2          20         vdda    vdda        vdda    vdda
    Dpl2   pfet_01v8_lvt   2          20         vdda    vdda        vdda    vdda
    Mb1a   pfet_01v8_lvt   2          4          pmid    pmid        vdda    vdda
    Mb2a   pfet_01v8_lvt   2          4          pmid    pmid        vdda    vdda
    Dpb1   pfet_01v8_lvt   2          4          vdda    vdda        vdda    vdda
    Dpb2   pfet_01v8_lvt   2          4          vdda    vdda        vdda    vdda
    Mb1b   pfet_01v8_lvt   2          20         pcas    pcas        pmid    vdda
    Mb2b   pfet_01v8_lvt   2          20         pcas    pcas        pmid    vdda
    Dpc1   pfet_01v8_lvt   2          20         vdda    vdda        vdda    vdda
    Dpc2   pfet_01v8_lvt   2          20         vdda    vdda        vdda    vdda
    Mlsp   pfet_01v8       1          20         lxp     pbias_trim  vdda    vdda
    Mls2p  pfet_01v8       1          20         lxp     pbias_trim  vdda    vdda
    Mlsn   pfet_01v8       1          20         lxn     pbias_trim  vdda    vdda
    Mls2n  pfet_01v8       1          20         lxn     pbias_trim  vdda    vdda
    Mhs    pfet_01v8       1          20         half    pbias_half  vdda    vdda
    Dps1   pfet_01v8       1          20         vdda    vdda        vdda    vdda
    Dps2   pfet_01v8       1          20         vdda    vdda        vdda    vdda

    Mnd1p  nfet_01v8       mirror_w   mirror_l   ndxp    nxp         vss     vss
    Mnd2p  nfet_01v8       mirror_w   mirror_l   ndxp    nxp         vss     vss
    Mnm1p  nfet_01v8       mirror_w   mirror_l   no1xp   nxp         vss     vss
    Mnm2p  nfet_01v8       mirror_w   mirror_l   no2xp   nxp         vss     vss
    Mnm3p  nfet_01v8       mirror_w   mirror_l   no3xp   nxp         vss     vss
    Mnm4p  nfet_01v8       mirror_w   mirror_l   no4xp   nxp         vss     vss
    Mnm5p  nfet_01v8       mirror_w   mirror_l   no5xp   nxp         vss     vss
    Mnm6p  nfet_01v8       mirror_w   mirror_l   no6xp   nxp         vss     vss
    Mnm7p  nfet_01v8       mirror_w   mirror_l   no7xp   nxp         vss     vss
    Mnm8p  nfet_01v8       mirror_w   mirror_l   no8xp   nxp         vss     vss
    Mnd1n  nfet_01v8       mirror_w   mirror_l   ndxn    nxn         vss     vss
    Mnd2n  nfet_01v8       mirror_w   mirror_l   ndxn    nxn         vss     vss
    Mnm1n  nfet_01v8       mirror_w   mirror_l   no1xn   nxn         vss     vss
    Mnm2n  nfet_01v8       mirror_w   mirror_l   no2xn   nxn         vss     vss
    Mnm3n  nfet_01v8       mirror_w   mirror_l   no3xn   nxn         vss     vss
    Mnm4n  nfet_01v8       mirror_w   mirror_l   no4xn   nxn         vss     vss
    Mnm5n  nfet_01v8       mirror_w   mirror_l   no5xn   nxn         vss     vss
    Mnm6n  nfet_01v8       mirror_w   mirror_l   no6xn   nxn         vss     vss
    Mnm7n  nfet_01v8       mirror_w   mirror_l   no7xn   nxn         vss     vss
    Mnm8n  nfet_01v8       mirror_w   mirror_l   no8xn   nxn         vss     vss
    Dnm1   nfet_01v8       mirror_w   mirror_l   vss     vss         vss     vss
    Dnm2   nfet_01v8       mirror_w   mirror_l   vss     vss         vss     vss
    Mndc1p nfet_01v8       cascode_w  cascode_l  nxp     nbias_trim  ndxp    vss
    Mndc2p nfet_01v8       cascode_w  cascode_l  nxp     nbias_trim  ndxp    vss
    Mnc1p  nfet_01v8       cascode_w  cascode_l  xp      nbias_trim  no1xp   vss
    Mnc2p  nfet_01v8       cascode_w  cascode_l  xp      nbias_trim  no2xp   vss
    Mnc3p  nfet_01v8       cascode_w  cascode_l  xp      nbias_trim  no3xp   vss
    Mnc4p  nfet_01v8       cascode_w  cascode_l  xp      nbias_trim  no4xp   vss
    Mnc5p  nfet_01v8       cascode_w  cascode_l  xp      nbias_trim  no5xp   vss
    Mnc6p  nfet_01v8       cascode_w  cascode_l  xp      nbias_trim  no6xp   vss
    Mnc7p  nfet_01v8       cascode_w  cascode_l  xp      nbias_trim  no7xp   vss
    Mnc8p  nfet_01v8       cascode_w  cascode_l  xp      nbias_trim  no8xp   vss
    Mndc1n nfet_01v8       cascode_w  cascode_l  nxn     nbias_trim  ndxn    vss
    Mndc2n nfet_01v8       cascode_w  cascode_l  nxn     nbias_trim  ndxn    vss
    Mnc1n  nfet_01v8       cascode_w  cascode_l  xn      nbias_trim  no1xn   vss
    Mnc2n  nfet_01v8       cascode_w  cascode_l  xn      nbias_trim  no2xn   vss
    Mnc3n  nfet_01v8       cascode_w  cascode_l  xn      nbias_trim  no3xn   vss
    Mnc4n  nfet_01v8       cascode_w  cascode_l  xn      nbias_trim  no4xn   vss
    Mnc5n  nfet_01v8       cascode_w  cascode_l  xn      nbias_trim  no5xn   vss
    Mnc6n  nfet_01v8       cascode_w  cascode_l  xn      nbias_trim  no6xn   vss
    Mnc7n  nfet_01v8       cascode_w  cascode_l  xn      nbias_trim  no7xn   vss
    Mnc8n  nfet_01v8       cascode_w  cascode_l  xn      nbias_trim  no8xn   vss
    Dnc1   nfet_01v8       cascode_w  cascode_l  vss     vss         vss     vss
    Dnc2   nfet_01v8       cascode_w  cascode_l  vss     vss         vss     vss
    Mh1    nfet_01v8       1          20         half    half        vss     vss
    Mh2    nfet_01v8       1          20         half    half        vss     vss
    Mdhp   nfet_01v8       0.8        20         txp     half        vss     vss
    Mdhn   nfet_01v8       0.8        20         txn     half        vss     vss
    Dnh1   nfet_01v8       1          20         vss     vss         vss     vss
    Dnh2   nfet_01v8       1          20         vss     vss         vss     vss
    Mdp    nfet_01v8       1          20         xp      damp        vss     vss
    Mdn    nfet_01v8       1          20         xn      damp        vss     vss
    Mlkp   nfet_01v8       1          20         xp      nbias_trim  vss     vss
    Mlk2p  nfet_01v8       1          20         xp      nbias_trim  vss     vss
    Mlkn   nfet_01v8       1          20         xn      nbias_trim  vss     vss
    Mlk2n  nfet_01v8       1          20         xn      nbias_trim  vss     vss
    Mbk    nfet_01v8       1          20         pcas    nbias_trim  vss     vss
    Dnd1   nfet_01v8       1          20         vss     vss         vss     vss
    Mprep  nfet_01v8       0.5        4          xp      pre         vpre    vss
    Mpren  nfet_01v8       0.5        4          xn      pre         vpre    vss
}

# Units of some variants only, with the count each needs and its least value
set optional {}
foreach side {p n} {
    dict set optional Minj$side  {inject_units 1}
    dict set optional Minj2$side {inject_units 2}
    dict set optional Mfb3$side  {eplus_units 4}
    foreach name {Ml3 Ml4 Mls2 Mlk2} {
        dict set optional $name$side {lift_units 4}
    }
    for {set k 4} {$k <= 8} {incr k} {
        dict set optional Mnm$k$side [list mirror_outputs $k]
        dict set optional Mnc$k$side [list mirror_outputs $k]
    }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The listed devices that the variant has
proc present {names} {
    global optional
    set kept {}
    foreach name $names {
        if {[dict exists $optional $name]} {
            lassign [dict get $optional $name] count least
            if {[set ::$count] < $least} { continue }
        }
        lappend kept $name
    }
    return $kept
}

# The xn names of an xp list, in mirror order
proc other_side {names} {
    lmap name [lreverse $names] { regsub {p([0-9]*)$} $name {n\1} }
}

# The cross unit takes the place that mirrors its self unit, so that it
# lands over the other side's self unit and lift diodes
proc state_well {} {
    global lift_units
    set lifts [expr {$lift_units == 4 ? {Ml3p Mlp Mselfp Ml2p Ml4p} : {Mlp Mselfp Ml2p}}]
    set others [present {Minp Mfbp Mfb2p Mfb3p Minjp Minj2p}]
    set length [expr {[llength $lifts] + [llength $others] + 3}]
    set cross [expr {$length - 2 - [lsearch $lifts Mselfp]}]
    set well [list Dxp1 {*}$lifts]
    foreach name [concat $others Dxp2] {
        if {[llength $well] == $cross} { lappend well Mxp }
        lappend well $name
    }
    return $well
}

# Inputs at a quarter from each end of a side, outputs around them
proc mirror_units {output input first last} {
    global mirror_outputs
    set slots [expr {$mirror_outputs + 2}]
    set at [expr {$slots / 4}]
    set side {}
    set k 0
    set j 0
    for {set i 0} {$i < $slots} {incr i} {
        if {$i == $at || $i == $slots - 1 - $at} {
            lappend side $input[incr j]p
        } else {
            lappend side $output[incr k]p
        }
    }
    return [list $first {*}$side {*}[other_side $side] $last]
}

set well_p [state_well]
set well_n [other_side $well_p]
set mirror [mirror_units Mnm Mnd Dnm1 Dnm2]
set mirror_cascodes [mirror_units Mnc Mndc Dnc1 Dnc2]
set sources [present {Dps1 Mls2p Mlsp Mhs Mlsn Mls2n Dps2}]
set sinks [present {Dnh1 Mdhp Mh1 Mh2 Mdhn Dnh2 Mdp Mlk2p Mlkp Mbk Mlkn Mlk2n Mdn Dnd1}]

# Rows run from the capacitor array downwards. A segment is a body net and
# its devices from left to right. A body net other than vss or vdda gets its
# own isolated p-well in deep n-well.
#
# The xp and xn wells lie one above the other, the second row the mirror
# image of the first. Each cross unit sits over the middle of the lift
# diodes of the other side that drive it (Mxp over Mselfn, between Ml2n and
# Mln), and each self unit in the middle of its own lift diodes. The first
# row is wired upwards and the second downwards, so the two wells face each
# other across the well spacing alone. In the mirrors each side's outputs
# share the centroid of its inputs. Every matched group ends in dummies, and
# the half line and the damping sinks share the dummy between them.
set rows [list \
    [list [list xp $well_p] {exp {Mxcp}} {txp {Mdep}} [list vss $mirror] [list vss $mirror_cascodes]] \
    [list [list xn $well_n] {exn {Mxcn}} {txn {Mden}} {vss {Mprep Mpren}} [list vdda $sources]] \
    { {vdda {Dpl1 Mpd1p Mpm1p Mpm2p Mpd2p Mpd2n Mpm2n Mpm1n Mpd1n Dpl2}} {vdda {Dpb1 Mb1a Mb2a Dpb2}} } \
    { {vdda {Dpc1 Mpdc1p Mpc1p Mpc2p Mpdc2p Mb1b Mb2b Mpdc2n Mpc2n Mpc1n Mpdc1n Dpc2}} } \
    [list [list vss $sinks]]]
set row_kinds {up down split split split}

# Ports, in the order of the schematic. A ladder variant without injection
# keeps its inject pin, which then reaches no device.
set ports {vdda vss lip lin lfp lfn xp xn lxp lxn damp inject pre vpre rail casc
           pbias_trim nbias_trim lf2p lf2n pbias_half}
if {$eplus_units == 4} { lappend ports lf3p lf3n }

# Capacitor array: a core of xp (A) and xn (B) units in a ring of dummy
# units. Each core gives both arrays one centroid, which the script checks.
# With 23 units a side no pattern can map onto itself under a half turn, so
# the 7 x 7 checkerboard gives up its centre and two corners to dummies (D)
# and trades three cells to balance the centroids. The ladder's cores pair
# rows of ABBA groups, whose centroids meet without dummies.
set cap_w       30
set cap_l       29.2
set cap_cores {
    23 {
        DBABABA
        BABABAB
        ABAAABA
        BABDBBB
        ABABAAA
        BABABAB
        ABABABD
    }
    12 {
        ABBAABBA
        BAABBAAB
        ABBAABBA
    }
    28 {
        ABBAABBA
        BAABBAAB
        ABBAABBA
        BAABBAAB
        ABBAABBA
        BAABBAAB
        ABBAABBA
    }
}
if {![dict exists $cap_cores $cap_units]} { error "no capacitor core for $cap_units units" }
set cap_core  [dict get $cap_cores $cap_units]
set cap_rows  [llength $cap_core]
set cap_cols  [string length [lindex $cap_core 0]]

# ------------------------------------------------------------------------------
# Rules and pitches (um)
# ------------------------------------------------------------------------------

set device_gap  1.0
set pocket_gap  7.0
set track_pitch 1.0
set track_width 0.5
set stub_width  0.3
set pad         0.5
set row_gap     7.0
set trunk_pitch 1.2

# Generator geometry of a one-finger MOS with its gate contact at the bottom
# (mirrored for one at the top), from the abutment box: top of the diffusion,
# gate via, drain and source strips beside the gate. The gate via sits 0.15 um
# outside the centre of the contact, so that its pad clears the drain and
# source strips of a short gate.
set diff_below_top  0.475
set gate_above_bot  0.36
set strip_beyond_l  0.145

# Deep n-well pocket: n-well ring over the edge, n-tap ring inside it
set nwell_out   0.5
set nwell_in    1.6
set ntap_at     0.55
set pocket_edge 2.4

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc u {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
        [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Cuts are painted last, so that no later metal covers them
set cuts {}
set metal_of {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4}
set cut_of   {li {viali 0.17} m1 {via1 0.26} m2 {via2 0.30} m3 {via3 0.32}}
set level    {li 0 m1 1 m2 2 m3 3 m4 4}

proc stack {x y from to} {
    global cuts metal_of cut_of level pad
    set names {li m1 m2 m3 m4}
    for {set i [dict get $level $from]} {$i <= [dict get $level $to]} {incr i} {
        set name [lindex $names $i]
        square [dict get $metal_of $name] $x $y $pad
        if {$i < [dict get $level $to]} {
            lappend cuts [list {*}[dict get $cut_of $name] $x $y]
        }
    }
}

proc paint_cuts {} {
    global cuts
    foreach cut $cuts {
        lassign $cut layer size x y
        square $layer $x $y $size
    }
    set cuts {}
}

proc wire {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    }
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

drc off
snap internal
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) $cell_name
load $cell_name

foreach {name model w l drain gate source body} $devices {
    if {$name ni [present $name]} { continue }
    if {[dict exists $mirror_sizes $w]} { set w [dict get $mirror_sizes $w] }
    if {[dict exists $mirror_sizes $l]} { set l [dict get $mirror_sizes $l] }
    dict set device $name [dict create model $model w $w l $l \
        drain $drain gate $gate source $source body $body]
}

# every device placed exactly once
set placed_names {}
foreach row $rows {
    foreach segment $row { lappend placed_names {*}[lindex $segment 1] }
}
foreach name [dict keys $device] {
    if {[llength [lsearch -all -exact $placed_names $name]] != 1} {
        error "$name is placed [llength [lsearch -all -exact $placed_names $name]] times"
    }
}
foreach name $placed_names {
    if {![dict exists $device $name]} { error "$name is placed but not listed" }
}

# ------------------------------------------------------------------------------
# Generated cells
# ------------------------------------------------------------------------------

# Each size is generated once, far off, measured, and copied into place later
set generated {}
proc generate {kind params} {
    global generated
    set key [list $kind {*}$params]
    if {![dict exists $generated $key]} {
        set name "probe[dict size $generated]"
        box [u -5000] [u -5000] [u -5000] [u -5000]
        magic::gencell sky130::$kind $name {*}$params
        lassign [instance list abutment $name] x1 y1 x2 y2
        dict set generated $key [list [instance list celldef $name] \
            [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
        select cell $name
        delete
    }
    return [dict get $generated $key]
}

proc place {kind params x y} {
    set cell [lindex [generate $kind $params] 0]
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell
}

# Gate contact at the top for rows wired upwards, else at the bottom
proc mos_params {d kind} {
    set top [expr {$kind eq "up"}]
    return [list w [dict get $d w] l [dict get $d l] nf 1 m 1 guard 1 \
        topc $top botc [expr {!$top}]]
}

# ------------------------------------------------------------------------------
# Device rows, horizontal placement
# ------------------------------------------------------------------------------

# Each row keeps its devices (name, left edge), its wells, its terminals
# (net, x, height above the row's centre line) and its half heights.
# A split row sends drains, sources and bodies up and gates down; an up or
# down row sends every terminal one way, with the body tapped at a corner of
# the guard ring, clear of the gate's stub and 0.2 um out, so that its via
# clears a source via on the same track.
set row_data {}
foreach row $rows kind $row_kinds {
    set height 0
    set has_pocket 0
    foreach segment $row {
        lassign $segment body names
        if {$body ni {vss vdda}} { set has_pocket 1 }
        foreach name $names {
            set d [dict get $device $name]
            lassign [generate sky130_fd_pr__[dict get $d model] [mos_params $d $kind]] cell dw dh
            set height [expr {max($height, $dh)}]
        }
    }
    set half [expr {$height / 2.0}]
    set margin [expr {$has_pocket ? $pocket_edge + $nwell_out : 0.3}]

    set x 0.0
    set placed {}
    set ups {}
    set downs {}
    set pockets {}
    set nwells {}
    foreach segment $row {
        lassign $segment body names
        set isolated [expr {$body ni {vss vdda}}]
        if {$isolated} { set x [expr {$x + $pocket_edge}] }
        set x_first $x
        foreach name $names {
            set d [dict get $device $name]
            if {[dict get $d body] ne $body} {
                error "$name has body [dict get $d body] but sits in the $body segment"
            }
            set params [mos_params $d $kind]
            lassign [generate sky130_fd_pr__[dict get $d model] $params] cell dw dh
            set xc [expr {$x + $dw / 2.0}]
            set top [expr {$dh / 2.0}]
            set w [dict get $d w]
            set strip [expr {[dict get $d l] / 2.0 + $strip_beyond_l}]
            lappend placed [list $name $x [expr {-$top}] $params]

            # source left, drain right, each tapped at the diffusion's end
            # nearer its stub
            set diff_top [expr {$top - $diff_below_top}]
            switch $kind {
                split {
                    set y_sd [expr {$diff_top - 0.25}]
                    set body_at [list $xc $top]
                    set y_gate [expr {-$top + $gate_above_bot}]
                }
                down {
                    set y_sd [expr {$diff_top - $w + 0.25}]
                    set body_at [list [expr {$x - 0.2}] [expr {-$top}]]
                    set y_gate [expr {-$top + $gate_above_bot}]
                }
                up {
                    set y_sd [expr {-$diff_top + $w - 0.25}]
                    set body_at [list [expr {$x - 0.2}] $top]
                    set y_gate [expr {$top - $gate_above_bot}]
                }
            }
            set terminals [list \
                [list [dict get $d source] [expr {$xc - $strip}] $y_sd m1] \
                [list [dict get $d drain] [expr {$xc + $strip}] $y_sd m1] \
                [list $body {*}$body_at li]]
            set gate [list [dict get $d gate] $xc $y_gate m1]
            switch $kind {
                split { lappend ups {*}$terminals; lappend downs $gate }
                down  { lappend downs {*}$terminals $gate }
                up    { lappend ups {*}$terminals $gate }
            }

            set x_last [expr {$x + $dw}]
            set x [expr {$x_last + $device_gap}]
        }

        if {$isolated} {
            set pocket [list [expr {$x_first - $pocket_edge}] [expr {-$half - $pocket_edge}] \
                [expr {$x_last + $pocket_edge}] [expr {$half + $pocket_edge}] $body]
            lappend pockets $pocket
            if {$kind eq "down"} {
                lappend downs [list vdda [expr {[lindex $pocket 0] + $ntap_at}] \
                    [expr {[lindex $pocket 1] + $ntap_at}] li]
            } else {
                lappend ups [list vdda [expr {[lindex $pocket 0] + $ntap_at}] \
                    [expr {[lindex $pocket 3] - $ntap_at}] li]
            }
            set x [expr {$x_last + $pocket_edge + $pocket_gap}]
        } else {
            if {$body eq "vdda"} {
                lappend nwells [list [expr {$x_first - 0.3}] [expr {-$half - 0.3}] \
                    [expr {$x_last + 0.3}] [expr {$half + 0.3}]]
            }
            set x [expr {$x_last + $pocket_gap}]
        }
    }
    lappend row_data [dict create placed $placed ups $ups downs $downs \
        pockets $pockets nwells $nwells extent [expr {$half + $margin}] width $x]
}

# ------------------------------------------------------------------------------
# Trunks: ports on metal2 left of the rows, other nets on metal4 near their devices
# ------------------------------------------------------------------------------

# xp first for the left capacitor bus, vss under the capacitor plate
set nets {xp vdda xn vss}
foreach data $row_data {
    foreach terminal [concat [dict get $data ups] [dict get $data downs]] {
        set net [lindex $terminal 0]
        if {$net ni $nets} { lappend nets $net }
    }
}
set port_nets {}
foreach net $nets {
    if {$net in $ports} { lappend port_nets $net }
}
foreach net $ports {
    if {$net in $nets} { continue }
    if {$net ne "inject" || $inject_units > 0} { error "port $net has no device" }
    lappend nets $net
    lappend port_nets $net
}
set trunk_left [expr {-2.0 - [llength $port_nets] * $trunk_pitch}]
set index 0
foreach net $port_nets {
    dict set trunk_x $net [expr {$trunk_left + $index * $trunk_pitch}]
    incr index
}

# ------------------------------------------------------------------------------
# Vertical placement and channels
# ------------------------------------------------------------------------------

# Channel k lies above row k. Its upper part takes the gates of row k-1, its
# lower part the drains, sources and bodies of row k.
# Tracks follow the order of the trunks, which keeps xp and xn apart.
proc channel_nets {terminals} {
    global nets
    set result {}
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {$net ni $result} { lappend result $net }
    }
    return [lsort -command {apply {{a b} {
        global nets
        expr {[lsearch $nets $a] - [lsearch $nets $b]}
    }}} $result]
}

set tracks {}
set y 0.0
set n_rows [llength $row_data]
for {set k 0} {$k <= $n_rows} {incr k} {
    set upper {}
    set lower {}
    if {$k > 0} { set upper [dict get [lindex $row_data [expr {$k - 1}]] downs] }
    if {$k < $n_rows} { set lower [dict get [lindex $row_data $k] ups] }
    set upper_nets [channel_nets $upper]
    set lower_nets [channel_nets $lower]

    set y [expr {$y - 1.0}]
    set y_upper {}
    foreach net $upper_nets {
        dict set y_upper $net $y
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$y - 0.5}]
    set y_lower {}
    foreach net $lower_nets {
        dict set y_lower $net $y
        set y [expr {$y - $track_pitch}]
    }
    lappend tracks [list $upper $y_upper $lower $y_lower]

    if {$k < $n_rows} {
        set extent [dict get [lindex $row_data $k] extent]
        set y_centre [expr {$y - 0.5 - $extent}]
        if {$k > 0} {
            set above [dict get [lindex $row_data [expr {$k - 1}]] centre]
            set above_extent [dict get [lindex $row_data [expr {$k - 1}]] extent]
            set lowest [expr {$above - $above_extent - $row_gap - $extent}]
            set y_centre [expr {min($y_centre, $lowest)}]
        }
        lset row_data $k [dict replace [lindex $row_data $k] centre $y_centre]
        set y [expr {$y_centre - $extent}]
    }
}
set y_bottom $y

# ------------------------------------------------------------------------------
# Devices, wells and stubs
# ------------------------------------------------------------------------------

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

set k 0
foreach data $row_data {
    set centre [dict get $data centre]
    foreach item [dict get $data placed] {
        lassign $item name x y params
        set d [dict get $device $name]
        place sky130_fd_pr__[dict get $d model] $params $x [expr {$centre + $y}]
    }

    # wells go in before the pads, which they must not cover
    foreach well [dict get $data nwells] {
        lassign $well x1 y1 x2 y2
        rect nwell $x1 [expr {$centre + $y1}] $x2 [expr {$centre + $y2}]
    }
    foreach pocket [dict get $data pockets] {
        lassign $pocket x1 y1 x2 y2 body
        set y1 [expr {$centre + $y1}]
        set y2 [expr {$centre + $y2}]
        rect pwell [expr {$x1 + $nwell_in}] [expr {$y1 + $nwell_in}] \
                   [expr {$x2 - $nwell_in}] [expr {$y2 - $nwell_in}]

        # p-well to deep n-well junction, which the extraction carries only in part
        set well_w [expr {$x2 - $x1 - 2 * $nwell_in}]
        set well_h [expr {$y2 - $y1 - 2 * $nwell_in}]
        puts [format "pocket %s: p-well %.2f x %.2f um, area %.1f um2, perimeter %.1f um" \
            $body $well_w $well_h [expr {$well_w * $well_h}] [expr {2 * ($well_w + $well_h)}]]
        frame nwell [expr {$x1 - $nwell_out}] [expr {$y1 - $nwell_out}] \
                    [expr {$x2 + $nwell_out}] [expr {$y2 + $nwell_out}] \
                    [expr {$nwell_out + $nwell_in}]
        rect dnwell $x1 $y1 $x2 $y2
        set t [expr {$ntap_at - 0.265}]
        frame nsubdiff [expr {$x1 + $t}] [expr {$y1 + $t}] [expr {$x2 - $t}] [expr {$y2 - $t}] 0.53
        set t [expr {$ntap_at - 0.165}]
        frame li [expr {$x1 + $t}] [expr {$y1 + $t}] [expr {$x2 - $t}] [expr {$y2 - $t}] 0.33
        set t [expr {$ntap_at - 0.085}]
        frame nsubdiffcont [expr {$x1 + $t}] [expr {$y1 + $t}] [expr {$x2 - $t}] [expr {$y2 - $t}] 0.17
    }

    lassign [lindex $tracks $k] - - lower y_lower
    lassign [lindex $tracks [expr {$k + 1}]] upper y_upper
    foreach {channel side terminals y_track} [list $k lower $lower $y_lower \
                                              [expr {$k + 1}] upper $upper $y_upper] {
        foreach terminal $terminals {
            lassign $terminal net x dy from
            set y0 [expr {$centre + $dy}]
            set y1 [dict get $y_track $net]
            stack $x $y0 $from m2
            wire m2 $x $y0 $x $y1 $stub_width
            stack $x $y1 m2 m3
            dict lappend track_ends [list $channel $side $net] $x
        }
    }
    incr k
}

# ------------------------------------------------------------------------------
# Tracks and trunks
# ------------------------------------------------------------------------------

set y_interface 5.0
set trunk_low {}
set net_tracks {}
foreach {key xs} $track_ends {
    lassign $key k part net
    lassign [lindex $tracks $k] - y_upper - y_lower
    dict lappend net_tracks $net [list [dict get [expr {$part eq "upper" ? $y_upper : $y_lower}] $net] $xs]
}

# An inner net on several tracks gets a metal4 trunk at the mean of its
# stubs, kept one pitch from the trunk before it.
set local {}
foreach {net list} $net_tracks {
    if {$net in $port_nets || [llength $list] < 2} { continue }
    set xs [concat {*}[lmap item $list { lindex $item 1 }]]
    lappend local [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
}
set last -1e9
foreach item [lsort -real -index 1 $local] {
    lassign $item net x
    set x [expr {max($x, $last + $trunk_pitch)}]
    dict set trunk_x $net $x
    set last $x
}

foreach {net list} $net_tracks {
    set ys {}
    foreach item $list {
        lassign $item y xs
        if {[dict exists $trunk_x $net]} { lappend xs [dict get $trunk_x $net] }
        wire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] $y \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $y $track_width
        if {$net in $port_nets} {
            stack [dict get $trunk_x $net] $y m2 m3
        } elseif {[dict exists $trunk_x $net]} {
            stack [dict get $trunk_x $net] $y m3 m4
        }
        lappend ys $y
    }
    dict set trunk_low $net [tcl::mathfunc::min {*}$ys]
    if {$net ni $port_nets && [dict exists $trunk_x $net]} {
        set x0 [dict get $trunk_x $net]
        wire m4 $x0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
                $x0 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] $pad
    }
}

# Every port trunk runs from the cell's bottom edge, where its pin lies, up to
# the interface strip under the capacitor array.
set y_edge [expr {$y_bottom - 1.0}]
set trunk_top {xp 2.0 xn 4.0 vss 7.0}
foreach net $port_nets {
    set x0 [dict get $trunk_x $net]
    set top [expr {[dict exists $trunk_top $net] ? [dict get $trunk_top $net] : $y_interface}]
    dict set trunk_top $net $top
    wire m2 $x0 $y_edge $x0 [expr {$top + 0.25}] $pad
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# Units of xp (A) and xn (B) connect upwards and downwards, each to a metal4
# track in the gap beside its row.
proc unit_of {r c} {
    global cap_core
    return [string index [lindex $cap_core $r] $c]
}

set sums {A {0 0 0} B {0 0 0}}
for {set r 0} {$r < $cap_rows} {incr r} {
    if {[string length [lindex $cap_core $r]] != $cap_cols} { error "capacitor core row $r is short" }
    for {set c 0} {$c < $cap_cols} {incr c} {
        set side [unit_of $r $c]
        if {$side eq "D"} { continue }
        lassign [dict get $sums $side] n sr sc
        dict set sums $side [list [incr n] [incr sr $r] [incr sc $c]]
    }
}
if {[dict get $sums A] ne [dict get $sums B] || [lindex [dict get $sums A] 0] != $cap_units} {
    error "capacitor arrays differ in count or centroid: $sums"
}

# The top plate contact is a strip down the middle of each unit (ccov 5).
# Magic counts metal4 over the plate as wiring to the bottom plate, which a
# full contact turns into 77 fF on every unit, 4.3% more than the kit model.
set cap_params [list w $cap_w l $cap_l nx 1 ny 1 ccov 5]
lassign [generate sky130_fd_pr__cap_mim_m3_1 $cap_params] - unit_w unit_h
# The bottom plate reaches past the unit's abutment box on its right. Columns
# keep the bottom plate spacing (capm.2b) plus one comb tooth between them.
set plate_beyond 1.46
set plate_gap    1.2
set tooth_width  0.4
set pitch_x [expr {$unit_w + $plate_beyond + $plate_gap + $tooth_width}]
set pitch_y [expr {$unit_h + 3.6}]
set x_xp [dict get $trunk_x xp]
set x_xn [dict get $trunk_x xn]
set array_x [expr {$x_xp + 2.0}]
set array_y 8.0
set grid_rows [expr {$cap_rows + 2}]
set grid_cols [expr {$cap_cols + 2}]

proc unit_box {gi gj} {
    global array_x array_y pitch_x pitch_y grid_rows unit_w unit_h
    set x [expr {$array_x + $gj * $pitch_x}]
    set y [expr {$array_y + ($grid_rows - 1 - $gi) * $pitch_y}]
    return [list $x $y [expr {$x + $unit_w}] [expr {$y + $unit_h}]]
}

for {set gi 0} {$gi < $grid_rows} {incr gi} {
    for {set gj 0} {$gj < $grid_cols} {incr gj} {
        lassign [unit_box $gi $gj] x1 y1 x2 y2
        place sky130_fd_pr__cap_mim_m3_1 $cap_params $x1 $y1
        set xc [expr {($x1 + $x2) / 2.0}]
        set r [expr {$gi - 1}]
        set c [expr {$gj - 1}]
        if {$r < 0 || $r >= $cap_rows || $c < 0 || $c >= $cap_cols
                || [unit_of $r $c] eq "D"} {
            # dummy: top plate bridged to its own bottom plate contact
            rect m4 [expr {$xc - 1.0}] [expr {($y1 + $y2) / 2.0 - 1.0}] \
                    [expr {$x2 + 1.2}] [expr {($y1 + $y2) / 2.0 + 1.0}]
            continue
        }
        set side [unit_of $r $c]
        if {$side eq "A"} {
            rect m4 [expr {$xc - 1.0}] [expr {$y2 - 1.0}] [expr {$xc + 1.0}] [expr {$y2 + 1.2}]
        } else {
            rect m4 [expr {$xc - 1.0}] [expr {$y1 + 1.0}] [expr {$xc + 1.0}] [expr {$y1 - 1.2}]
        }
    }
}

# tracks: A above each core row to the left bus, B below it to the right bus
lassign [unit_box 0 [expr {$grid_cols - 1}]] - - x_last_right y_top
lassign [unit_box 0 $cap_cols] - - x_core_right -
lassign [unit_box 0 1] x_core_left - - -
set x_xn_bus [expr {$x_last_right + 2.5}]
set y_a_top 0
set y_b_top 0
for {set r 0} {$r < $cap_rows} {incr r} {
    lassign [unit_box [expr {$r + 1}] 0] - y1 - y2
    set ya [expr {$y2 + 0.8}]
    set yb [expr {$y1 - 0.8}]
    wire m4 [expr {$x_xp - 0.5}] $ya $x_core_right $ya 0.8
    wire m4 $x_core_left $yb [expr {$x_xn_bus + 0.5}] $yb 0.8
    set y_a_top [expr {max($y_a_top, $ya)}]
    set y_b_top [expr {max($y_b_top, $yb)}]
}
wire m4 $x_xp [dict get $trunk_top xp] $x_xp [expr {$y_a_top + 0.4}] 1.0
wire m4 $x_xn_bus [expr {[dict get $trunk_top xn] - 0.5}] $x_xn_bus [expr {$y_b_top + 0.4}] 1.0
wire m4 [expr {$x_xn - 0.5}] [dict get $trunk_top xn] [expr {$x_xn_bus + 0.5}] [dict get $trunk_top xn] 1.0
stack $x_xp [dict get $trunk_top xp] m2 m4
stack $x_xn [dict get $trunk_top xn] m2 m4

# Bottom plates tied to vss by a metal3 comb: a bar under the array and a
# tooth on the left edge of every column. The row gaps stay clear of metal3,
# so that the state tracks above them see no bottom plate. The columns stand
# apart rather than joined into one sheet, which keeps metal3 under the
# 0.60 density maximum over the cell.
lassign [unit_box [expr {$grid_rows - 1}] 0] x_array y_array - -
rect m3 [expr {$x_xp + 1.0}] 6.0 [expr {$x_last_right + 2.0}] [expr {$y_array + 0.1}]
for {set gj 0} {$gj < $grid_cols} {incr gj} {
    lassign [unit_box 0 $gj] x1 - - -
    rect m3 [expr {$x1 - $tooth_width}] 6.0 [expr {$x1 + 0.1}] $y_top
}
stack [dict get $trunk_x vss] [dict get $trunk_top vss] m2 m3

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

paint_cuts

# pins on the bottom edge, one trunk width by one micron
set index 1
foreach net $ports {
    set x0 [dict get $trunk_x $net]
    box [u [expr {$x0 - $pad / 2.0}]] [u $y_edge] [u [expr {$x0 + $pad / 2.0}]] [u [expr {$y_edge + 1.0}]]
    label $net c metal2
    port make $index
    incr index
}

select top cell
puts "$cell_name: [llength $nets] nets, bounding box [box size], box [box values]"
save $cell_name
writeall force
gds write $cell_name.gds
quit -noprompt
