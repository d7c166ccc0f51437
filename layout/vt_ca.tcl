# Viotick charge amplifier layout

# ---- device sizes (um), as in the schematic
set pair_w    4      ;# XM1A/XM1B: 4 fingers of 4 each
set pair_l    0.5
set mir_w     1      ;# XM3A/XM3B: 2 fingers of 1 each
set mir_l     1
set m5_w      1      ;# XM5: 8 fingers of 1
set m5_l      1
set m5_nf     8
set mb_w      2
set mt_w      7.5    ;# XMT: 2 fingers of 7.5, L = 6
set mt_l      6
set m6_w      4      ;# XM6: 2 fingers of 4
set pmos_l    2
set bias_w    1      ;# XMPU, XMPP
set bias_l    20
set nd_l      4      ;# XMND, XMSA, XMSB
set fa_l      8      ;# XMFA (11 x 3 = 33 units), XMDA
set fa_nf     11
set fa_m      3
set pr_l      20     ;# XMRA, XMRB (4 x 7 = 28 units), XMA, XMB
set pr_nf     4
set pr_m      7
set rg_w      0.42   ;# XRIN, XRIP, XRJN, XRJP, XSR
set rg_l      0.5
set ps_w      1      ;# XPRA, XPRB, XPRS
set ps_l      1
set cq_w      20
set cq_l      20
set cq_nf     3
set sw_l      0.15   ;# TEST drivers
set sws_l     0.5    ;# switches, regular Vt
set s1n_w     2      ;# XS1N and XS3N, in the deep-nwell island
set s3_w      1
set s2_w      8      ;# XS2N, XS4N
set res_w     0.35   ;# XRQ: 40 segments of 25 = 1000
set res_seg   25
set res_nx    40
set cf_unit   5      ;# CF and CT units
set cb_size   10
set cc_size   8
set cpg_size  30

set out build/gds/vt_ca.gds

# ---- units and primitives
# Magic's internal grid is 5 nm: convert from um and back.
proc grid {v} { return [expr {round($v * 200.0)}] }
proc micron {v} { return [expr {$v / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0,$x1)}]] [grid [expr {min($y0,$y1)}]] \
        [grid [expr {max($x0,$x1)}]] [grid [expr {max($y0,$y1)}]]
    paint $layer
}
proc hwire {layer x0 x1 y w} { rect $layer $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}] }
proc vwire {layer x y0 y1 w} { rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1 }
proc square {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# contacts and vias with their metal pads
proc mcon_pad {x y} { square li $x $y 0.1; square m1 $x $y 0.145; square mcon $x $y 0.085 }
proc via1_pad {x y} { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2_pad {x y} { square m2 $x $y 0.19; square m3 $x $y 0.19; square via2 $x $y 0.14 }
proc via3_pad {x y} { square m3 $x $y 0.2; square m4 $x $y 0.2; square via3 $x $y 0.16 }
proc via4_pad {x y} { square m4 $x $y 0.6; square m5 $x $y 0.72; square via4 $x $y 0.6 }

# ---- device cells from the kit's generators
proc mkcell {cell gen params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    select top cell
    set bb [box values]
    select clear
    return [lmap v $bb {micron $v}]
}

# Return the bounding box (um) of one paint type in the current cell.
proc typebox {type} {
    select top cell
    select area $type
    set bb [lmap v [select bbox] {micron $v}]
    select clear
    return $bb
}

# Place a cell with its origin at (x, y) in the top cell.
proc place {cell x y} {
    load vt_ca -silent
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

set pins [dict create]
proc pin {net x y} {
    global pins side
    via1_pad $x $y
    dict lappend pins [list $side $net] [list $x $y]
}

# Stack devices upwards in two columns, one each side of a trunk channel: column L is
# right-aligned to the channel and column R left-aligned, so every pin runs to it on metal 2.
set colx [dict create L 96.0 R 0.0]
set ycol [dict create L 0.0 R 0.0]
set side L
set gap 1.6
set col_right 0.0
set isl_right 0.0
set isl_y0 0.0
set ypend 0.0

proc column {s} { global side; set side $s }

proc distinct {lst} {
    set out {}
    foreach n $lst { if {$n ne "" && [lsearch -exact $out $n] < 0} { lappend out $n } }
    return $out
}

# Return the x offset that puts a cell of this extent against the channel.
proc align {cx0 cx1 far} {
    global colx side
    set x [dict get $colx $side]
    if {$side eq "L"} { return [expr {$x - $cx1 - $far}] }
    return [expr {$x - $cx0 + $far}]
}

# Tap a guard ring on its channel side.
proc tap {tx0 tx1 ox y net} {
    global side col_right
    if {$side eq "L"} { set x [expr {$tx1 + $ox - 0.085}] } else { set x [expr {$tx0 + $ox + 0.085}] }
    mcon_pad $x $y
    pin $net $x $y
    if {$side eq "L"} { set col_right [expr {max($col_right, $x + 0.3)}] }
}

# MOSFET: contact nets left to right, gate nets per finger, body net.
proc mos {name gen w l nf m nets gates body {extra {}}} {
    global colx ycol side gap col_right isl_right
    set doverlap 1
    if {[dict exists $extra doverlap]} { set doverlap [dict get $extra doverlap] }
    set params [dict create w $w l $l nf $nf m $m topc 1 botc 0 guard 1]
    # Narrow the gate contacts of stacked rows so that contact straps pass them.
    if {$m > 1} { dict set params polycov 50; dict set params viagate 50 }
    set params [dict merge $params $extra]
    set cell vt_ca_$name
    lassign [mkcell $cell $gen $params] cx0 cy0 cx1 cy1
    if {[string match *pfet* $gen]} {
        set dtype pdiff; set ttype nsd; set gtp 0.32
    } else {
        set dtype ndiff; set ttype psd; set gtp 0.275
    }
    lassign [typebox $dtype] dx0 dy0 dx1 dy1
    lassign [typebox $ttype] tx0 ty0 tx1 ty1
    set sdn [distinct $nets]
    set gn [distinct $gates]

    # Place the cell above the last one in its column, pins included.
    set low [expr {$dy0 - 0.75 - ([llength $sdn] - 1) * 0.6 - 0.3}]
    set base [expr {min($cy0, $low)}]
    set ox [align $cx0 $cx1 0.0]
    set oy [expr {[dict get $ycol $side] - $base}]
    place $cell $ox $oy
    load vt_ca -silent

    # Contact and gate positions
    set x0 [expr {$dx0 + $ox}]
    set y0 [expr {$dy0 + $oy}]
    set y1 [expr {$dy1 + $oy}]
    set xc {}
    set xg {}
    if {$doverlap} {
        for {set j 0} {$j <= $nf} {incr j} { lappend xc [expr {$x0 + 0.145 + $j * ($l + 0.29)}] }
        for {set k 0} {$k < $nf} {incr k} { lappend xg [expr {$x0 + 0.29 + $l / 2.0 + $k * ($l + 0.29)}] }
    } else {
        for {set k 0} {$k < $nf} {incr k} {
            set xs [expr {$x0 + $k * ($l + 0.58 + 0.28)}]
            lappend xc [expr {$xs + 0.145}] [expr {$xs + $l + 0.435}]
            lappend xg [expr {$xs + 0.29 + $l / 2.0}]
        }
    }
    set gy_top [expr {$y1 + $gtp}]
    set gy_bot [expr {$m > 1 ? $y0 + $w + $gtp : $gy_top}]

    # Strap each contact column down to its net's pin row.
    foreach x $xc n $nets {
        if {$n eq ""} continue
        set yp [expr {$y0 - 0.75 - [lsearch -exact $sdn $n] * 0.6}]
        vwire m1 $x [expr {$yp - 0.16}] $y1 0.23
        pin $n $x $yp
    }

    # Strap each gate column up to its net's pin row.
    foreach x $xg n $gates {
        if {$n eq ""} continue
        set yp [expr {$gy_top + 0.6 + [lsearch -exact $gn $n] * 0.6}]
        vwire m1 $x [expr {$gy_bot - 0.1}] [expr {$yp + 0.16}] 0.23
        pin $n $x $yp
    }

    tap $tx0 $tx1 $ox [expr {($y0 + $y1) / 2.0}] $body

    set top [expr {max($cy1 + $oy, $gy_top + 0.6 + ([llength $gn] - 1) * 0.6 + 0.3)}]
    dict set ycol $side [expr {$top + $gap}]
    if {$side eq "L"} { set col_right [expr {max($col_right, $cx1 + $ox)}] }
    set isl_right [expr {max($isl_right, $cx1 + $ox)}]
}

# Deep-nwell island in column R: its p-well holds the NMOS placed between island_begin and
# island_end; an nwell ring on ringnet overlaps the deep nwell's edge 0.4 um out and 1.03 in.
proc island_begin {} {
    global ycol side isl_y0 isl_right
    set isl_y0 [expr {[dict get $ycol $side] + 1.0}]
    set isl_right 0.0
    dict set ycol $side [expr {$isl_y0 + 1.03 + 1.0}]
}

proc island_end {ringnet} {
    global ycol side isl_y0 isl_right colx gap
    set x0 [expr {[dict get $colx $side] - 1.0 - 1.03}]
    set x1 [expr {$isl_right + 1.0 + 1.03}]
    set y0 $isl_y0
    set y1 [expr {[dict get $ycol $side] - $gap + 1.0 + 1.03}]
    rect dnwell $x0 $y0 $x1 $y1
    rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x0 + 1.03}] [expr {$y1 + 0.4}]
    rect nwell [expr {$x1 - 1.03}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y0 + 1.03}]
    rect nwell [expr {$x0 - 0.4}] [expr {$y1 - 1.03}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    # Tap the ring all round on its centre line.
    set xa [expr {$x0 + 0.315}]
    set xb [expr {$x1 - 0.315}]
    set ya [expr {$y0 + 0.315}]
    set yb [expr {$y1 - 0.315}]
    foreach {u0 v0 u1 v1} [list $xa $ya $xa $yb  $xb $ya $xb $yb  $xa $ya $xb $ya  $xa $yb $xb $yb] {
        rect nsd [expr {$u0 - 0.185}] [expr {$v0 - 0.185}] [expr {$u1 + 0.185}] [expr {$v1 + 0.185}]
        rect li [expr {$u0 - 0.085}] [expr {$v0 - 0.085}] [expr {$u1 + 0.085}] [expr {$v1 + 0.085}]
    }
    foreach {u0 v0 u1 v1} [list $xa [expr {$ya + 0.3}] $xa [expr {$yb - 0.3}] \
                               $xb [expr {$ya + 0.3}] $xb [expr {$yb - 0.3}] \
                               [expr {$xa + 0.3}] $ya [expr {$xb - 0.3}] $ya \
                               [expr {$xa + 0.3}] $yb [expr {$xb - 0.3}] $yb] {
        rect nsc [expr {$u0 - 0.085}] [expr {$v0 - 0.085}] [expr {$u1 + 0.085}] [expr {$v1 + 0.085}]
    }
    mcon_pad $xa $ya
    pin $ringnet $xa $ya
    # Keep other nwells 4.5 um from the deep nwell.
    dict set ycol $side [expr {$y1 + 4.6}]
}

# High-resistance poly: nx segments in series, both ends at the bottom. A resistor placed
# beside another (far, um further from the channel) sits drop um lower, so that its pin rows
# pass under the other's, and keeps the column's height open for it (hold 1).
proc res {name nx lseg neta netb {far 0.0} {drop 0.0} {hold 0}} {
    global ycol side gap col_right res_w ypend
    set cell vt_ca_$name
    lassign [mkcell $cell sky130_fd_pr__res_high_po_0p35 \
        [dict create w $res_w l $lseg nx $nx]] cx0 cy0 cx1 cy1
    lassign [typebox m1] mx0 my0 mx1 my1
    lassign [typebox psd] tx0 ty0 tx1 ty1
    set pitch [expr {($mx1 - 0.125) * 2.0 / ($nx - 1)}]
    set low [expr {$ty0 - 1.2 - 0.3}]
    set ox [align $cx0 $cx1 $far]
    set oy [expr {[dict get $ycol $side] - min($cy0, $low) - $drop}]
    place $cell $ox $oy
    load vt_ca -silent

    # Join the segments into a meander.
    set xs {}
    for {set k 0} {$k < $nx} {incr k} { lappend xs [expr {$ox + $mx0 + 0.125 + $k * $pitch}] }
    set yt [expr {$oy + $my1 - 1.0}]
    set yb [expr {$oy + $my0 + 1.0}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $yt : $yb}]
        hwire m1 [expr {[lindex $xs $k] - 0.125}] [expr {[lindex $xs $k+1] + 0.125}] $y 0.3
    }

    # Bring both ends down to their pin rows.
    set ya [expr {$oy + $ty0 - 0.6}]
    set yc [expr {$oy + $ty0 - 1.2}]
    vwire m1 [lindex $xs 0] [expr {$ya - 0.16}] [expr {$oy + $my0 + 0.2}] 0.25
    pin $neta [lindex $xs 0] $ya
    vwire m1 [lindex $xs end] [expr {$yc - 0.16}] [expr {$oy + $my0 + 0.2}] 0.25
    pin $netb [lindex $xs end] $yc
    tap $tx0 $tx1 $ox $oy VSS
    set top [expr {max($ypend, $cy1 + $oy + $gap)}]
    if {$hold} { set ypend $top } else { dict set ycol $side $top; set ypend 0.0 }
    if {$side eq "L"} { set col_right [expr {max($col_right, $cx1 + $ox)}] }
}

load vt_ca -silent
set N sky130_fd_pr__nfet_01v8
set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set NL sky130_fd_pr__nfet_01v8_lvt

# ---- column L, bottom to top: the wide devices
column L

# VCM copy and replicas
set nets {}
for {set j 0} {$j <= $fa_nf} {incr j} { lappend nets [expr {$j % 2 ? "PA" : "VSS"}] }
mos mfa $PL 1 $fa_l $fa_nf $fa_m $nets [lrepeat $fa_nf VCM] PA
set nets {}
for {set j 0} {$j <= $pr_nf} {incr j} { lappend nets [expr {$j % 2 ? "QA" : "GA"}] }
mos mra $PL 1 $pr_l $pr_nf $pr_m $nets [lrepeat $pr_nf GA] QA
mos mpp $PL $bias_w $bias_l 1 1 {PA VDD} {IB} VDD
mos mpu $PL $bias_w $bias_l 1 1 {NBD VDD} {IB} VDD

# pseudo-resistor reference and sinks
set nets {}
for {set j 0} {$j <= 8} {incr j} { lappend nets [expr {$j % 2 ? "VSS" : "NBD"}] }
mos mnd $N 1 $nd_l 8 1 $nets [lrepeat 8 NBD] VSS
mos msa $N 1 $nd_l 5 1 {GA {} {} {} {} VSS} [lrepeat 5 NBD] VSS

# quiet-rail MOS capacitors and filter resistor, under the capacitors
set y_under [dict get $ycol L]
mos cq $N $cq_w $cq_l $cq_nf 1 {VSS VSS VSS VSS} {VQ VQ VQ} VSS
res rq  $res_nx $res_seg VDD VQ
set y_over [dict get $ycol L]

# the pseudo-resistor's halves, INN's next to CF
mos mac $PL 1 $pr_l 4 1 {X {} {} {} INN} [lrepeat 4 GA] VCM
mos mbc $PL 1 $pr_l 4 1 {X {} {} {} CAO} [lrepeat 4 GB] CAO
set nets {}
for {set j 0} {$j <= $pr_nf} {incr j} { lappend nets [expr {$j % 2 ? "CAO" : "GB"}] }
mos mrb $PL 1 $pr_l $pr_nf $pr_m $nets [lrepeat $pr_nf GB] CAO
# GB's sink beside its replica: GB's line stays short
mos msb $N 1 $nd_l 5 1 {GB {} {} {} {} VSS} [lrepeat 5 NBD] VSS
puts "vt_ca: column L placed, [format %.1f [dict get $ycol L]] um high"

# ---- trunks: one metal-3 line per net and column in the channel, column L's on the left;
# INN's lines at the channel's two edges, next to their pins, with quiet lines beside them;
# PG's line between VDD's and IB's, which move with it
set orderL {INN {} VCM QA GA PA IB VSS NBD VQ VDD GB X CAO}
set orderR {CAO D1B D1A TAIL VSS VDD PG IB PM VQ QA PA CTP RSH RSB RST TB TI TONE TEST {} SENSE VCM {} INN}
set xt [dict create]
set k 0
foreach n $orderL {
    if {$n ne ""} { dict set xt [list L $n] [expr {$col_right + 2.0 + $k * 1.0}] }
    incr k
}
foreach n $orderR {
    if {$n ne ""} { dict set xt [list R $n] [expr {$col_right + 2.0 + $k * 1.0}] }
    incr k
}
set chan_right [expr {$col_right + 2.0 + ($k - 1) * 1.0}]
dict set colx R [expr {$chan_right + 2.0}]

# ---- column R, bottom to top: the small devices, INN's and CAO's at the level of CF's array
column R
mos mda $PL 1 $fa_l 1 1 {QA PA} {QA} PA

# TEST drivers and switches
mos i1n $N 0.42 $sw_l 1 1 {TB VSS} {TEST} VSS
mos i1p $P 0.84 $sw_l 1 1 {TB VQ} {TEST} VQ
mos i2n $N 0.42 $sw_l 1 1 {TI VSS} {TB} VSS
mos i2p $P 0.84 $sw_l 1 1 {TI VQ} {TB} VQ
mos s2n $N $s2_w $sws_l 1 1 {CTP VCM} {TB} VSS
mos s4n $N $s2_w $sws_l 1 1 {CTP TONE} {TI} VSS

# mirror: ABBA, dummies at both ends
mos m3 $N $mir_w $mir_l 6 1 \
    {VSS VSS  VSS D1A  D1B VSS  VSS D1B  D1A VSS  VSS VSS} \
    {VSS D1A D1A D1A D1A VSS} VSS {doverlap 0}
set nets {}
for {set j 0} {$j <= $m5_nf} {incr j} { lappend nets [expr {$j % 2 ? "VSS" : "CAO"}] }
mos m5 $N $m5_w $m5_l $m5_nf 1 $nets [lrepeat $m5_nf D1B] VSS
mos m6 $PL $m6_w $pmos_l 2 1 {CAO VDD CAO} {PG PG} VDD

# reset switch across CF; then the island, p-well on INN and ring on VCM: S1 and S3 (SENSE's
# trunk stays short); then the input pair
mos sr $N $rg_w $rg_l 1 1 {INN CAO} {RSH} VSS
island_begin
mos s1n $N $s1n_w $sws_l 1 1 {SENSE INN} {TB} INN
mos s3n $N $s3_w $sws_l 1 1 {SENSE VCM} {TI} INN
island_end VCM
# input pair: finger pairs A B B A around shared tails, a dummy at each end
mos m1 $PL $pair_w $pair_l 10 1 \
    {TAIL TAIL D1A TAIL D1B TAIL D1B TAIL D1A TAIL TAIL} \
    {TAIL INN INN VCM VCM VCM VCM INN INN TAIL} TAIL

# tail, bias diode, PG's pseudo-resistor and the reset inverters
mos mt  $PL $mt_w $mt_l 2 1 {VDD TAIL VDD} {PG PG} VDD
mos mb  $PL $mb_w $pmos_l 1 1 {IB VDD} {IB} VDD
# pseudo-resistor and its reset switch, in wells on PM
mos pra $P $ps_w $ps_l 1 1 {IB PM} {PM} PM
mos prb $P $ps_w $ps_l 1 1 {PG PM} {PM} PM
mos prs $P $ps_w $rg_l 1 1 {IB PG} {RSB} PM
mos rin $N $rg_w $rg_l 1 1 {RSB VSS} {RST} VSS
mos rip $P $rg_w $rg_l 1 1 {RSB VQ} {RST} VQ
mos rjn $N $rg_w $rg_l 1 1 {RSH VSS} {RSB} VSS
mos rjp $P $rg_w $rg_l 1 1 {RSH VQ} {RSB} VQ
puts "vt_ca: column R placed, [format %.1f [dict get $ycol R]] um high"
foreach n [dict keys $pins] {
    if {![dict exists $xt $n]} { error "net $n has no trunk" }
}

# ---- capacitors over column L's MOS capacitors and resistors, bottom to top: band, row 2, row 1
# PG between VDD and IB here too
set band_nets {VSS VDD PG IB}
set yb [dict create]
set k 0
foreach n $band_nets { dict set yb $n [expr {$y_under + 1.0 + $k * 1.0}]; incr k }
set y_row2 [expr {$y_under + 1.0 + [llength $band_nets] + 2.0}]
set drops [dict create]
set taps [dict create]

# Place one capacitor, bottom at ybot, right edge at xr: top plate out left, bottom plate down.
proc single {name size topnet botnet xr ybot} {
    global yb drops
    lassign [mkcell vt_ca_$name sky130_fd_pr__cap_mim_m3_1 [dict create w $size l $size]] cx0 cy0 cx1 cy1
    lassign [typebox mimcap] kx0 ky0 kx1 ky1
    set ox [expr {$xr - $cx1}]
    set oy [expr {$ybot - $cy0}]
    place vt_ca_$name $ox $oy
    load vt_ca -silent
    set xd [expr {$ox + $cx0 - 1.6}]
    rect m4 [expr {$ox + $kx0 + 0.5}] [expr {$oy - 0.5}] [expr {$xd - 0.2}] [expr {$oy + 0.5}]
    via3_pad $xd $oy
    vwire m3 $xd [dict get $yb $topnet] $oy 0.3
    dict lappend drops $topnet $xd
    set xb [expr {$ox + ($kx0 + $kx1) / 2.0}]
    vwire m3 $xb [dict get $yb $botnet] [expr {$oy + $cy0 + 0.2}] 1.0
    dict lappend drops $botnet $xb
    return [list [expr {$ox + $cx0 - 3.5}] [expr {$oy + $cy1}]]
}

# CF/CT array: 6 x 4 units, CF (A) and CT (B) as A B B A over B A A B, dummies around
set px [expr {$cf_unit + 4.0}]
set py [expr {$cf_unit + 5.0}]
lassign [mkcell vt_ca_unit sky130_fd_pr__cap_mim_m3_1 [dict create w $cf_unit l $cf_unit]] ux0 uy0 ux1 uy1
lassign [typebox mimcap] kx0 ky0 kx1 ky1
set ax0 [expr {$col_right - 1.5 - 5 * $px - $ux1}]

# row 2: CC and CB under the array's right half; CC's top plate on metal 5 to D1B's trunk,
# its bottom plate on metal 3 to CAO's join beside the array
lassign [mkcell vt_ca_cc sky130_fd_pr__cap_mim_m3_1 [dict create w $cc_size l $cc_size]] cx0 cy0 cx1 cy1
lassign [typebox mimcap] qx0 qy0 qx1 qy1
set ox [expr {$ax0 + 5 * $px + $ux1 - $cx1}]
set oy [expr {$y_row2 - $cy0}]
place vt_ca_cc $ox $oy
load vt_ca -silent
set x [expr {$ox + ($qx0 + $qx1) / 2.0}]
set y_d1b [expr {$oy + 1.5}]
via4_pad $x $y_d1b
hwire m5 [expr {$x - 0.72}] [expr {[dict get $xt {R D1B}] + 0.72}] $y_d1b 1.6
via4_pad [dict get $xt {R D1B}] $y_d1b
via3_pad [dict get $xt {R D1B}] $y_d1b
dict set taps {R D1B} $y_d1b
set y_ccb [expr {$oy - 3.0}]
set ytop [expr {$oy + $cy1}]
lassign [single cb $cb_size IB VDD [expr {$ox + $cx0 - 3.5}] $y_row2] xr ytop2
set ay0 [expr {max($ytop, $ytop2) + 2.5 - $uy0}]

set pattern {{D D D D D D} {D B A A B D} {D A B B A D} {D D D D D D}}
set kc [expr {($kx0 + $kx1) / 2.0}]
set top_x0 [expr {$kx0 + 0.195}]
set top_x1 [expr {$kx1 - 0.195}]
set tc [expr {($top_x0 + $top_x1) / 2.0}]
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {$ax0 + $c * $px}]
        set y [expr {$ay0 + $r * $py}]
        place vt_ca_unit $x $y
        load vt_ca -silent
        set kind [lindex $pattern $r $c]
        if {$kind eq "D"} {
            # Short the dummy's plates.
            rect m4 [expr {$x + $top_x1 - 0.3}] [expr {$y - 1.0}] [expr {$x + $ux1 - 0.2}] [expr {$y + 1.0}]
            continue
        }
        # Run the bottom plate to its bus: CF to CAO above row 2 and below row 1, CT to CTP between.
        set up [expr {($kind eq "A") == ($r == 2)}]
        if {$up} {
            vwire m3 [expr {$x + $kc}] [expr {$y + $uy1 - 0.2}] [expr {$y + $py / 2.0 + 0.3}] 1.0
        } else {
            vwire m3 [expr {$x + $kc}] [expr {$y - $py / 2.0 - 0.3}] [expr {$y + $uy0 + 0.2}] 1.0
        }
        # top plate to INN on metal 5
        via4_pad [expr {$x + $tc}] $y
    }
}

# dummy ring: rows 0 and 3 along, columns 0 and 5 up, down to VSS at column 0
foreach r {0 3} {
    for {set c 0} {$c < 5} {incr c} {
        set y [expr {$ay0 + $r * $py}]
        rect m4 [expr {$ax0 + $c * $px + $ux1 - 0.3}] [expr {$y - 0.5}] \
            [expr {$ax0 + ($c + 1) * $px + $top_x0 + 0.3}] [expr {$y + 0.5}]
    }
}
foreach c {0 5} {
    set x [expr {$ax0 + $c * $px + $top_x0}]
    rect m4 [expr {$x + 0.1}] $ay0 [expr {$x + 0.7}] [expr {$ay0 + 3 * $py}]
}
set x [expr {$ax0 + $kc}]
vwire m3 $x [dict get $yb VSS] [expr {$ay0 + $uy0 + 0.2}] 1.0
dict lappend drops VSS $x

# CAO buses out right past the dummies, joined on metal 4; the upper one on to column L's
# trunk, the lower one to column R's
set xj [expr {$ax0 + 5 * $px + $ux1 + 0.8}]
foreach r {0 2} {
    set y [expr {$ay0 + $r * $py + $py / 2.0}]
    hwire m3 [expr {$ax0 + $px + $kc - 0.5}] [expr {$xj + 0.2}] $y 0.6
    via3_pad $xj $y
}
set y_cao [expr {$ay0 + 2 * $py + $py / 2.0}]
set y_caor [expr {$ay0 + $py / 2.0}]
vwire m4 $xj $y_ccb $y_cao 0.4
hwire m3 [expr {$xj - 3.0}] [expr {$xj + 0.2}] $y_ccb 0.6
via3_pad $xj $y_ccb
hwire m4 $xj [dict get $xt {L CAO}] $y_cao 0.4
via3_pad [dict get $xt {L CAO}] $y_cao
dict set taps {L CAO} $y_cao
hwire m4 $xj [dict get $xt {R CAO}] $y_caor 0.4
via3_pad [dict get $xt {R CAO}] $y_caor
dict set taps {R CAO} $y_caor

# CTP bus out right past the dummies, on metal 4 to its trunk
set y_ctp [expr {$ay0 + $py + $py / 2.0}]
set xk [expr {$xj + 1.2}]
hwire m3 [expr {$ax0 + $px + $kc - 0.5}] [expr {$xk + 0.2}] $y_ctp 0.6
via3_pad $xk $y_ctp
hwire m4 $xk [dict get $xt {R CTP}] $y_ctp 0.4
via3_pad [dict get $xt {R CTP}] $y_ctp
dict set taps {R CTP} $y_ctp

# INN on metal 5: a strip along rows 1 and 2, joined at column 4, out to its trunk at row 2
foreach r {1 2} {
    hwire m5 [expr {$ax0 + $px + $tc - 0.72}] [expr {$ax0 + 4 * $px + $tc + 0.72}] [expr {$ay0 + $r * $py}] 1.6
}
vwire m5 [expr {$ax0 + 4 * $px + $tc}] [expr {$ay0 + $py}] [expr {$ay0 + 2 * $py}] 1.6
set y_inn [expr {$ay0 + 2 * $py}]
hwire m5 [expr {$ax0 + 4 * $px + $tc}] [expr {[dict get $xt {R INN}] + 0.72}] $y_inn 1.6
foreach s {L R} {
    set x [dict get $xt [list $s INN]]
    via4_pad $x $y_inn
    via3_pad $x $y_inn
    dict set taps [list $s INN] $y_inn
}
# Shield INN's crossing of the channel from the trunks below: metal 4 on VSS
rect m4 [expr {[dict get $xt {L INN}] + 1.0}] [expr {$y_inn - 0.9}] \
    [expr {[dict get $xt {R INN}] - 1.0}] [expr {$y_inn + 0.9}]
foreach s {L R} {
    via3_pad [dict get $xt [list $s VSS]] $y_inn
    dict lappend taps [list $s VSS] $y_inn
}

# row 1: CPG left of the array
single cpg $cpg_size PG VDD [expr {$ax0 + $ux0 - 3.0}] [expr {$ay0 + $uy0}]
set cap_top [expr {$ay0 + 3 * $py + $uy1}]
puts "vt_ca: capacitors placed from [format %.1f $y_under] to [format %.1f $cap_top] um over [format %.1f $y_over]"

# ---- jumpers: metal 4 across the channel for nets in both columns, clear of the other lines
foreach n $band_nets {
    foreach s {L R} { if {[dict exists $xt [list $s $n]]} { dict lappend taps [list $s $n] [dict get $yb $n] } }
}
set busy [concat [dict values $yb] [list $y_cao $y_caor $y_ctp $y_inn [expr {$y_inn - 0.8}] [expr {$y_inn + 0.8}] $y_d1b $y_d1b]]
foreach n {PA QA VCM VQ} {
    set lo {}
    set hi {}
    set own {}
    foreach s {L R} {
        set ys [lmap p [dict get $pins [list $s $n]] {lindex $p 1}]
        lappend lo [tcl::mathfunc::min {*}$ys]
        lappend hi [tcl::mathfunc::max {*}$ys]
        lappend own {*}$ys
    }
    # Aim at the middle of the lines' common span, or at the nearer end of the upper one.
    set a [tcl::mathfunc::max {*}$lo]
    set b [tcl::mathfunc::min {*}$hi]
    set y [expr {$a <= $b ? ($a + $b) / 2.0 : $b}]
    # Step away from busy heights and from the trunks' own pins (no notch between pads).
    for {set i 0} {$i < 400} {incr i} {
        set yt [expr {$y + ($i % 2 ? 1 : -1) * ($i / 2) * 0.25}]
        set ok 1
        foreach q $busy { if {abs($yt - $q) < 1.2} { set ok 0 } }
        foreach q $own { if {abs($yt - $q) < 0.75} { set ok 0 } }
        if {$ok} break
    }
    if {!$ok} { error "no height for the $n jumper" }
    set y $yt
    lappend busy $y
    set xl [dict get $xt [list L $n]]
    set xr [dict get $xt [list R $n]]
    hwire m4 $xl $xr $y 0.4
    via3_pad $xl $y
    via3_pad $xr $y
    dict lappend taps [list L $n] $y
    dict lappend taps [list R $n] $y
}

# ---- routing: pins to trunks on metal 2, trunks on metal 3
dict for {n list} $pins {
    set x [dict get $xt $n]
    set ys {}
    foreach p $list {
        lassign $p px0 py0
        hwire m2 $px0 [expr {$x + ($px0 < $x ? 0.19 : -0.19)}] $py0 0.2
        via2_pad $x $py0
        lappend ys $py0
    }
    if {[dict exists $taps $n]} { lappend ys {*}[dict get $taps $n] }
    set ys [lsort -real $ys]
    # A trunk of one pin still meets metal 3's minimum area.
    vwire m3 $x [expr {[lindex $ys 0] - 0.2}] [expr {max([lindex $ys end] + 0.2, [lindex $ys 0] + 0.7)}] 0.3
    # Fill the notch between pads that nearly meet.
    foreach y_a [lrange $ys 0 end-1] y_b [lrange $ys 1 end] {
        if {$y_b - $y_a < 0.8} { vwire m3 $x $y_a $y_b 0.4 }
    }
}

# band lines join trunks and capacitor drops
foreach n $band_nets {
    set y [dict get $yb $n]
    set xs [dict get $drops $n]
    foreach s {L R} { if {[dict exists $xt [list $s $n]]} { lappend xs [dict get $xt [list $s $n]] } }
    foreach x $xs { via3_pad $x $y }
    hwire m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y 0.4
}

puts "vt_ca: [dict size $pins] nets routed"

# ---- ports on the trunks
foreach n {VDD VSS SENSE TONE TEST VCM CAO IB RST} {
    set key [expr {[dict exists $pins [list R $n]] ? [list R $n] : [list L $n]}]
    set x [dict get $xt $key]
    set ys [lmap p [dict get $pins $key] {lindex $p 1}]
    set y [tcl::mathfunc::min {*}$ys]
    box values [grid [expr {$x - 0.15}]] [grid $y] [grid [expr {$x + 0.15}]] [grid [expr {$y + 0.3}]]
    label $n c m3
    port make
}

# ---- write the GDS
select top cell
set bb [lmap v [box values] {micron $v}]
puts "vt_ca: [format %.1f [expr {[lindex $bb 2] - [lindex $bb 0]}]] x [format %.1f [expr {[lindex $bb 3] - [lindex $bb 1]}]] um"
file mkdir [file dirname $out]
gds write $out
puts "vt_ca: wrote $out"
quit -noprompt
