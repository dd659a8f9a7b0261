# Maucap core layout (chop_in, ota, chop_out, cmfb) from the kit's device generators: make layout.

# ---- sizes as in the schematics (total W, L, fingers)
set M12  {W 360  L 1    nf 36}    ;# ota M1 M2 pfet_01v8_lvt
set M34  {W 60   L 0.5  nf 6}     ;# ota M3 M4 pfet_01v8_lvt
set MT   {W 60   L 2    nf 10}    ;# ota MT pfet_01v8
set MP12 {W 8    L 2    nf 2}     ;# ota MP1 MP2 pfet_01v8
set MP34 {W 40   L 1    nf 4}     ;# ota MP3 MP4 pfet_01v8_lvt
set MC   {W 32   L 2    nf 4}     ;# ota MC1 MC2 nfet_01v8
set MN   {W 28   L 4    nf 4}     ;# ota MN1-MN4 nfet_01v8
set CHN  {W 8    L 0.15 nf 2}     ;# chopper MN1-MN4 nfet_01v8_lvt
set CHP  {W 24   L 0.35 nf 4}     ;# chopper MP1-MP4 pfet_01v8_lvt
set SW   {W 0.42 L 0.15 nf 1}     ;# cmfb MS1-MS8 MS11 nfet_01v8
set SWO  {W 2    L 0.15 nf 1}     ;# cmfb MS9 MS10 nfet_01v8_lvt
set CC   {W 8.5  L 8.5}           ;# cmfb CC1 CC2 cap_mim_m3_1
set CS   {W 7    L 7}             ;# cmfb CS1 CS2 cap_mim_m3_1

if {![info exists root]} { set root [file normalize [file dirname [info script]]/..] }
file mkdir $root/build/layout
cd $root/build/layout
units microns
snap internal
drc off
cellname create core

# ---- drawing: rows of devices; an m1 stub from every strip and gate to its net's m2 track beside the
# row; one m3 riser a net and column joins the net's tracks; m4 links join the columns
proc g {v} { return [expr {round($v * 200) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0,$x1)}]]um [g [expr {min($y0,$y1)}]]um [g [expr {max($x0,$x1)}]]um [g [expr {max($y0,$y1)}]]um
    paint $layer
}
proc sq {layer x y s} { rect $layer [expr {$x-$s/2.}] [expr {$y-$s/2.}] [expr {$x+$s/2.}] [expr {$y+$s/2.}] }
proc via1 {x y} { sq via1 $x $y 0.26; rect m1 [expr {$x-.13}] [expr {$y-.16}] [expr {$x+.13}] [expr {$y+.16}]; rect m2 [expr {$x-.16}] [expr {$y-.15}] [expr {$x+.16}] [expr {$y+.15}] }
proc via2 {x y} { sq via2 $x $y 0.28; rect m2 [expr {$x-.19}] [expr {$y-.15}] [expr {$x+.19}] [expr {$y+.15}]; sq m3 $x $y 0.4 }
proc via3 {x y} { sq via3 $x $y 0.32; sq m3 $x $y 0.4; sq m4 $x $y 0.4 }
proc stack {x y} { sq mcon $x $y 0.17; sq m1 $x $y 0.4; via1 $x $y; sq m2 $x $y 0.4; via2 $x $y }

# One cell per unit of n fingers, w x l each: gates on top only, no guard ring (rings are drawn per group).
proc unit {type w l n} {
    global geo
    set t [string range $type 14 end]
    set name [string map {. p} ${t}_${w}_${l}_$n]
    if {[info exists geo($name)]} { return $name }
    cellname create $name
    load $name
    units internal
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] [list w $w l $l nf $n guard 0 topc 1 botc 0]]
    units microns
    set gate [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt} $t]
    box values -500um -500um 500um 500um
    select area $gate
    set geo($name) [list {*}[select bbox] $l [expr {[string index $t 0] eq "p" ? 0.32 : 0.275}] $n]
    select clear
    load core
    return $name
}

# Place a unit with its source/drain edge at ysd and its diffusion starting at x; d = 1: gates above,
# -1: gates below. strips: the net of each source/drain strip, gates: of each finger. Returns the right edge.
proc put {name strips gates x ysd d} {
    global geo sd gt
    lassign $geo($name) x0 y0 x1 y1 l g2 n
    set p [expr {$l + 0.29}]
    set X [expr {$x + 0.29 - $x0}]
    set Y [expr {$ysd - $d * $y0}]
    box values 0 0 0 0
    getcell $name {*}[expr {$d < 0 ? "v" : ""}] child 0 0 parent [g $X]um [g $Y]um
    foreach net $strips k [lseq 0 $n] { lappend sd [list $net [expr {$X + $x0 - 0.145 + $k * $p}] $ysd $d] }
    foreach net $gates k [lseq 0 [expr {$n - 1}]] {
        set xg [expr {$X + $x0 + $l / 2. + $k * $p}]
        set yp [expr {$Y + $d * ($y1 + $g2)}]
        if {$net eq "dummy"} {
            # dummy finger: gate to the outer strip beside it
            set xs [expr {$k == 0 ? $X + $x0 - 0.145 : $X + $x1 + 0.145}]
            rect m1 [expr {$xs + ($k == 0 ? -0.115 : 0.115)}] [expr {$Y + $d * ($y1 - 0.3)}] [expr {$xg + ($k == 0 ? 0.15 : -0.15)}] [expr {$yp + $d * 0.115}]
        } else { lappend gt [list $net $xg $yp $d] }
    }
    return [expr {$X + $x1 + 0.29}]
}
proc lseq {a b} { set r {}; for {set i $a} {$i <= $b} {incr i} { lappend r $i }; return $r }

# A row centred on cx: units {cell strips gates} with gaps of 0.4; sdn and gn: the nets of its tracks,
# nearest first. Placed with its lower extent at y; returns the upper extent.
proc row {col d y cx units sdn gn} {
    global geo sd gt trk xl xr
    set h 0; set wd -0.4
    foreach u $units {
        lassign $geo([lindex $u 0]) x0 y0 x1 y1 l g2
        set h [expr {max($h, $y1 - $y0 + $g2 + 0.115)}]
        set wd [expr {$wd + $x1 - $x0 + 0.98}]
    }
    set x [expr {$cx - $wd / 2.}]
    set xl [expr {min($xl, $x)}]; set xr [expr {max($xr, $x + $wd)}]
    set sdd [expr {0.3 + 0.6 * [llength $sdn]}]
    set gd [expr {$h + 0.5 + 0.6 * [llength $gn]}]
    set ysd [expr {$y + ($d > 0 ? $sdd : $gd)}]
    set sd {}; set gt {}
    foreach u $units { set x [expr {[put {*}$u $x $ysd $d] + 0.4}] }
    set yg [expr {$ysd + $d * ($h + 0.5)}]
    foreach kind {sd gt} base [list [expr {$ysd - $d * 0.6}] $yg] nets [list $sdn $gn] s [list -1 1] w {0.26 0.3} {
        foreach t [set $kind] {
            lassign $t net xt yt
            set k [lsearch $nets $net]
            if {$k < 0} { error "no track for $net" }
            set yk [expr {$base + $s * $d * $k * 0.6}]
            set yt [expr {$kind eq "sd" ? $yt + $d * 0.2 : $yt}]
            rect m1 [expr {$xt - $w / 2}] $yt [expr {$xt + $w / 2}] [expr {$yk + $s * $d * 0.16}]
            via1 $xt $yk
            lappend trk($col,$net,[g $yk]) $xt
        }
    }
    return [expr {$y + $sdd + $gd}]
}

# A tap ring (the kit's guard ring) around a group of rows, and its well.
proc ring {col type net x0 y0 x1 y1} {
    global rings
    set name ring_${type}_[string map {. p - m} [g [expr {$x1 - $x0}]]_[g [expr {$y1 - $y0}]]]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        load $name
        box values 0 0 0 0
        set p [dict merge $sky130::ruleset [dict create full_metal 1 \
            plus_diff_type [expr {$type eq "n" ? "nsd" : "psd"}] plus_contact_type [expr {$type eq "n" ? "nsc" : "psc"}] \
            sub_type [expr {$type eq "n" ? "nwell" : "pwell"}]]]
        units internal
        sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $p
        units microns
        property FIXED_BBOX {}
        load core
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent [g [expr {($x0 + $x1) / 2.}]]um [g [expr {($y0 + $y1) / 2.}]]um
    lappend rings [list $col $net $x0 $y0 $x1 $y1]
}

# A group of rows in one tap ring, from the ring's lower line at y; returns the upper line.
proc group {col type net cx y rows} {
    global xl xr
    set xl 1e9; set xr -1e9
    set yr [expr {$y + 0.6}]
    foreach r $rows { set yr [row $col [lindex $r 0] $yr $cx {*}[lrange $r 1 end]] }
    set yr [expr {$yr + 0.6}]
    ring $col $type $net [expr {$xl - 0.8}] $y [expr {$xr + 0.8}] $yr
    return $yr
}

proc w {dev} { return [expr {[dict get $dev W] / [dict get $dev nf]}] }
proc cell {type dev n} { return [unit sky130_fd_pr__$type [w $dev] [dict get $dev L] $n] }
# units of two fingers that share their middle strip: {cell {outer middle outer} {gate gate}}
proc two {cell outer mid gate} { return [list $cell [list $outer $mid $outer] [list $gate $gate]] }

# ---- ota
# input pair: two rows, each with half the fingers of M1 (A) and of M2 (B) in two-finger units that share
# their drain, ABBA ABBA ... AB; the upper row is the complement of the lower, so that both devices
# have their centroid at the array's centre. A dummy finger at each end, tied to tail.
proc pairrow {cell n flip} {
    set strips {tail tail}; set gates {dummy}
    for {set u 0} {$u < $n} {incr u} {
        set a [expr {(($u % 4 == 0) || ($u % 4 == 3)) != $flip}]
        lappend strips [expr {$a ? "pdn" : "pdp"}] tail
        lappend gates {*}[lrepeat 2 [expr {$a ? "ginp" : "ginn"}]]
    }
    lappend strips tail; lappend gates dummy
    return [list [list $cell $strips $gates]]
}
set n [expr {[dict get $M12 nf] / 2}]
set pair [cell pfet_01v8_lvt $M12 [expr {2 * $n + 2}]]
# cascodes M3 (A) M4 (B), two-finger units ABBAAB
set u34 [cell pfet_01v8_lvt $M34 2]
foreach c {A B B A A B} { lappend cas [two $u34 [expr {$c eq "A" ? "pdn" : "pdp"}] [expr {$c eq "A" ? "foldn" : "foldp"}] vss] }
# tail source MT, sources on the outer and every other strip
set mt [cell pfet_01v8 $MT [dict get $MT nf]]
set strips {}; for {set k 0} {$k <= [dict get $MT nf]} {incr k} { lappend strips [expr {$k % 2 ? "tail" : "vdd"}] }
set tailrow [list [list $mt $strips [lrepeat [dict get $MT nf] vbp]]]
# sinks MN1 (foldn, vbn) MN2 (foldn, cmc) MN3 (foldp, vbn) MN4 (foldp, cmc): two rows of two-finger units
# in one diffusion, 1 3 2 4 and 4 2 3 1, common centroid
proc sinkrow {cell order} {
    set strips vss; set gates {}
    foreach m $order {
        lappend strips [expr {$m in {1 2} ? "foldn" : "foldp"}] vss
        lappend gates {*}[lrepeat 2 [expr {$m in {1 3} ? "vbn" : "cmc"}]]
    }
    return [list [list $cell $strips $gates]]
}
set sink [cell nfet_01v8 $MN [expr {[dict get $MN nf] * 2}]]
# NMOS cascodes MC1 (A) MC2 (B), ABBA
set umc [cell nfet_01v8 $MC 2]
foreach c {A B B A} { lappend ncas [two $umc [expr {$c eq "A" ? "foldn" : "foldp"}] [expr {$c eq "A" ? "ooutn" : "ooutp"}] vcn] }
# PMOS cascodes MP3 (A) MP4 (B), ABBA
set ump [cell pfet_01v8_lvt $MP34 2]
foreach c {A B B A} { lappend pcas [two $ump [expr {$c eq "A" ? "srcn" : "srcp"}] [expr {$c eq "A" ? "ooutn" : "ooutp"}] vcp] }
# sources MP1 (A) MP2 (B): one diffusion, single fingers ABBA
set src [list [list [cell pfet_01v8 $MP12 4] {srcn vdd srcp vdd srcn} {vbp vbp vbp vbp}]]

# ---- choppers: transmission gates ap-bp and an-bn (chb on the NMOS, ch on the PMOS), ap-bn and an-bp
# (ch on the NMOS, chb on the PMOS); each half of the row mirrors the other
proc chopper {ap an bp bn} {
    global CHN CHP
    set un [cell nfet_01v8_lvt $CHN 1]
    set up [cell pfet_01v8_lvt $CHP 2]
    set nr {}; set pr {}
    foreach {a b gn} [list $ap $bp chb $ap $bn ch $an $bp ch $an $bn chb] {
        lappend nr [list $un [list $a $b] $gn]
        lappend pr [two $up $a $b [expr {$gn eq "ch" ? "chb" : "ch"}]]
    }
    foreach u [lreverse $nr] { lappend nr [list [lindex $u 0] [lreverse [lindex $u 1]] [lindex $u 2]] }
    set pr [concat $pr [lreverse $pr]]
    return [list $nr $pr]
}

# ---- cmfb switches: the p side mirrored on the n side, MS11 in the middle, MS9 and MS10 at the ends
set us [cell nfet_01v8 $SW 1]
set uo [cell nfet_01v8_lvt $SWO 1]
foreach {u a b gn} {uo vcm outp init  us outp sp ph1  us sp vcm ph2  us vbcm sc1 ph2  us sc1 cmc ph1  us cmc vbcm init
                    us cmc sc2 ph1  us sc2 vbcm ph2  us vcm sn ph2  us sn outn ph1  uo outn vcm init} {
    lappend swrow [list [set $u] [list $a $b] $gn]
}

# ---- the centre column, from the bottom
load core
set y 0
set y [group c n vdd 0 $y [list [list -1 $tailrow {tail vdd} {vbp}]]]
set y [expr {$y + 2.4}]
set y [group c n tail 0 $y [list [list 1 [pairrow $pair $n 0] {tail pdn pdp} {ginp ginn}] [list -1 [pairrow $pair $n 1] {tail pdp pdn} {ginn ginp}]]]
set y [group c n tail 0 $y [list [list -1 $cas {pdn pdp foldn foldp} {vss}]]]
set y [expr {$y + 2.4}]
set y [group c p vss 0 $y [list [list 1 [sinkrow $sink {1 3 2 4}] {vss foldn foldp} {vbn cmc}] [list -1 [sinkrow $sink {4 2 3 1}] {vss foldp foldn} {vbn cmc}]]]
set ymc $y
set y [group c p vss 0 $y [list [list 1 $ncas {foldn foldp ooutn ooutp} {vcn}]]]
set y [expr {$y + 2.4}]
set y [group c n vdd 0 $y [list [list -1 $pcas {srcn srcp ooutp ooutn} {vcp}] [list 1 $src {vdd srcp srcn} {vbp}]]]
set y [expr {$y + 2.4}]
set y [group c p vss 0 $y [list [list 1 $swrow {outp outn sp sn sc1 sc2 vcm vbcm cmc} {ph1 ph2 init}]]]
set ytop $y

# ---- the choppers beside the cascodes, chop_in at the left, chop_out at the right
foreach {col cx nets} {l -22.5 {inp inn ginp ginn} r 22.5 {ooutp ooutn outp outn}} {
    lassign [chopper {*}$nets] nr pr
    set y [group $col p vss $cx $ymc [list [list 1 $nr $nets {ch chb}]]]
    set y [group $col n vdd $cx [expr {$y + 2.4}] [list [list -1 $pr [lmap k {1 0 3 2} {lindex $nets $k}] {chb ch}]]]
}

# ---- cmfb capacitors above the switches: CS1 CC1 | CC2 CS2, the right half mirrored, so that the
# bottom plates of CC1 and CC2 (cmc) meet in the middle
proc mim {name w l} {
    cellname create $name
    load $name
    units internal
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    units microns
    box values -500um -500um 500um 500um
    select area mimcap
    set c [select bbox]
    box values -500um -500um 500um 500um
    select area metal3
    set m [select bbox]
    select clear
    load core
    return [list {*}$c {*}$m]
}
set cs [mim cap_cs {*}[dict values $CS]]
set cc [mim cap_cc {*}[dict values $CC]]
set yc [expr {$ytop + 3.0}]
set x -21.6
set caps {}
foreach {name gm top bot flip} [list cap_cs $cs sp sc1 0 cap_cc $cc outp cmc 0 cap_cc $cc outn cmc 1 cap_cs $cs sn sc2 1] {
    lassign $gm c0 c1 c2 c3 m0 m1 m2 m3
    # origin so that the plate's metal3 starts at x and the capacitor's bottom edge lies at yc
    set X [expr {$flip ? $x + $m2 : $x - $m0}]
    set Y [expr {$yc - $c1}]
    box values 0 0 0 0
    getcell $name {*}[expr {$flip ? "h" : ""}] child 0 0 parent [g $X]um [g $Y]um
    set s [expr {$flip ? -1 : 1}]
    # top plate: its centre; bottom plate: the metal4 strip that the generator puts beside the capacitor
    lappend caps [list $top [expr {$X + $s * ($c0 + $c2) / 2.}] $bot [expr {$X + $s * ($c2 + 1.4)}]]
    set x [expr {$x + $m2 - $m0 + 1.6}]
}
set yv [expr {$yc - 1.8}]
foreach c $caps {
    lassign $c top xt bot xb
    rect m4 [expr {$xt - 0.3}] [expr {$yv - 0.2}] [expr {$xt + 0.3}] [expr {$yc + 0.5}]
    rect m4 [expr {$xb - 0.2}] [expr {$yv - 0.2}] [expr {$xb + 0.2}] [expr {$yc + 0.5}]
    foreach {net x} [list $top $xt $bot $xb] { if {$net ne "cmc"} { via3 $x $yv; lappend ends(c,$net) [list $x $yv] } }
}
rect m4 [lindex $caps 1 3] [expr {$yv - 0.2}] [lindex $caps 2 3] [expr {$yv + 0.2}]
via3 0 $yv
lappend ends(c,cmc) [list 0 $yv]

# ---- risers: x of each net's riser in each column; every track of the net runs to it
set riser {
    c,tail 0  c,cmc 0  c,ginp -1  c,ginn 1  c,pdn -2  c,pdp 2  c,foldn -3  c,foldp 3  c,ooutn -4  c,ooutp 4
    c,srcn -5  c,srcp 5  c,vss -6  c,vdd 6  c,vbn -7  c,vbp -9
    l,ginp -30.5  l,ginn -29.7  l,inp -28  l,ch -26  l,vss -24  l,vdd -21  l,chb -19  l,inn -17
    r,outp 30.5   r,outn 29.7   r,ooutp 28  r,ch 26  r,vss 24  r,vdd 21  r,chb 19  r,ooutn 17
}
foreach c $caps { lassign $c top xt bot xb; dict set riser c,$top $xt; if {$bot ne "cmc"} { dict set riser c,$bot $xb } }
# ring ties where the net's riser crosses the ring's lower line (upper: the choppers' wells)
set tie {c,vdd 0 c,tail 0 c,vss 0 l,vss 0 l,vdd 1 r,vss 0 r,vdd 1}
foreach r $rings {
    lassign $r col net x0 y0 x1 y1
    set x [dict get $riser $col,$net]
    if {$x < $x0 || $x > $x1} { error "the $net riser misses its ring" }
    set y [expr {[dict get $tie $col,$net] ? $y1 : $y0}]
    stack $x $y
    lappend ends($col,$net) [list $x $y]
}
# metal4 links between columns: net y from to
set links {ginp 25.0 l c  ginn 25.8 l c  vss 83.0 l c  vss 83.0 r c  ooutp 88.0 r c  ooutn 88.8 r c
           ch 94.0 l r  chb 94.8 l r  vdd 109.0 l c  vdd 109.0 r c  outp 131.4 r c  outn 132.2 r c}
foreach {net y a b} $links {
    set xa [dict get $riser $a,$net]; set xb [dict get $riser $b,$net]
    rect m4 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
    foreach col [list $a $b] x [list $xa $xb] { via3 $x $y; lappend ends($col,$net) [list $x $y] }
}
foreach k [array names trk] {
    lassign [split $k ,] col net y
    set xs $trk($k)
    if {[dict exists $riser $col,$net]} {
        set x [dict get $riser $col,$net]
        lappend xs $x
        via2 $x $y
        lappend ends($col,$net) [list $x $y]
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}
set drawn {}
foreach k [array names ends] {
    set x [dict get $riser $k]
    set ys [lmap e $ends($k) {lindex $e 1}]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]; set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach d $drawn {
        lassign $d k2 x2 a b
        if {[lindex [split $k ,] 0] eq [lindex [split $k2 ,] 0] && abs($x - $x2) < 0.7 && $y0 < $b + 0.3 && $a < $y1 + 0.3} { error "risers $k and $k2 collide" }
    }
    lappend drawn [list $k $x $y0 $y1]
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# ---- ports, labelled on their riser's top or their track
set ports {inp inn outp outn cmc vcm vbp vcp vcn vbn vbcm ph1 ph2 init ch chb vdd vss}
set place {inp l inn l outp c outn c ch l chb l}
set i 0
foreach p $ports {
    incr i
    set col [expr {[dict exists $place $p] ? [dict get $place $p] : "c"}]
    set d [lsearch -inline -index 0 $drawn $col,$p]
    if {$d ne ""} {
        lassign $d k x y0 y1
        set y [expr {$y1 - 0.03}]
        set layer metal3
    } else {
        set k [lsearch -inline [array names trk] $col,$p,*]
        set y [lindex [split $k ,] 2]
        set x [expr {[tcl::mathfunc::min {*}$trk($k)] - 0.18}]
        set layer metal2
    }
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $p c $layer
    port make $i
}

catch {cellname delete (UNNAMED)}
select top cell
writeall force
gds write core.gds
puts "core: [box values]"
quit -noprompt
