# =============================================================================
# preamp_ota.tcl        preamplifier OTA and CMFB layout
# =============================================================================
# Run by Magic in batch from the project root (make layout). Coordinates are
# in um, converted to Magic's internal grid of 5 nm.

file mkdir build/layout
cd build/layout
snap internal

# start from nothing, because load would read an earlier run's cells
file delete {*}[glob -nocomplain *.mag]

# -----------------------------------------------------------------------------
# Geometry helpers
# -----------------------------------------------------------------------------
proc grid {x} { return [expr {int(round($x * 200.0))}] }
proc um {n} { return [expr {$n / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad m1 $x $y 0.16
    pad m2 $x $y 0.16
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.19
    pad m3 $x $y 0.2
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad m3 $x $y 0.25
    pad m4 $x $y 0.2
    pad via3 $x $y 0.16
}

# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------
# Every transistor has its poly contacts on top only, so its source and drain
# strips can run down into the bus channel below its row.
proc device {cell type w l nf} {
    global geo
    if {[info exists geo($cell,type)]} { return }
    load $cell -silent
    set params [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    sky130::${type}_draw $params
    set contact [expr {[string match *pfet* $type] ? "pdiffc" : "ndiffc"}]
    box values -200000 -200000 200000 200000
    select area $contact
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    set geo($cell,type)  $type
    set geo($cell,w)     $w
    set geo($cell,nf)    $nf
    set geo($cell,first) [um [expr {$x1 + 17}]]
    set geo($cell,pitch) [expr {[um [expr {$x2 - $x1 - 34}]] / $nf}]
    set geo($cell,xc)    [um [expr {($x1 + $x2) / 2.0}]]
    set geo($cell,yc)    [um [expr {($y1 + $y2) / 2.0}]]
    set geo($cell,gx1)   [um [expr {$px1 - 6}]]
    set geo($cell,gx2)   [um [expr {$px2 + 6}]]
    set geo($cell,gy)    [um [expr {($py1 + $py2) / 2.0}]]
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set geo($cell,width) [um [expr {$bx2 - $bx1}]]
    save $cell
}

proc mim {cell side} {
    global geo
    if {[info exists geo($cell,type)]} { return }
    load $cell -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side]]
    box values -200000 -200000 200000 200000
    select area mimcap
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set geo($cell,type) mim
    set geo($cell,xc)   [um [expr {($x1 + $x2) / 2.0}]]
    set geo($cell,yc)   [um [expr {($y1 + $y2) / 2.0}]]
    set geo($cell,half) [um [expr {($x2 - $x1) / 2.0}]]
    save $cell
}

# place a cell with its diffusion (or top plate) centred on x, y
proc put {name cell x y} {
    global geo inst
    load preamp_ota -silent
    set ox [grid [expr {$x - $geo($cell,xc)}]]
    set oy [grid [expr {$y - $geo($cell,yc)}]]
    box values $ox $oy $ox $oy
    getcell $cell child 0 0 parent $ox $oy
    select clear
    set inst($name,cell) $cell
    set inst($name,x) $x
    set inst($name,y) $y
}

# -----------------------------------------------------------------------------
# Rows, buses and trunks
# -----------------------------------------------------------------------------
# A row holds devices whose diffusions share one bottom edge. Gate buses run
# in metal2 above the row, source and drain buses below it, and every bus is
# carried to its net's metal3 trunk.
set pitch 0.5

proc row {name ytop gates sds devices} {
    global geo inst rows pitch xstart
    set tallest 0
    foreach {iname cell} $devices {
        set tallest [expr {max($tallest, $geo($cell,w))}]
    }
    set ygate [expr {$ytop - 0.4}]
    set ntop  [expr {$ygate - ([llength $gates] - 1) * $pitch - 0.9}]
    set ybot  [expr {$ntop - $tallest}]
    set j 0
    foreach net $gates {
        set rows($name,g,$net) [expr {$ygate - $j * $pitch}]
        incr j
    }
    set j 0
    foreach net $sds {
        set rows($name,s,$net) [expr {$ybot - 0.5 - $j * $pitch}]
        incr j
    }
    set x $xstart
    foreach {iname cell} $devices {
        set half [expr {$geo($cell,width) / 2.0}]
        put $iname $cell [expr {$x + $half}] [expr {$ybot + $geo($cell,w) / 2.0}]
        set inst($iname,row) $name
        set x [expr {$x + 2 * $half + 0.6}]
    }
    set rows($name,right) $x
    set rows($name,bottom) [expr {$ybot - 0.5 - ([llength $sds] - 1) * $pitch - 0.4}]
    return $rows($name,bottom)
}

proc reach {key x y} {
    global bus
    lappend bus($key) $x
    set bus($key,y) $y
}

proc stripe {name k} {
    global geo inst
    set cell $inst($name,cell)
    return [expr {$inst($name,x) - $geo($cell,xc) + $geo($cell,first) + $k * $geo($cell,pitch)}]
}

# source or drain strip k of a device down to its bus
proc sd {name k net} {
    global geo inst rows
    set cell $inst($name,cell)
    set r $inst($name,row)
    set x [stripe $name $k]
    set ybus $rows($r,s,$net)
    set ybot [expr {$inst($name,y) - $geo($cell,w) / 2.0}]
    rect m1 [expr {$x - 0.115}] [expr {$ybot + 0.1}] [expr {$x + 0.115}] $ybus
    via1 $x $ybus
    reach "$r s $net" $x $ybus
}

# join the poly contacts of a device and rise to the gate bus
proc gate {name net {finger 0}} {
    global geo inst rows
    set cell $inst($name,cell)
    set r $inst($name,row)
    set dx [expr {$inst($name,x) - $geo($cell,xc)}]
    set dy [expr {$inst($name,y) - $geo($cell,yc)}]
    set gy [expr {$dy + $geo($cell,gy)}]
    rect m1 [expr {$dx + $geo($cell,gx1)}] [expr {$gy - 0.115}] \
        [expr {$dx + $geo($cell,gx2)}] [expr {$gy + 0.115}]
    set x [expr {[stripe $name $finger] + $geo($cell,pitch) / 2.0}]
    set ybus $rows($r,g,$net)
    rect m1 [expr {$x - 0.16}] $gy [expr {$x + 0.16}] $ybus
    via1 $x $ybus
    reach "$r g $net" $x $ybus
}

proc connect {name net args} {
    foreach k $args { sd $name $k $net }
}

# trunks, one per net that leaves its bus
proc trunks {nets} {
    global trunk
    set x 0.5
    foreach net $nets {
        set trunk($net) $x
        set x [expr {$x + 1.0}]
    }
    return $x
}

proc finish {} {
    global bus trunk
    foreach key [array names bus] {
        if {[string match *,y $key]} { continue }
        set net [lindex $key 2]
        set y $bus($key,y)
        set xs $bus($key)
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            via2 $trunk($net) $y
            lappend reachy($net) $y
        }
        set xs [lsort -real $xs]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.16}] [expr {$x2 + 0.2}] [expr {$y + 0.16}]
    }
    foreach net [array names reachy] {
        set ys [lsort -real $reachy($net)]
        set x $trunk($net)
        rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.35}] \
            [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.35}]
    }
}

# tap ring on a centre line, with metal1 down its left side for the supply
proc ring {plus contact x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    sky130::guard_ring_draw $contact $plus
    rect viali [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 + 0.3}] [expr {$x1 + 0.115}] [expr {$y2 - 0.3}]
}

# tap line across a ring, between two rows
proc tapline {plus contact x1 x2 y} {
    box values [grid $x1] [grid $y] [grid $x2] [grid $y]
    box grow c 0.085um
    paint li
    pushbox
    box grow e -0.5um
    box grow w -0.5um
    paint $contact
    popbox
    paint $plus
}

proc tie {key x} {
    global bus
    via1 $x $bus($key,y)
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
device pcs      sky130_fd_pr__pfet_01v8     5    2    16
device pcas     sky130_fd_pr__pfet_01v8     5    1    2
device pmirror  sky130_fd_pr__pfet_01v8     10   2    1
device pcasdio  sky130_fd_pr__pfet_01v8     7.5  1    1
device pcasbot  sky130_fd_pr__pfet_01v8     1    2    1
device pswitch  sky130_fd_pr__pfet_01v8     0.42 0.15 1
device ncas     sky130_fd_pr__nfet_01v8     4    2    2
device nsink    sky130_fd_pr__nfet_01v8     2    2    10
device ntail    sky130_fd_pr__nfet_01v8     2    2    8
device ninput   sky130_fd_pr__nfet_01v8_lvt 5    1    2
device ndummy   sky130_fd_pr__nfet_01v8_lvt 5    1    1
device nmirror  sky130_fd_pr__nfet_01v8     2    2    1
device ncasdio  sky130_fd_pr__nfet_01v8     6    2    1
device ncasbot  sky130_fd_pr__nfet_01v8     1    10   1
device nswitch  sky130_fd_pr__nfet_01v8     0.42 0.15 1
mim    csense   9.85
mim    crefresh 2.3

load preamp_ota -silent
snap internal

set xstart [trunks {VDD FOLDP VBP VCP VSS FOLDN VCN IB OUTP SINKP OUTN SINKN
    TAIL CMFB INP VCM INN CKA CKAB CKB CKBB}]
set xstart [expr {$xstart + 3.0}]

# -----------------------------------------------------------------------------
# PMOS rows
# -----------------------------------------------------------------------------
set ptop 0.0
set y [row p3 [expr {$ptop - 1.0}] {VBP VCP} {VDD VBP VCN VCP PCB} {
    m22 pmirror  m23 pmirror  m27 pcasdio  m28 pcasbot}]
gate m22 VBP; connect m22 VBP 0; connect m22 VDD 1
gate m23 VBP; connect m23 VCN 0; connect m23 VDD 1
gate m27 VCP; connect m27 VCP 0; connect m27 PCB 1
gate m28 VCP; connect m28 PCB 0; connect m28 VDD 1

# current sources, two 16-finger devices whose drains alternate, the two
# rows crossed so that each side has a common centroid
lappend ptaps [expr {$y - 0.5}]
set y [row p1a [expr {$y - 1.0}] {VBP} {FOLDP VDD FOLDN} {m45a pcs}]
lappend ptaps [expr {$y - 0.5}]
set y [row p1b [expr {$y - 1.0}] {VBP} {FOLDP VDD FOLDN} {m45b pcs}]
foreach {name a b} {m45a FOLDP FOLDN  m45b FOLDN FOLDP} {
    gate $name VBP
    for {set k 0} {$k <= 16} {incr k} {
        if {$k % 2} {
            connect $name VDD $k
        } elseif {$k % 4 == 0} {
            connect $name $a $k
        } else {
            connect $name $b $k
        }
    }
}

# cascodes, 2-finger units with the output in the middle, ABBA
set units {}
foreach side {a b b a a b b a a b b a} {
    lappend units m6$side[llength $units] pcas
}
lappend ptaps [expr {$y - 0.5}]
set y [row p2 [expr {$y - 1.0}] {VCP} {FOLDP OUTP OUTN FOLDN} $units]
foreach {name cell} $units {
    gate $name VCP
    if {[string index $name 2] eq "a"} {
        connect $name OUTP 1; connect $name FOLDP 0 2
    } else {
        connect $name OUTN 1; connect $name FOLDN 0 2
    }
}

set right 0
foreach r {p1a p1b p2 p3} { set right [expr {max($right, $rows($r,right))}] }
set pbottom [expr {$y - 0.6}]
rect nwell [expr {$xstart - 1.5}] [expr {$pbottom - 0.5}] [expr {$right + 1.0}] [expr {$ptop + 0.5}]
ring nsd nsc [expr {$xstart - 1.0}] $pbottom [expr {$right + 0.5}] $ptop
foreach y $ptaps { tapline nsd nsc [expr {$xstart - 1.0}] [expr {$right + 0.5}] $y }
foreach r {p1a p1b p3} { tie "$r s VDD" [expr {$xstart - 1.0}] }

# -----------------------------------------------------------------------------
# NMOS rows
# -----------------------------------------------------------------------------
set ntop [expr {$pbottom - 2.5}]

# cascodes, 2-finger units with the output in the middle
set units {}
foreach side {a b a b a b} {
    lappend units m8$side[llength $units] ncas
}
set y [row n1 [expr {$ntop - 1.0}] {VCN} {SINKP OUTP OUTN SINKN} $units]
foreach {name cell} $units {
    gate $name VCN
    if {[string index $name 2] eq "a"} {
        connect $name OUTP 1; connect $name SINKP 0 2
    } else {
        connect $name OUTN 1; connect $name SINKN 0 2
    }
}

# CMFB sinks as one 10-finger device whose drains alternate, then the tail
lappend ntaps [expr {$y - 0.5}]
set y [row n2 [expr {$y - 1.0}] {CMFB IB} {SINKP SINKN VSS TAIL} {m1011 nsink  m3 ntail}]
gate m1011 CMFB
foreach k {1 3 5 7 9} { connect m1011 VSS $k }
connect m1011 SINKP 0 4 8
connect m1011 SINKN 2 6 10
gate m3 IB
connect m3 TAIL 0 2 4 6 8
connect m3 VSS 1 3 5 7

# input pair in common centroid between dummies
lappend ntaps [expr {$y - 0.5}]
set y [row n3 [expr {$y - 1.0}] {INP INN VSS} {FOLDN TAIL FOLDP VSS} {
    dl ndummy  m1a ninput  m2a ninput  m2b ninput  m1b ninput  dr ndummy}]
foreach name {dl dr} {
    gate $name VSS
    connect $name VSS 0 1
}
foreach name {m1a m1b} {
    gate $name INP
    connect $name FOLDN 1; connect $name TAIL 0 2
}
foreach name {m2a m2b} {
    gate $name INN
    connect $name FOLDP 1; connect $name TAIL 0 2
}

lappend ntaps [expr {$y - 0.5}]
set y [row n4 [expr {$y - 1.0}] {IB VCN} {VSS IB VBP VCP VCN NCB} {
    m20 nmirror  m21 nmirror  m26 nmirror  m24 ncasdio  m25 ncasbot}]
gate m20 IB;  connect m20 IB 0;  connect m20 VSS 1
gate m21 IB;  connect m21 VBP 0; connect m21 VSS 1
gate m26 IB;  connect m26 VCP 0; connect m26 VSS 1
gate m24 VCN; connect m24 VCN 0; connect m24 NCB 1
gate m25 VCN; connect m25 NCB 0; connect m25 VSS 1

# CMFB switches, next to the refresh capacitors below
lappend ntaps [expr {$y - 0.5}]
set y [row n5 [expr {$y - 1.0}] {CKA CKB} {OUTP TOPP BOTP IB VCM CMFB BOTN TOPN OUTN} {
    m30 nswitch  m32 nswitch  m33 nswitch  m35 nswitch
    m36 nswitch  m38 nswitch  m39 nswitch  m41 nswitch}]
gate m30 CKA; connect m30 TOPP 0; connect m30 VCM 1
gate m32 CKA; connect m32 BOTP 0; connect m32 IB 1
gate m33 CKB; connect m33 TOPP 0; connect m33 OUTP 1
gate m35 CKB; connect m35 BOTP 0; connect m35 CMFB 1
gate m36 CKA; connect m36 TOPN 0; connect m36 VCM 1
gate m38 CKA; connect m38 BOTN 0; connect m38 IB 1
gate m39 CKB; connect m39 TOPN 0; connect m39 OUTN 1
gate m41 CKB; connect m41 BOTN 0; connect m41 CMFB 1

set right 0
foreach r {n1 n2 n3 n4 n5} { set right [expr {max($right, $rows($r,right))}] }
set nbottom [expr {$y - 0.6}]
ring psd psc [expr {$xstart - 1.0}] $nbottom [expr {$right + 0.5}] $ntop
foreach y $ntaps { tapline psd psc [expr {$xstart - 1.0}] [expr {$right + 0.5}] $y }
foreach r {n2 n3 n4} { tie "$r s VSS" [expr {$xstart - 1.0}] }

# -----------------------------------------------------------------------------
# PMOS CMFB switches in their own well
# -----------------------------------------------------------------------------
set itop [expr {$nbottom - 2.5}]
set y [row p4 [expr {$itop - 1.0}] {CKAB CKBB} {VDD OUTP TOPP VCM TOPN OUTN} {
    m31 pswitch  m34 pswitch  m37 pswitch  m40 pswitch}]
gate m31 CKAB; connect m31 TOPP 0; connect m31 VCM 1
gate m34 CKBB; connect m34 TOPP 0; connect m34 OUTP 1
gate m37 CKAB; connect m37 TOPN 0; connect m37 VCM 1
gate m40 CKBB; connect m40 TOPN 0; connect m40 OUTN 1

set ibottom [expr {$y - 0.6}]
rect nwell [expr {$xstart - 1.5}] [expr {$ibottom - 0.5}] [expr {$rows(p4,right) + 1.0}] [expr {$itop + 0.5}]
ring nsd nsc [expr {$xstart - 1.0}] $ibottom [expr {$rows(p4,right) + 0.5}] $itop
reach "p4 s VDD" [expr {$xstart - 1.0}] $rows(p4,s,VDD)
tie "p4 s VDD" [expr {$xstart - 1.0}]

# The refresh nodes keep short trunks of their own, right of the switches.
# Each top plate runs beside its own bottom plate rather than the other
# side's top plate, so that coupling adds to its refresh capacitor.
set x [expr {max($rows(n5,right), $rows(p4,right)) + 1.5}]
foreach net {TOPP BOTP BOTN TOPN} {
    set trunk($net) $x
    set x [expr {$x + 1.0}]
}
set xlocal $x

# -----------------------------------------------------------------------------
# CMFB capacitors
# -----------------------------------------------------------------------------
# Top plates leave upwards on metal4 to a stacked via, bottom plates downwards
# on metal3. The refresh pair sits left of the local trunks, the sense pair
# side by side right of them.
set ctop [expr {$ibottom - 2.0}]
foreach {level net} {0 TOPP 1 OUTP 2 OUTN 3 TOPN} {
    set rows(c,g,$net) [expr {$ctop - 0.5 - $level * $pitch}]
}
set rows(c,s,CMFB) [expr {$ctop - 5.0 - 2 * $geo(csense,half) - 2.0}]
foreach {level net} {0 BOTP 1 BOTN} {
    set rows(c,s,$net) [expr {$ctop - 5.0 - 2 * $geo(crefresh,half) - 2.0 - $level * $pitch}]
}
foreach {name cell top bottom x} [list \
    c3 crefresh TOPP BOTP [expr {$xstart + 1.0}] \
    c4 crefresh TOPN BOTN [expr {$xstart + 7.0}] \
    c1 csense   OUTP CMFB [expr {$xlocal + 2.0}] \
    c2 csense   OUTN CMFB [expr {$xlocal + 17.0}]] {
    set half $geo($cell,half)
    set xt [expr {$x + $half}]
    set yc [expr {$ctop - 5.0 - $half}]
    put $name $cell $xt $yc
    rect m4 [expr {$xt - 0.3}] $yc [expr {$xt + 0.3}] $rows(c,g,$top)
    via3 $xt $rows(c,g,$top)
    via2 $xt $rows(c,g,$top)
    reach "c g $top" $xt $rows(c,g,$top)
    rect m3 [expr {$xt - 0.3}] $yc [expr {$xt + 0.3}] $rows(c,s,$bottom)
    via2 $xt $rows(c,s,$bottom)
    reach "c s $bottom" $xt $rows(c,s,$bottom)
}

finish

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set index 1
foreach net {VDD VSS INP INN OUTP OUTN VCM IB CKA CKAB CKB CKBB} {
    set x $trunk($net)
    set ys [lsort -real [lmap key [array names bus "* $net,y"] {set bus($key)}]]
    set y [lindex $ys 0]
    box values [grid [expr {$x - 0.2}]] [grid [expr {$y - 0.2}]] [grid [expr {$x + 0.2}]] [grid [expr {$y + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}
set x $trunk(CMFB)
box values [grid [expr {$x - 0.2}]] [grid [expr {$rows(n2,g,CMFB) - 0.2}]] \
    [grid [expr {$x + 0.2}]] [grid [expr {$rows(n2,g,CMFB) + 0.2}]]
label CMFB c metal3

select top cell
puts "preamp_ota bounding box (internal units): [box values]"
save preamp_ota
gds write preamp_ota.gds
quit -noprompt
